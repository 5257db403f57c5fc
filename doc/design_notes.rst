Design notes
============

Each entry records a failure met while the circuit was designed, its
cause and the fix. Figures come from schematic simulations with the
estimated wire loads unless an entry says otherwise.

Track resistance above the limit
--------------------------------

With N0 at 4.5 um in total, the resistance bench at the slow corner read
366 ohm at an input of VDD against the 300 ohm limit. The budget's
150 ohm held only near 0 V, because the body effect at Vsb = 1.08 V and
the gate droop from charge sharing with the P2 well raise the resistance
by 1.7 times across the range. N0 was widened to 6.45 um and Cb to
0.6 pF to keep the ratio of Cb to the gate load near 20, which gave
252 ohm and a ratio of 1.39 over the signal range.

Plate pulled far below vss at the start of track
------------------------------------------------

The stress bench with a VDD-to-0 step between samples pulled the top
plate to -0.67 V at the fast corner. The plate switch was closed as
planned, but the DAC bottom plates fell from VDD to the new input through
N0 within a few hundred picoseconds, and the plate switch could not carry
that current. The plate voltage is roughly the swing times the plate
switch's share of the loop resistance, so no practical plate switch
keeps it within 100 mV while N0 turns on hard. P2 and the keeper were made
weak and long, so the gate rises over a few nanoseconds and N0 drains
the DAC at a limited current, and the plate switch was widened to 5 um at
minimum length. The plate minimum then read -64 mV at the fast corner
and -97 mV at the slow corner with ideal clock phases. A weak P2 costs
no linearity because its lag of the gate behind the input is even in the
input and cancels between the two sides.

Plate switch leakage
--------------------

The droop budget assumed 60 to 160 nA of leakage per micron for the
plate switch at 125 C. The kit's devices have a strong reverse
short-channel effect, so the minimum length leaks least: 3 nA/um at
0.3 V and 6 nA/um at 1.06 V drain-source, fast corner, 125 C. Longer
devices leak more (17 nA/um at 0.3 um). The plate switch is therefore
drawn at the minimum length.

Plate dip when N0 turns off
---------------------------

Between the sampling instant and `sampled` the DAC floats on about
45 fF of parasitic capacitance. Once N0 is off, the rest of its gate
fall couples through the overlap capacitance into that node and pulled
the plates to -104 mV at typical with the inputs at mid-supply. A
capacitor from `hold` to the DAC was tried first to put the charge
back, but `hold` rises while N0 still conducts, so its charge went to
the input and the dip improved by only 3 mV. A 60 fF capacitor from the
MSB output to vss more than doubles the floating load and brought the
plate minimum to -62 mV. It adds 6 % to the track time constant and
nothing to the held charge, since the DAC drives that node in hold.

Bench DAC reset never asserted
------------------------------

The first SFDR runs gave 102 dB with the DAC reset switches never
closing. The two inverters of the bench's DAC control had their input
and output swapped, so `sampled` was driven from the bench instead of
read. With the ports in order, the DAC goes to VDD as the port table
requires.

Operating point of the latch and the pump
-----------------------------------------

The cross-coupled NAND stage and the floating pump nodes gave no
operating point at any corner ("timestep too small" after source and
gmin stepping). Every deck starts its transient from zero node voltages
(uic) and leaves settling periods before its measurement.

Differential droop from the plate switch
----------------------------------------

A single 5 um plate switch gave 2.18 mV of differential droop at the
fast corner against the 2 mV limit. Its leakage grows with the plate
voltage, and the held plates sit at VDD less each input, so the two sides
leak differently. The plate switch became a stacked pair. Its midpoint
first floated and was kicked to -0.27 V by the gate edge, which put
1.35 V across the upper device at the slow corner. A weak PMOS now lifts
the midpoint to VDD in hold, which turns the upper device off with its
gate 1 VDD below its source, and 20 fF on the midpoint shrinks the kick.
The droop fell to 0.03 mV at the fast corner.

Bootstrap capacitor sagging at hold start
-----------------------------------------

With the input at VDD, the N4 step leaves Cb with almost no charge,
because the step pulls boot_top to VDD while N1 holds the bottom plate
at the input. N5 then grounded the bottom plate in under a nanosecond
and took boot_top down to 1.0 V at the fast corner, so N4 saw 1.54 V
from gate to source. N5 was made slow (0.15 um by 0.5 um), so N4 refills
Cb while the bottom plate falls.

Series gate resistor tried for a soft N0 turn-on
------------------------------------------------

A poly resistor between the bootstrapped gate and the N0 gates was tried
so that N0 would turn on slowly while P2 stayed strong. With the N0 gates
held only through the resistor, the DAC's swing at the start of track
coupled through the overlap capacitance and drove them to -0.34 V, which
put 1.66 V from gate to drain. The resistor was removed.

Clock generator
---------------

These failures were met while the clock generator was designed in a
block bench with its loads.

- A NOR with stacked PMOS driving pump_a rose too slowly at the slow
  corner, because the upper device starves the lower at 1.08 V. pump_a
  is now driven by a NAND of clock_b and pump_b_low and an inverter.
- pump_a began to rise before pump_b was below 10 %, because pump_b fell
  slowly and was sensed at mid-rail. A 4.5 um pump_b pull-down and a
  low-threshold sensing inverter fixed it.
- A delay chain equally fast both ways let hold fall before early_b at
  the slow corner (gap -11 ps). The return-edge devices got long L too.
- A 0.15 um by 4 um kick_drive pull-up rose in about 40 ns. It is now
  0.4 um long.
- One long-L stage for sampled gave only 0.35 ns of delay. Two stages are
  used.
- In the whole sampler, the long-L delay nodes were kicked past the
  rails through their gate-drain capacitance, up to 631 mV beyond the
  device limit at the fast corner. Current-starved delay stages (short
  switching devices with long devices gated from a rail), transistors
  used as capacitors on the delay nodes and reordered stacks brought the
  worst excess of the block bench down to 82 mV at the fast corner and
  125 mV at typical, but that version missed four timing gaps (track fall
  2.85 ns after pump_a at the slow corner against 2.5 ns, sampled 5.96 ns
  after early_b against 5 ns), so the cell keeps the long-L delays and
  the row stays open. On the way, a current-limiting device next to the
  output pushed the output to 1.80 V with its channel charge, and
  reordered stacks let the top device lift weakly driven gates.

Level shifter
-------------

During the supply ramp at the slow corner, feedthrough from the pump_b
driver pushed the nearly unloaded boost_b node far enough to put VDD +
161 mV on M1. A 6 fF capacitor on boost_b and a resized pump capacitor
brought it to VDD + 54 mV in the block bench. When the pump phases are
frozen through the ramp and start only afterwards, the first cycle puts
210 to 520 mV too much on M1 and M2 in the block bench, because the top
nodes start far below VDD.

DAC kicked above VDD at the start of track
------------------------------------------

With `sampled` falling straight from the clock, the DAC let go of its
bottom plates before the plate switches closed. The rising gates of the
wide plate switches then kicked the whole floating DAC up by 160 mV, so
the DAC outputs reached 1.48 V at the fast corner and N0 saw VDD + 164 mV
from drain to source with its input at 0 V. `sampled` now falls when
early_b falls, so the DAC holds its bottom plates at VDD until the plates
are grounded. This moves the end of `sampled` by a few hundred
picoseconds against the plan's order.

Hold start overstressing N1 and N2
----------------------------------

At the fast corner with the input at VDD, a 1 um by 0.13 um N4 dragged
boot_top from 2.6 V to 1.35 V within 0.3 ns of boost rising, while N1
still tied boot_bottom to the input. Cb kicked boot_bottom down to
0.95 V and the weak P2 let the gate lag near 2.5 V, so N1 and N2 saw
1.48 V from gate to source. A short N4 spread its current by 3.3 times
over the corners (366 uA at fast, 112 uA at slow), and one narrow
enough for the fast corner was too weak at the slow corner, where the
gate must be below about 1.6 V before N3 fires or N3b is overstressed.
A long N4 (1.2 um by 0.5 um) spreads least, 200 uA at fast and 120 uA
at slow. Its larger gate then kicked boot_bottom to -0.145 V when boost
fell at the start of track, so a 60 fF capacitor now loads boot_bottom.
It also holds boot_bottom up while Cb feeds the gate before N1 conducts.

Midpoint and kick past the rails
--------------------------------

The hold edge and the keeper's charge lifted the N3/N3b midpoint above
VDD at the start of hold, and kick lagged boot_bottom at the start of
track, which put -1.31 V on P2. A 13 fF capacitor on the midpoint and a
smaller C2 (13 fF) fixed both. A DAC bit falling to vss in hold then
pulled the gate below vss through the N0 overlap, so N3c, gated by
kick_drive, holds the gate down once hold is under way.

Plate dip at the start of track
-------------------------------

At the fast corner the top plate fell to -125 mV after a VDD-to-0 step.
Most of it came from the keeper, which through N3b lifted the gate to
VDD - Vtn early in track and turned N0 on hard while the plate switch
was still closing. The keeper is now 2 um long, since it only has to
restore the midpoint. The plate switch's midpoint was also kicked by the
upper device's channel charge, so the lower device now closes first and
opens last on its own driver.

Bench DAC bits floating during the MSB pull
-------------------------------------------

The stress bench's conversion pulls the MSB to vss and back. The bench
DAC let the other bits float while it did, so the MSB's return lifted
them above VDD and N0 saw too much from gate to source. The bench's DAC
control now holds every other bit at VDD through the pull, as a SAR's
drivers would, and the MSB's own reset device returns it over about
2 ns.

Clock generator rebuilt on capacitor delays
-------------------------------------------

The long-channel delay nodes could not be kept within the rails while
the timing gaps held, so the block was rebuilt with every delay set by
a kit capacitor, or an rppd resistor with one, and with the input that
changes first next to the rail in every stack. In the whole circuit
three more failures showed:

- The SAR logic that reads ``sampled`` kicked it 91 mV above VDD at
  typical through its gate-drain capacitance, faster than the 1.2 um
  output stack could answer. A 25 fF capacitor now holds ``sampled``, and
  the output stack went back to 0.6 um.
- On the supply ramp the delays exceed a phase at about half of VDD, so
  kick_drive rose late, in track, and lifted the floating kick node
  above VDD (N2 and P2 at 147 mV over the instantaneous VDD). A PMOS in
  series with the kick_drive pull-up, gated by hold_b, was tried first,
  on either side of the long device. Its floating stack node was kicked
  above VDD by hold_b or by the long device's gate, up to 236 mV over at
  the slow corner. An NMOS gated by track now holds kick_drive low in
  track. In normal operation kick_drive is already low whenever track
  is high, so the two never fight.
- At the slow corner ``sampled`` rose 10.9 ns after the clock fell with the
  extracted core, past the 10 ns allowed. The sampled delay resistor was
  shortened from 60 kohm to 42 kohm, which gives 9.5 ns. The gate is at
  vss about 7 ns after the sampling instant at the slow corner, so
  ``sampled`` still comes after it.
- With ``sampled`` that late, the droop bench read 2.05 mV and then
  0.62 mV at the slow corner, because the bench DAC was still returning
  to VDD when the held voltage was first read, 5 ns after ``sampled``.
  The droop bench's hold is now 130 ns, and it reads the held voltage
  from 20 ns to 120 ns after the clock falls: 0.0045 mV at the slow
  corner.

Track resistance of the extracted core
--------------------------------------

The drawn core reads 285.9 ohm at the slow corner against 273.3 ohm on
the schematic with its estimated wire loads. The extra comes from the
wiring of the gate and the N0 segments. It is within the 300 ohm limit
with a margin of 5 %.

Start-up on the supply ramp
---------------------------

Counting the device voltages from time zero of the 10 us ramp showed
four failures, all at a supply well below 1.08 V, where the delays of
the clock generator grow past a phase.

- With the clock held low through the ramp, M4 lifts boost_b only to
  VDD - Vt, so with a boost_b swing of 0.68 VDD M1 refilled C1 to only
  about 0.85 V in the first track. boost then reached 1.87 V in the first
  hold at the slow corner, N4 pulled the gate down too slowly before N3
  fired, and N3b took 215 mV too much. boost_b now swings about 0.87 VDD.
- With the clock running, a track phase at about half of VDD ended
  before the DAC had settled through the weak N0, and N0 stayed on about
  14 ns after the plate switch opened, so the floating plate followed
  the bit lines to -119 mV at typical and -129 mV at the slow corner. A
  timer in the clock generator, a copy of P2 charging 80 fF, now keeps
  the plates grounded and ``sampled`` low through any hold whose track
  ended before it ran out. At the slow corner it runs out about 32 ns
  after the clock rises, inside the 50 ns track.
- kick_drive was still rising when the next track began. Its pull-up
  now conducts only while hold_b is low, with 6 fF on the stack node so
  that the kick_gate edge cannot lift it above VDD, and an NMOS gated by
  track holds kick_drive low in track.
- Stack nodes left floating at a low supply (hold, pump_b, early_b and
  the timer clear) were kicked below vss by the gate edge beside them,
  and in the drawn core hold_b and boost pulled the neighbouring track
  line below vss. Each such stack node has 6 fF, track has 11 fF, and
  the hold, hold_b and track drivers are stronger.

The start-up stress then reads 60, 57 and 67 mV with the clock running
and 61, 53 and 67 mV with it held low, at typical, slow and fast, on
the extracted core.

Crossings of the ranges
-----------------------

At slow transistors, 1.08 V and 125 C, N3b reached VDD + 119 mV at the
start of hold with the input at VDD. The rppd resistor of the
pump_a-to-track delay falls with temperature while N4 weakens, so N4
had less time to pull the gate down before N3 fired. The delay resistor
went back from 27 kohm to 36 kohm, which gave VDD + 87 mV there and
moves the opening of N0 at the slow corner from 5.0 ns to 5.5 ns.

At slow transistors with best-case passives the plate switch's midpoint
was kicked to VDD + 100 mV at the start of track, because the smaller
midpoint capacitor took the kick of both gate edges before the lower
device conducted. The midpoint capacitor grew from 20 fF to 30 fF,
which gave VDD + 86 mV there.

The level shifter's block bench drove the pump from ideal phases in the
order of the first clock generator. Once the clock generator drove
pump_b from the clock, the block bench no longer showed what the pump
sees, and it was replaced by the whole-circuit start-up benches.

Operating point of the noise bench
----------------------------------

The first ``.noise`` run of the track phase held the clock in track, but
the bootstrap capacitors had lost their charge, because a DC solution
keeps none, and the main gate sat only 0.34 V above the input. With the
capacitors held and the clock pulse of the transient in the same deck,
the circuit then went to hold. The operating point failed gmin and
source stepping and fell back on a source ramp, which starts every
source from its value at time zero, where the clock pulse sets hold. The
bench now alters the whole clock pulse to the track level before the
operating point, holds each bootstrap capacitor at the voltage that its
own transient leaves late in track, and prints no figure unless the main
gate drive then agrees with the transient's within 10 mV.

Track resistance of the slow process when hot
---------------------------------------------

At ss, 1.08 V and 125 C with worst-case passives the track resistance
read 344.9 ohm with the input at VDD, on the extracted core. Two things
add up there. The mobility falls with temperature, and N5, which is slow
on purpose, leaves 42 mV on boot_bottom at the end of hold, so the gate
drive at VDD is 0.965 V against 1.004 V when cold. A larger Cb (0.86 pF)
made it worse, 387.7 ohm, because N5 refills it more slowly. Every N0
segment was made 1.2 times as wide instead (7.74 um in total), which is
also the smallest step that keeps every finger on the 10 nm grid. That
gave 284.4 ohm there and 235.5 ohm at the slow corner.

The wider N0 couples more of the gate fall into the floating DAC, and
the pedestal bench's plate minimum reached -53.3 mV at typical. The
steadying capacitor grew from 60 fF to 97 fF (-46.2 mV). The larger gate
load then slowed the gate fall through P2 before N3 fires, and N3b
reached VDD + 98.8 mV at the hot slow crossing. P2 was widened from
0.15 um to 0.18 um, which put N3b at VDD + 63 mV and the whole circuit
within VDD + 83.2 mV there.

Sample lost during the conversion above mid-supply
--------------------------------------------------

With monotonic switching, in which every comparison lowers one bit of
the side with the higher top plate, the top plates' common mode falls
by about VDD/2 over a conversion and ends near VDD/2 less the input
common mode. Any input common mode above VDD/2 takes a plate below vss,
where the upper plate device (gate at vss, midpoint at VDD) conducts. At
the fast corner in_p at VDD - 50 mV with in_n at VDD/2 converted 12 LSB
low with the plate at -295 mV, and both inputs at VDD - 50 mV converted
44 LSB high with the plate at -538 mV. Even within the 1.6 Vppd range
the plates sat near 0 V for most of the conversion, and the held
difference moved by up to 1.5 mV at 125 C.

A bottom plate can only be at vss or VDD, so a top plate can never rise
above VDD less its input, and a trial that overshoots the answer by more
than VDD less the higher input takes the searching plate below vss. No
binary search with those two levels avoids it. The datasheet now
prescribes one-sided trial switching. The side with the lower input
searches and the other side stays at VDD, so the plates stay near VDD
less the higher input, and the deepest trial reaches VDD/2^m less the
lower input (m = 1 unless the MSB is kept). Pairs with both inputs above
mid-supply are still not served and stay open, see below.

Rejected bit and next trial on one edge
---------------------------------------

The first conversion bench returned a rejected bit and started the next
trial on the same logic edge. After a rejected MSB the searching plate
rests near 0 V for a pair with its lower input at VDD/2, so a trial that
leads the return by 40 ps takes it to about -0.3 V at the fast corner.
The bench now returns the rejected bit over a 1 ns gate ramp and starts
the next trial 1.2 ns later, and the datasheet makes that order a rule.

Bit lines kicked past VDD by the DAC
------------------------------------

With each bit line driven by an inverter sized to its bit and fed with
100 ps gate edges, the bit lines held at VDD were lifted 220 to 286 mV
above VDD when the kept bits returned together at the end of a
conversion, and the main-switch segments saw up to VDD + 262 mV from gate
to drain at the fast corner. A held line is lifted by about the top
plate's slew times its driver's time constant, so scaling every driver
together does not help (50 nm to 200 nm of PMOS per unit capacitor gave
240 to 262 mV at typical). The DAC rule now sets a minimum driver, 0.25 um
of PMOS and 0.125 um of NMOS per unit, and gate ramps of 0.5 ns for a
trial, 1 ns for a return and 2 ns for the final return. Every device
then stays within VDD + 78 mV and every bit line within 80 mV of VDD.

Drivers letting go of the bit lines
-----------------------------------

With those wider drivers switched off in one step as ``sampled`` fell, the
drivers' channel charge lifted the floating bit lines to 1.47 V at the
fast corner, and a main-switch segment saw VDD + 132 mV. The bench now
ramps the drivers' enable with a 0.5 ns time constant, both when it
takes the lines at the rise of ``sampled`` and when it lets go of them,
and the datasheet asks for the same.

Floating plate below -50 mV before ``sampled``
-----------------------------------------------

Between the sampling instant and the rise of ``sampled`` the top plate
floats while the DAC still follows the input through N0. The stress
bench read the floating plate down to -75 mV at tt, slow and fast and
-80 mV at fs (1.32 V, -40 C, best-case passives), against the plan's
-50 mV. With the input held, most of it is the gate fall coupling
through N0's overlap into the floating DAC (about 21 mV per volt of gate
fall), with 9 to 19 mV more where N4 draws Cb's charge through N1 and
the input sags. On the full-scale tone the plate also follows the input
until N0 opens, 8 to 12 mV/ns for 3 to 5.6 ns.

A steadying capacitor of 0.31 pF on the MSB line, the widest that fits
over the main row, brought the held-input holds to -40 to -49 mV, but
the tone's holds stayed at -59 to -60 mV at every corner, and the SFDR
at typical fell from 102.9 dB to 101.1 dB. A capacitor from kick_drive
to the MSB line let the DAC's MSB swing kick kick_drive, and the device
voltage rose to VDD + 251 mV. Neither was kept. The stress row's -100 mV
bound on the plate holds at every corner and crossing.

DAC drivers taking the floating lines
-------------------------------------

At the rise of ``sampled`` the bit lines and the top plates still float.
When the full bit-line drivers were switched on there, the falling gate
of each wide PMOS coupled through its gate-drain capacitance into the
floating line, and the lines and the top plate fell by about 45 mV
before the PMOS conducted. Added to the floating plate's own dip, the
plate reached -97 mV at the slow corner, against the -100 mV bound of the
device check. A slower gate ramp did not help (-93 mV with a 1 ns time
constant, -92 mV with 1.5 ns), because the coupling is a capacitive
division. The bench now takes the lines with an eighth of each PMOS and
switches in the rest once the lines are at VDD, and the device check
then read 65.8 mV at the slow corner.

Inputs above mid-supply, three attempts
---------------------------------------

With both inputs above VDD/2 the first trials take the searching top
plate below vss under any binary search with VDD and vss levels, and the
plate switch conducts. Three attempts were made. The first was measured
by a conversion run of the review (design review, row 21), the others
with the conversion benches on the extracted core.

1. Monotonic switching, the scheme of the first datasheet. Both inputs at
   VDD - 50 mV converted 44 LSB high at the fast corner, with the plate at
   -538 mV.
2. One-sided trial switching, the scheme of the datasheet now. It serves
   the pairs that the datasheet states, but the same pair at the fast
   corner converts 52 LSB off, with the plate at -531 mV and the held
   difference moved by 266 mV (conversion_high bench). The pair at
   VDD - 50 mV and 0.35 VDD keeps its MSB, and the next trial takes the
   plate to -134 mV.
3. A top-plate lift. A 0.55 pF cap_cmim from each top plate to a common
   node, driven from vss to VDD within about 1 ns of the sampling
   instant and back in the next track, lifts both plates by about VDD/3.
   In a first cut (a scratch cell, not part of the IP, simulated with the
   0.31 pF steadying capacitor of the floating-plate note) the four pairs
   of conversion_high moved the held difference by at most 0.027 mV with no
   code error at fast and slow, and the floating plate's dip before
   ``sampled`` shrank from -59 mV to -22 mV. It is not kept yet. It raised
   the supply power at typical from 15.1 uW to 23.7 uW against the 25 uW
   row. Its rise, which must end before the main switches open, lifts
   the bit lines about 0.2 V above VDD while the main switches still
   conduct (no device of the IP sees it, the DAC's drivers do). It also
   shrinks the held difference at the comparator to about 0.63 of its
   size. The lift was not run at typical, over mismatch, or through the
   SFDR, droop and pedestal benches.

The pairs above mid-supply therefore stay open in ``signoff/pending``.
A lift whose rise follows the main switch's opening across the corners,
with a smaller swing or a lower-power driver, is the route left.

Sample lost with the input step at the start of hold
----------------------------------------------------

With the 1.6 Vppd step (1 ns edge) starting at the sampling instant, when
both plate gates have fallen below 0.3 V, the held difference 100 ns
after the clock's fall moved by 335.0, 287.7 and 405.4 mV at tt, slow and
fast (droop_edge bench, extracted core), against 2 mV at fast. N0 opened
2.3 to 5.5 ns after the plate switches, once hold rose. Until then the
bit lines followed the falling input and the floating top plate followed
the bit lines to -0.57 to -0.68 V, where the plate switch's upper device
(gate at vss) conducted and its drain junction forward-biased, so the
charge that holds the sample left. The plate switch's midpoint PMOS saw
up to VDD + 0.62 V. The droop bench of the specification's row steps the
input once ``sampled`` is high, which is why it read 0.027 mV.

The bench first started the step at the clock pin's fall. That counted
the input's move before the plate switches open, which is sampled rather
than lost, and it counted the plate's own level below vss as a device
voltage. A bound made with that first bench (fast, schematic core, ideal
switches pulling the plate gates and the main gates to vss at set delays
after the pin's fall) read 1.74 mV with the main gates at 75 ps and
5.41 mV at 150 ps, both with the plate gates at 0 ps, and so asked for
N0 within about 75 ps of the plate switches. With the step at the
sampling instant the mend below holds 2 mV with N0 opening 0.26 ns
after it at fast, so that bound overstated what is needed.

Three attempts were rebuilt in scratch copies of the cells and measured
with the step at the sampling instant:

.. list-table::
   :header-rows: 1
   :widths: 34 16 25 25

   * - Attempt
     - Core
     - Held difference moved, tt / slow / fast (mV)
     - Worst device less VDD, tt / slow / fast (mV)
   * - Faster sampling edge (one 7 um PMOS from a 96 fF reservoir drives
       early_b, a stronger plate driver)
     - extracted
     - 345.9 / 294.8 / 419.0
     - 559.7 / 619.6 / 483.0
   * - Gate release (the N3/N3b midpoint tied to boot_bottom from the
       sampling edge until hold)
     - schematic
     - 34.9 / 69.2 / 26.8
     - 316.5 / 579.4 / 146.2
   * - Gate drop (a capacitor from the gate to a node that falls with
       the plate gates, and an early discharge of the midpoint)
     - schematic
     - 0.0007 / 0.0002 / 0.0124
     - 95.3 / 117.3 / 66.3

The faster edge only shortens the aperture. The gate release waits for
the input to fall below about VDD - Vtn before N3b conducts. The gate
drop opens N0 within 0.71 ns of the plate switches, and it is
now in the IP (the ``drop`` group of the core). Drawing and extracting
it, and running it through every bench, met these failures in turn, the
first five on the schematic core and the last two on the extracted
core:

- As first built, drop rose again only after kick_drive fell (a NOR of
  early_b and kick_drive). The NOR's stack node floated in hold and was
  kicked to VDD + 141 mV at slow. drop is now an inverter of early_b.
  Its rise at the start of track meets a gate that N3b, N3 and N3c still
  hold down.
- A midpoint capacitor returned to drop made the midpoint fall ahead of
  the gate, and N3b saw VDD + 116 mV at tt. It returns to vss, and N3e
  alone empties the midpoint.
- At the start of track drop_b was kicked 117 mV above VDD at slow, so
  the drop_b inverter is twice as wide. The fall of drop_b took the
  floating N3e/N3t stack to -0.14 V, so it has its own 6 fF capacitor.
- The larger gate load drew boot_bottom to -0.13 V as track started at
  slow, and N1b saw VDD + 131 mV. Cbottom grew from 60 fF to 130 fF.
- N5e pulls boot_bottom, and with it kick through N1b, down at the
  sampling edge. Through C2 this dipped kick_drive 34 mV below vss,
  while kick_drive_top sat 75 mV above VDD, so kick_drive's pull-up saw
  VDD + 110 mV at tt. XCkick_drive_top grew from 6 fF to 13 fF, and
  kick_drive_top now stays at VDD. A wider
  kick_drive pull-down was tried first and lifted kick to VDD + 99 mV at
  the end of hold. A weaker pull-up of drop let the bootstrapped gate lift
  drop to VDD + 96 mV at fast. A narrower N5e left boot_top high while
  the gate fell, and P2 saw VDD + 349 mV at fast.
- On the extracted core the gate fell behind the midpoint, because N3e
  (1 um) was about as strong as N3b (1.5 um). N3b saw VDD + 115 and
  160 mV at tt and slow, and the stress bench read up to VDD + 190 mV at
  the crossings. A weaker N3e (0.5 to 0.6 um) let the held difference
  move 2.3 to 3.1 mV at fast. N3b is now 6 um, six times N3e, so the
  midpoint stays near VDD - Vtn while the gate falls. Its drain and a
  drop capacitor grown from 20 fF to 25 fF load the gate, so Cb grew
  from 1.2 pF to 1.35 pF to keep the track resistance. A 42 fF drop
  capacitor had taken the resistance at slow to 312 ohm.
- The weak P2 then charged the larger gate load too slowly. At ss,
  1.08 V and 125 C with the input at VDD the gate was still rising 45 ns
  into track, the crossing's track resistance read 374 ohm against
  284 ohm before, and the SFDR at tt fell to 94.25 dB. P2 grew with the
  gate load from 0.18 um to 0.33 um. Its faster charge at the start of
  track drew boot_bottom lower, and N1b saw VDD + 107 mV at slow, so
  Cbottom grew again to 200 fF.

With the mend the held difference moves by 0.022, 0.0001 and
1.62 mV at tt, slow and fast, and every device stays within
VDD + 72.1, 83.1 and 71.6 mV in the same run (droop_edge
bench, extracted core). The lowest plate is -106.6, -101.7 and
-108.1 mV. The core grew from 37.25 um by 92.88 um to 62.05 um by
121.38 um.

amethyst-sampler datasheet
==========================

amethyst-sampler is a differential track-and-hold for a 10 MS/s SAR ADC
whose capacitive DAC holds 1 pF on each side. It samples each input
anywhere between the rails onto the DAC's bottom plates through one NMOS
main switch per side. The main gate is driven by Steensgaard's improved
bootstrapped switch (Bootstrapped Low-Voltage Analog Switches, ISCAS
1999, section 3.2), so the switch sees about VDD of gate drive at any
input and no device sees more than VDD across it. A bottom-plate switch
on each DAC top plate opens first and sets the sampling instant, and a
capacitor pulls each main gate down at the same edge, so the main
switches open within 0.71 ns of it. The IP is built from sg13_lv devices
of IHP SG13G2 and contains no logic.

The main switch of each side is split into one segment per bit of an
8-bit binary DAC with a dummy unit. Every segment shares the one
bootstrapped gate of its side, and each is sized with its bit, so every
bit line settles at least as fast as the MSB. Once the sample is held,
your SAR logic can drive every bottom plate on its own.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - Range
     - Nominal
   * - Supply vdd
     - 1.08 V to 1.32 V
     - 1.2 V
   * - Temperature
     - -40 C to 125 C
     - 27 C
   * - Clock
     - 10 MHz, 50 % duty, rail-to-rail CMOS edges
     -
   * - Input of each side
     - 0 V to VDD, stepping only in hold (see Timing)
     - VDD/2
   * - Differential input swing
     - up to 2 VDD (rail to rail)
     - 1.6 Vppd
   * - DAC of each side
     - nine cap_cmim, one for each bit and a dummy unit (see below),
       bottom plates on the main switch, top plate on the plate switch
     - 1.01 pF

Every figure below was simulated with the input fed from a kit rppd
resistor (w = 4 um, l = 1.2 um, 95 ohm at typical) on each side, the
clock from a kit inverter, and the DAC below with its parasitics. In the
benches of the specification's rows the DAC's bit lines are reset to VDD
in hold by one PMOS each. The conversion benches drive every bit line
with an inverter at the limit of the driver rule, from an ideal
comparator and SAR logic.

Each bit of the DAC is one square cap_cmim, so the perimeter
capacitance makes the ratios slightly less than binary.

.. list-table:: DAC of each side, as simulated
   :header-rows: 1
   :widths: 22 26 26 26

   * - Bit
     - cap_cmim side (um)
     - Capacitance at typical (fF)
     - Bottom-plate parasitic (fF)
   * - 7 (MSB)
     - 18.26
     - 503.1
     - 10
   * - 6
     - 12.91
     - 252.1
     - 5
   * - 5
     - 9.13
     - 126.5
     - 2.5
   * - 4
     - 6.46
     - 63.6
     - 1.3
   * - 3
     - 4.57
     - 32.1
     - 0.6
   * - 2
     - 3.23
     - 16.2
     - 0.3
   * - 1
     - 2.28
     - 8.2
     - 0.2
   * - 0
     - 1.61
     - 4.2
     - 0.1
   * - dummy
     - 1.61
     - 4.2
     - 0.1

The top plate carries 20 fF of comparator and wiring capacitance. The
capacitances are the kit's 1.5 fF/um\ :sup:`2` and 40 aF/um of
perimeter at typical, so the MSB holds 127.5 of the 256 units that the
array would hold if every bit were an exact multiple of the dummy unit. The corners are
typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -40 C, worst-case passives)
and fast (ff, 1.32 V, 125 C, best-case passives).

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Port
     - Direction
     - Description
   * - clock
     - input
     - high for track, low for hold
   * - in_p, in_n
     - input
     - analog inputs, each from 0 V to VDD
   * - dac_p7 to dac_p0, dac_pd
     - output
     - side P main-switch outputs, one for each DAC bit's bottom plate
       (bit 7 is the MSB of 128 units, dac_pd the dummy unit)
   * - dac_n7 to dac_n0, dac_nd
     - output
     - side N outputs, as side P
   * - plate_p, plate_n
     - inout
     - DAC top plates, grounded during track and floating in hold
   * - sampled
     - output
     - high once both main switches are off, until the plate switches
       have closed after the clock rises
   * - vdd, vss
     - supply
     - 1.08 V to 1.32 V

Timing
------

Track starts when the clock rises. The plate switches close first, then
the main switches turn on over a few nanoseconds and the bit lines
follow the inputs. When the clock falls, the plate switches open, which
is the sampling instant. Each main gate is pulled down at the same edge,
so the main switches open within 0.71 ns of it. From then
on the charge on each top plate is fixed. ``sampled`` rises once both
main gates are low, and you may then switch the DAC. It falls after the
clock rises, once the plate switches are closed again.

.. list-table:: Timing (ns)
   :header-rows: 1
   :widths: 46 12 12 12 18

   * - Interval
     - tt
     - slow
     - fast
     - Source
   * - Clock fall to the sampling instant (early_b rises)
     - 0.33
     - 0.49
     - 0.25
     - schematic clock generator
   * - Sampling instant to main switch open (gate less than 0.3 V above the input)
     - 0.39
     - 0.71
     - 0.26
     - extracted
   * - Clock fall to ``sampled`` rise
     - 6.11
     - 9.82
     - 4.44
     - extracted
   * - Clock rise to plate switches closed (early_b falls)
     - 0.61
     - 1.02
     - 0.47
     - schematic clock generator
   * - Clock rise to ``sampled`` fall
     - 1.04
     - 1.81
     - 0.77
     - schematic clock generator
   * - Clock rise to track (main switches turning on)
     - 4.01
     - 6.62
     - 2.80
     - schematic clock generator

The clock generator's intervals come from its block bench with the
pump, both core sides and the plate switches as loads (``make timing``).
The opening of the main switch comes from the stress bench and the rise
of ``sampled`` from the droop bench, both on the whole circuit
(``signoff sim signoff/amethyst.toml stress droop --corner
tt,slow,fast``).

The hold phase that your SAR logic can use runs from the rise of
``sampled`` to the next rising clock edge, at least 40 ns at 10 MS/s.

The input may move smoothly in track, as a full-scale tone near Nyquist
does, but it may step only in hold, from the sampling instant until the
clock rises. The sampling instant, when both plate gates have fallen
below 0.3 V, comes 0.47, 0.76 and 0.32 ns after the clock pin falls
through VDD/2 at tt, slow and fast. Give a step of the full range an edge
of 1 ns or slower. A 1.6 Vppd step with a 1 ns edge that starts at the
sampling instant moves the held difference by 0.022, 0.0001 and 1.62 mV
(droop_edge bench, extracted core), because each main gate is pulled
down with the plate gates. A step during track, or a full-range step
with a faster edge at the sampling instant, takes devices above VDD +
100 mV (copies of the stress and droop_edge benches with those steps,
not in the project).

The held sample is read on the top plates. Once every bottom plate is
back at VDD, each top plate holds VDD less the sampled input of its
side, so the differential has the opposite sign of the input and about
3 % less amplitude because of the top-plate parasitic.

After power-up the bootstrap capacitors charge while the clock is low,
and a start-up PMOS charges them whenever a main gate is low, so the
switch conducts in the first full track phase after VDD reaches 1.08 V
on a 10 us supply ramp. On a 100 ns ramp at the slow corner (a copy of
the start-up bench, not in the project) the first track phase fails, because Cb and the pump have had too little time to
charge, and the switch conducts from the second.
A track phase shorter than about 32 ns at the slow corner counts as a
start-up phase, in which the plates stay grounded and ``sampled`` stays
low through the hold that follows. At 10 MS/s every track phase is long
enough.

Conversion
----------

Your SAR logic converts the held sample by switching the bottom plates
between VDD and vss while ``sampled`` is high. Each top plate sits at VDD
less its input with every bottom plate at VDD, and a bottom plate can
only lower it, so the switching scheme decides whether a top plate is
taken below vss, where the plate switch conducts and the sample is lost.
Use one-sided trial switching:

1. Once ``sampled`` rises, drive every bottom plate to VDD.
2. Compare with every bottom plate at VDD. This gives the sign. The side
   whose top plate is higher (the lower input) is the searching side. The
   other side's bottom plates stay at VDD for the whole conversion.
3. For bits 7 down to 0, switch the searching side's bit from VDD to vss
   as a trial and compare. Keep it at vss if the searching side's top
   plate is still the higher one, and otherwise return it to VDD. Return
   a rejected bit at least 1.2 ns before the next trial starts.
4. Return every bottom plate to VDD before the clock rises, hold it there
   until ``sampled`` falls, and then let go of it.

This gives 9 bits (the sign and 8 magnitude bits), the same code as
monotonic switching, from 9 comparisons. Monotonic switching lowers the
top plates' common mode by about VDD/2 and loses the sample for any input
common mode above VDD/2, so do not use it with this IP.

During the conversion the non-searching top plate stays at VDD less the
higher input, and the searching plate ends there. The lowest plate
voltage is reached in the deepest overshooting trial and is VDD/2\ :sup:`m`
less the lower input, where m is 1 while the input difference is below
VDD/2, 2 below 3VDD/4, and so on. The scheme therefore serves every input
pair with both inputs at most VDD - 50 mV that meets either condition:

- the input common mode is at most VDD/2 (this includes the 1.6 Vppd
  range around mid-supply), or
- the lower input is at most VDD/2 and the difference is below VDD/2
  (this includes pseudo-differential use, one input at VDD/2 and the other
  anywhere from 0 V to VDD - 50 mV).

The 50 mV below VDD keeps the non-searching plate far enough above vss
that the plate switch's leakage at 125 C moves the held difference by
less than 0.5 mV over a conversion. Other pairs, those with both inputs
above VDD/2 among them, are not served, see below.

Drive every bit line so that no device of the IP sees more than VDD +
100 mV while your DAC switches. A bit line that moves lifts or lowers
the top plate, and the top plate kicks every bit line that is held, by
about the top plate's slew times the holding driver's time constant.
Hold every bit line at least as stiffly as an sg13_lv inverter with
0.25 um of PMOS and 0.125 um of NMOS for each unit of the DAC (32 um and
16 um for the MSB, at least 0.3 um each), and ramp the drivers' gates no
faster than this:

.. list-table:: Gate ramps of the bit-line drivers, at least
   :header-rows: 1
   :widths: 60 40

   * - Move
     - Gate ramp
   * - Trial, VDD to vss
     - 0.5 ns
   * - Return of a rejected bit, vss to VDD
     - 1 ns
   * - Final return of every kept bit, vss to VDD
     - 2 ns
   * - Taking the lines at the rise of ``sampled``, letting go after it falls
     - 0.5 ns time constant

Take the floating lines at the rise of ``sampled`` with no more than an
eighth of each driver's PMOS, and switch in the rest once the lines are
at VDD. The gate-drain charge of a full driver's PMOS pulls the floating
lines, and with them the floating top plate, about 45 mV down at the
slow corner. A driver that switches in one step, even at this strength,
also lets go of the lines with enough channel charge to lift them past
VDD + 100 mV. With these drivers the MSB line falls in about 0.15 ns
(10-90 %) in a trial and rises in 0.25 to 0.73 ns over the corners.

.. list-table:: Conversion of the served pairs (extracted core)
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - slow
     - fast
   * - Largest code error against the same DAC with ideal switches (LSB)
     - 0
     - 0
     - 1
   * - Largest change of the held difference over a conversion (mV)
     - 0.065
     - 0.059
     - 0.378
   * - Lowest top plate during a conversion (mV)
     - -6.7
     - -23.0
     - -4.0
   * - Device voltage less VDD during the conversions (mV)
     - 88.2
     - 85.2
     - 75.4

These come from the conversion bench (``signoff sim signoff/amethyst.toml
conversion --corner tt,slow,fast``), which converts eleven DC input
pairs, one a period: the differential -0.8, -0.4, 0, 0.4 and 0.8 V around
VDD/2, pseudo-differential pairs with the other input at 50 mV, VDD/4,
3VDD/4 and VDD - 50 mV (and the mirror of the last), and both inputs at
50 mV. The held difference is read before the first trial and after the
final return, with every bottom plate at VDD. The code error of 1 LSB at
the fast corner is the pair at VDD - 50 mV and VDD/2, whose
non-searching plate rests at 50 mV for the whole conversion.

The pairs that the scheme does not serve take the searching plate below
vss in one of their trials, and the sample is lost. The conversion_high
bench converts four of them: both inputs at VDD - 50 mV, VDD - 50 mV with
0.75 VDD, both at 0.75 VDD, and VDD - 50 mV with 0.35 VDD, which keeps
its MSB. At the fast corner both inputs at VDD - 50 mV convert 52 LSB
off, with the plate at -528 mV and the held difference moved by
262.9 mV. These pairs are listed as open in ``signoff/pending``.

Performance
-----------

In the tables below, extracted means the drawn core extracted, with the
clock generator, the level shifter and the plate switches as schematics
with estimated wire loads.

.. list-table:: Rows of the specification
   :header-rows: 1
   :widths: 34 18 12 12 12 12

   * - Figure
     - Limit
     - tt
     - slow
     - fast
     - Source
   * - SFDR, 1.6 Vppd at 4.84 MHz, 64 samples (dB)
     - at least 64 (70 stretch)
     - 96.86
     - 84.77
     - 100.37
     - extracted
   * - Track resistance, largest from 0 V to VDD (ohm)
     - at most 300, slow
     - 158.45
     - 240.75
     - 142.00
     - extracted
   * - Resistance max/min on the levels k VDD/11 within 1.6 Vppd
     - at most 1.6, slow
     - 1.326
     - 1.477
     - 1.140
     - extracted
   * - Differential pedestal, mean of 30 mismatch samples (mV)
     - within 1, typical
     - -0.006
     -
     -
     - extracted
   * - Differential pedestal, sigma of the same samples (mV)
     - at most 1.5, typical
     - 0.138
     -
     -
     - extracted
   * - Differential droop over a 100 ns hold (mV)
     - at most 2
     - 0.0006
     - 0.0184
     - 0.0253
     - extracted
   * - Device voltage less VDD (mV)
     - at most 100
     - 77.4
     - 85.1
     - 78.4
     - extracted
   * - The held difference's change with the 1.6 Vppd step starting at the sampling instant (mV)
     - at most 2, fast
     - 0.022
     - 0.0001
     - 1.62
     - extracted
   * - Device voltage less VDD in that run (mV)
     - at most 100
     - 72.1
     - 83.1
     - 71.6
     - extracted
   * - The same on a 10 us supply ramp, clock running / held low (mV)
     - at most 100
     - 68.7 / 68.7
     - 73.8 / 73.9
     - 76.6 / 76.8
     - extracted
   * - Supply power at 10 MS/s (uW)
     - at most 25, typical
     - 19.6
     - 16.0
     - 27.0
     - extracted
   * - Model SFDR less transistor SFDR (dB)
     - at most 3, typical
     - 2.11
     -
     -
     - model against extracted

These rows come from ``signoff sim signoff/amethyst.toml BENCH --corner
tt,slow,fast`` on the committed circuit, and the model row from the
``model`` bench of the same configuration. CI repeats every one of them
(``signoff run signoff/amethyst.toml``).

The power row is set at typical. At the fast corner the IP draws
27.0 uW, above the 25 uW that the row allows at typical.

.. list-table:: Other figures
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Figure
     - tt
     - slow
     - fast
     - Source
   * - Track resistance at mid-supply, side P / N (ohm)
     - 127.1 / 127.2
     - 177.8 / 177.9
     - 122.8 / 122.9
     - extracted, model fit
   * - Settling time constant of the IP with the DAC, at mid-supply (ps)
     - 278
     - 396
     - 259
     - extracted, model fit
   * - The same with the 95 ohm bench source (ps)
     - 389
     - 527
     - 350
     - extracted, model fit
   * - Nominal differential pedestal, no mismatch (mV)
     - 0.0000
     - 0.0000
     - 0.0000
     - extracted
   * - Sampled noise, differential (uV rms)
     - 93.5
     - 78.8
     - 113.2
     - extracted, estimate from .noise
   * - SNR of a 1.6 Vppd tone against that noise (dB)
     - 75.6
     - 77.1
     - 74.0
     - extracted, estimate
   * - SFDR over 10 mismatch samples, 1.6 Vppd at 4.84 MHz (dB)
     - 96.31 to 97.03
     -
     -
     - extracted
   * - Second harmonic over the same samples (dBc)
     - -119.6 to -98.8
     -
     -
     - extracted

The time constant is (R + R_s)(C_d + C_b) + R_p C_d, with the main
switch's resistance R at mid-supply, the source resistance R_s, the DAC
C_d, the bit-line load C_b and the plate switch's resistance R_p, all
fitted by ``make model-parameters`` (the values are listed in the model's
page). Without a source (R_s = 0) it is the IP's own. A 50 ns track
phase is about 95 time constants at the slow corner with the bench
source.

The nominal pedestal is the pedestal bench at each corner without
mismatch (``make model-parameters``). Both sides are identical there, so
it is below 1 nV, and the untrimmed pedestal that you see is set by
mismatch. The mismatch rows come from ``make sfdr-mismatch``, ten
fixed-seed samples of the SFDR deck at typical, which the corners page
lists one by one.

The noise is an estimate, because ngspice has no periodic noise analysis
and its devices are silent in transient. ``make noise`` runs ``.noise``
on the circuit held in track, with each bootstrap capacitor kept at the
voltage that a transient leaves on it late in track, and integrates the
noise of the held differential (each side's bit lines weighted by their
units, less its top plate) from 1 kHz to 1 THz. The figure includes the
bench's source resistors. It lies within 5 % of kT/C for both sides'
DAC capacitance.

Track resistance
----------------

.. image:: resistance.png

The resistance rises with the input because the body effect raises the
main switch's threshold. The curves come from the resistance bench in
``make model-parameters`` at each corner, drawn from
``doc/resistance.csv`` by ``make resistance-curve``. Each point is the
larger of the two sides at that input.

SFDR against input frequency and amplitude
------------------------------------------

The long records come from the behavioural model, fitted at each corner
from that corner's resistance, pedestal and droop benches
(``make model-frequency`` and ``make model-amplitude``, 4096 coherent
samples at 10 MS/s). The model and its records are described in the
model's own page.

.. image:: model_frequency.png

.. image:: model_amplitude.png

.. list-table:: SFDR at 4.84 MHz and 1.6 Vppd, model against transistors
   :header-rows: 1
   :widths: 46 18 18 18

   * - Source
     - tt
     - slow
     - fast
   * - model, 4096 samples (dB)
     - 98.97
     - 87.85
     - 108.83
   * - transistors, extracted core, 64 samples (dB)
     - 96.86
     - 84.77
     - 100.37
   * - model less transistors (dB)
     - +2.11
     - +3.08
     - +8.46

The model meets the specification's 3 dB at typical, where it is
compared. It overstates the SFDR at every corner, by 2.1 dB at typical,
3.1 dB at slow and 8.5 dB at fast, because the transistors' third
harmonic has a part that the model leaves out, so treat the curves below
as optimistic by about those amounts. At every corner the largest spur
of both is the third harmonic.

.. list-table:: Model SFDR (dB) at 1.6 Vppd
   :header-rows: 1
   :widths: 40 20 20 20

   * - Input frequency
     - tt
     - slow
     - fast
   * - 0.100 MHz
     - 132.65
     - 121.53
     - 142.51
   * - 0.300 MHz
     - 123.11
     - 111.99
     - 132.97
   * - 0.500 MHz
     - 118.67
     - 107.55
     - 128.53
   * - 0.999 MHz
     - 112.67
     - 101.55
     - 122.53
   * - 2.000 MHz
     - 106.64
     - 95.52
     - 116.50
   * - 3.000 MHz
     - 103.12
     - 92.00
     - 112.98
   * - 4.001 MHz
     - 100.62
     - 89.50
     - 110.48
   * - 4.841 MHz
     - 98.97
     - 87.85
     - 108.83
   * - 4.900 MHz
     - 98.86
     - 87.75
     - 108.73

.. list-table:: Model SFDR (dB) at 4.841 MHz
   :header-rows: 1
   :widths: 40 20 20 20

   * - Input swing
     - tt
     - slow
     - fast
   * - 16 mVppd (-40 dB)
     - 177.18
     - 167.91
     - 188.58
   * - 50.6 mVppd (-30 dB)
     - 158.95
     - 147.91
     - 168.58
   * - 0.16 Vppd (-20 dB)
     - 138.95
     - 127.91
     - 148.58
   * - 0.40 Vppd (-12 dB)
     - 122.95
     - 111.90
     - 132.59
   * - 0.80 Vppd (-6 dB)
     - 110.95
     - 99.89
     - 120.64
   * - 1.13 Vppd (-3 dB)
     - 104.96
     - 93.88
     - 114.70
   * - 1.43 Vppd (-1 dB)
     - 100.96
     - 89.86
     - 110.78
   * - 1.6 Vppd (0 dB)
     - 98.97
     - 87.85
     - 108.83
   * - 1.8 Vppd
     - 96.92
     - 85.79
     - 106.85
   * - 2.0 Vppd
     - 95.10
     - 83.95
     - 105.10
   * - 2.16 Vppd
     - 93.77
     - 82.60
     - 103.83
   * - rail to rail (2 VDD)
     - 91.94 (2.4 Vppd)
     - 82.60 (2.16 Vppd)
     - not valid (2.64 Vppd)

The fast corner's rail-to-rail entry is not valid. On transistors (a
copy of the SFDR deck at 2.64 Vppd, not in the project) a rail-to-rail
tone at the fast corner fails the specification's 64 dB.
With one input near VDD its top plate rests near vss in hold, where the
plate switch's upper device has no negative gate-source voltage and
leaks from its midpoint at 125 C. The model has no such leak.

The third harmonic falls by 20 dB a decade of frequency, as a lag in
track does, and by 40 dB a decade of level. It is the largest spur at
every level and corner except -40 dB at typical, where the second
harmonic, which the small difference between the two sides' fitted
resistance leaves, is larger. The model has no noise. In a 4096-point
spectrum the sampled noise above puts each bin about 109 dB below a
1.6 Vppd tone at typical, so from about -6 dB down the SFDR of a real
record is set by the noise rather than by these spurs.

Across the ranges
-----------------

The rows hold at the three corners above. The shortest bench of each
block was also run at seven crossings of the ranges (``make
crossings``): ss at 125 C, ff at 1.08 V and 125 C, ff at 1.32 V and
-40 C, each process with the other extreme of the passives, and sf and
fs at 1.32 V, -40 C with best-case passives. Every block works at each
of them, and every row that those benches measure holds there as they
run it. Two cases that they do not run fail at a crossing:

- At ff, 1.32 V, 125 C with worst-case passives, the first clock edge
  after the clock has been held low for long enough that boost has
  leaked back to VDD (3 ms) takes the level shifter's M1 above VDD +
  100 mV from gate to source. The stress bench starts from power-on and
  has no such edge. At the fast corner the same edge stays within the
  limit.
- At ss, 1.08 V, -40 C with best-case passives, the track-resistance
  ratio over the whole 1.6 Vppd range, range ends included, exceeds 1.6.
  The resistance bench reads levels of k VDD/11, the nearest of which
  lie 56 mV inside the range ends, and there it reads 1.503. At the slow
  corner the ratio over the whole range stays within 1.6.

Both come from copies of the stress and resistance benches changed for
these cases, not in the project.

.. list-table:: Worst figures over the seven crossings (extracted)
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Worst
     - Crossing
   * - Track resistance (ohm)
     - 253.2
     - ss, 1.08 V, 125 C
   * - Resistance max/min on the levels k VDD/11 within 1.6 Vppd
     - 1.503
     - ss, 1.08 V, -40 C, best-case passives
   * - Differential droop over 100 ns (mV)
     - 0.301
     - ff, 1.08 V, 125 C
   * - Device voltage less VDD (mV)
     - 88.7
     - sf, 1.32 V, -40 C, best-case passives
   * - The same on the supply ramp, clock held low (mV)
     - 83.6
     - sf, 1.32 V, -40 C, best-case passives
   * - Clock fall to ``sampled`` rise (ns)
     - 9.18
     - ss, 1.08 V, 125 C

Area
----

The drawn core holds both bootstrap drivers with their main-switch
segments, side N mirrored below side P. It measures 62.05 um by 121.38 um
(7532 um\ :sup:`2`), drawn by ``make layout``. The clock generator, the
level shifter and the plate switches are not drawn yet.

.. image:: sampler_core_layout.png

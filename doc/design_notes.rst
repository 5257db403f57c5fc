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

amethyst-sampler datasheet
==========================

amethyst-sampler is a differential track-and-hold for a 10 MS/s SAR ADC
whose capacitive DAC holds 1 pF on each side. It samples each input
anywhere between the rails onto the DAC's bottom plates through one NMOS
main switch per side. The main gate is driven by Steensgaard's improved
bootstrapped switch (Bootstrapped Low-Voltage Analog Switches, ISCAS
1999, section 3.2), so the switch sees about VDD of gate drive at any
input and no device sees more than VDD across it. A bottom-plate switch
on each DAC top plate opens first and sets the sampling instant. The IP
is built from sg13_lv devices of IHP SG13G2 and contains no logic.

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
     - 0 V to VDD
     - VDD/2
   * - Differential input swing
     - up to 2 VDD (rail to rail)
     - 1.6 Vppd
   * - DAC of each side
     - 256 units of 3.9 fF cap_cmim (128, 64, 32, 16, 8, 4, 2, 1 and a
       dummy unit), bottom plates on the main switch, top plate on the
       plate switch
     - 1 pF

Every figure below was simulated with the input fed from a kit rppd
resistor (w = 4 um, l = 1.2 um, 95 ohm at typical) on each side, the
clock from a kit inverter, and the DAC above with its bottom-plate
parasitics and a PMOS reset switch on each bit line. The corners are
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
is the sampling instant, and the main switches open after it. From then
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
     - 0.23
     - 0.34
     - 0.17
     - schematic clock generator
   * - Sampling instant to main switch open (gate less than 0.3 V above the input)
     - 3.57
     - 5.52
     - 2.88
     - extracted
   * - Clock fall to ``sampled`` rise
     - 5.90
     - 9.48
     - 4.30
     - extracted
   * - Clock rise to plate switches closed (early_b falls)
     - 0.54
     - 0.90
     - 0.40
     - schematic clock generator
   * - Clock rise to ``sampled`` fall
     - 0.94
     - 1.62
     - 0.69
     - schematic clock generator
   * - Clock rise to track (main switches turning on)
     - 3.71
     - 6.12
     - 2.59
     - schematic clock generator

The clock generator's intervals come from its block bench with the
pump, both core sides and the plate switches as loads (``make timing``).
The opening of the main switch comes from the stress bench and the rise
of ``sampled`` from the droop bench, both on the whole circuit
(``signoff sim signoff/amethyst.toml stress droop --corner
tt,slow,fast``).

The hold phase that your SAR logic can use runs from the rise of
``sampled`` to the next rising clock edge, at least 40 ns at 10 MS/s.

Your DAC must keep these rules, or its plates are pushed below vss:

- Switch a bottom plate only while ``sampled`` is high.
- Drive every bottom plate to VDD first once ``sampled`` rises, never to
  vss first.
- Return every bottom plate to VDD before the clock rises, and hold it
  there until ``sampled`` falls.
- Change the input (for example a multiplexer step) only while
  ``sampled`` is high.

The held sample is read on the top plates. Once every bottom plate is
back at VDD, each top plate holds VDD less the sampled input of its
side, so the differential has the opposite sign of the input and about
3 % less amplitude because of the top-plate parasitic.

After power-up the bootstrap capacitors charge while the clock is low,
and a start-up PMOS charges them whenever a main gate is low, so the
switch conducts in the first full track phase after VDD reaches 1.08 V.
A track phase shorter than about 32 ns at the slow corner counts as a
start-up phase, in which the plates stay grounded and ``sampled`` stays
low through the hold that follows. At 10 MS/s every track phase is long
enough.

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
     - 102.91
     - 92.89
     - 97.71
     - extracted
   * - Track resistance, largest from 0 V to VDD (ohm)
     - at most 300, slow
     - 156.75
     - 235.45
     - 143.15
     - extracted
   * - Resistance max/min over 1.6 Vppd
     - at most 1.6, slow
     - 1.318
     - 1.466
     - 1.143
     - extracted
   * - Differential pedestal, mean of 30 mismatch samples (mV)
     - within 1, typical
     - 0.013
     -
     -
     - extracted
   * - Differential pedestal, sigma of the same samples (mV)
     - at most 1.5, typical
     - 0.098
     -
     -
     - extracted
   * - Differential droop over a 100 ns hold (mV)
     - at most 2
     - 0.0006
     - 0.0131
     - 0.0266
     - extracted
   * - Device voltage less VDD (mV)
     - at most 100
     - 77.6
     - 77.1
     - 77.9
     - extracted
   * - The same on a 10 us supply ramp, clock running / held low (mV)
     - at most 100
     - 57.0 / 57.6
     - 56.7 / 52.6
     - 63.3 / 63.9
     - extracted
   * - Supply power at 10 MS/s (uW)
     - at most 25, typical
     - 15.0
     - 12.1
     - 20.9
     - extracted
   * - Model SFDR less transistor SFDR (dB)
     - at most 3, typical
     - 2.85
     -
     -
     - model against extracted

These rows come from ``signoff sim signoff/amethyst.toml BENCH --corner
tt,slow,fast`` on the committed circuit, and the model row from the
``model`` bench of the same configuration. CI repeats every one of them
(``signoff run signoff/amethyst.toml``).

.. list-table:: Other figures
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Figure
     - tt
     - slow
     - fast
     - Source
   * - Track resistance at mid-supply, side P / N (ohm)
     - 126.4 / 126.8
     - 174.7 / 175.7
     - 123.6 / 123.8
     - extracted, model fit
   * - Settling time constant of the IP with the DAC, at mid-supply (ps)
     - 278
     - 393
     - 260
     - extracted, model fit
   * - The same with the 95 ohm bench source (ps)
     - 388
     - 524
     - 351
     - extracted, model fit
   * - Nominal differential pedestal, no mismatch (mV)
     - 0.0000
     - 0.0000
     - 0.0000
     - extracted
   * - Sampled noise, differential (uV rms)
     - 93.4
     - 78.7
     - 113.2
     - extracted, estimate from .noise
   * - SNR of a 1.6 Vppd tone against that noise (dB)
     - 75.6
     - 77.1
     - 74.0
     - extracted, estimate
   * - SFDR over 10 mismatch samples, 1.6 Vppd at 4.84 MHz (dB)
     - 102.60 to 103.24
     -
     -
     - extracted
   * - Second harmonic over the same samples (dBc)
     - -129.0 to -105.0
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
     - 100.06
     - 88.76
     - 109.91
   * - transistors, extracted core, 64 samples (dB)
     - 102.91
     - 92.89
     - 97.71
   * - model less transistors (dB)
     - -2.85
     - -4.13
     - +12.20

The model meets the specification's 3 dB at typical, where it is
compared. At slow it errs by 4.1 dB on the safe side. At fast it
overstates the SFDR by 12.2 dB, because the transistors' third harmonic
there has a part that the model leaves out, so treat the fast curves
below as optimistic by about that much. At every corner the largest spur
of both is the third harmonic.

.. list-table:: Model SFDR (dB) at 1.6 Vppd
   :header-rows: 1
   :widths: 40 20 20 20

   * - Input frequency
     - tt
     - slow
     - fast
   * - 0.100 MHz
     - 133.75
     - 122.44
     - 143.59
   * - 0.300 MHz
     - 124.20
     - 112.90
     - 134.05
   * - 0.500 MHz
     - 119.77
     - 108.46
     - 129.61
   * - 0.999 MHz
     - 113.77
     - 102.46
     - 123.61
   * - 2.000 MHz
     - 107.74
     - 96.43
     - 117.58
   * - 3.000 MHz
     - 104.21
     - 92.91
     - 114.06
   * - 4.001 MHz
     - 101.72
     - 90.41
     - 111.56
   * - 4.841 MHz
     - 100.06
     - 88.76
     - 109.91
   * - 4.900 MHz
     - 99.96
     - 88.66
     - 109.80

.. list-table:: Model SFDR (dB) at 4.841 MHz
   :header-rows: 1
   :widths: 40 20 20 20

   * - Input swing
     - tt
     - slow
     - fast
   * - 16 mVppd (-40 dB)
     - 166.17
     - 151.66
     - 172.08
   * - 50.6 mVppd (-30 dB)
     - 156.17
     - 141.66
     - 162.08
   * - 0.16 Vppd (-20 dB)
     - 139.96
     - 128.78
     - 149.49
   * - 0.40 Vppd (-12 dB)
     - 123.96
     - 112.78
     - 133.51
   * - 0.80 Vppd (-6 dB)
     - 111.98
     - 100.78
     - 121.59
   * - 1.13 Vppd (-3 dB)
     - 106.01
     - 94.77
     - 115.69
   * - 1.43 Vppd (-1 dB)
     - 102.04
     - 90.77
     - 111.82
   * - 1.6 Vppd (0 dB)
     - 100.06
     - 88.76
     - 109.91
   * - 1.8 Vppd
     - 98.05
     - 86.71
     - 107.98
   * - 2.0 Vppd
     - 96.25
     - 84.88
     - 106.28
   * - 2.16 Vppd
     - 94.94
     - 83.53
     - 105.06
   * - rail to rail (2 VDD)
     - 93.16 (2.4 Vppd)
     - 83.53 (2.16 Vppd)
     - 101.99 (2.64 Vppd)

The third harmonic falls by 20 dB a decade of frequency, as a lag in
track does, and by 40 dB a decade of level. Below -20 dB the largest
spur is the second harmonic, which the small difference between the two
sides' fitted resistance leaves. The model has no noise. In a 4096-point
spectrum the sampled noise above puts each bin about 109 dB below a
1.6 Vppd tone at typical, so from about -3 dB down the SFDR of a real
record is set by the noise rather than by these spurs.

Across the ranges
-----------------

The rows hold at the three corners above. The shortest bench of each
block was also run at five crossings of the ranges (``make crossings``):
ss at 125 C, ff at 1.08 V and 125 C, ff at 1.32 V and -40 C, and each
process with the other extreme of the passives. Every block works at
each of them, and every row that the benches measure holds there.

.. list-table:: Worst figures over the five crossings (extracted)
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Worst
     - Crossing
   * - Track resistance (ohm)
     - 284.4
     - ss, 1.08 V, 125 C
   * - Resistance max/min over 1.6 Vppd
     - 1.487
     - ss, 1.08 V, -40 C, best-case passives
   * - Differential droop over 100 ns (mV)
     - 0.316
     - ff, 1.08 V, 125 C
   * - Device voltage less VDD (mV)
     - 83.6
     - ff, 1.32 V, 125 C, worst-case passives
   * - The same on the supply ramp, clock held low (mV)
     - 68.9
     - ff, 1.32 V, -40 C
   * - Clock fall to ``sampled`` rise (ns)
     - 8.84
     - ss, 1.08 V, 125 C

Area
----

The drawn core holds both bootstrap drivers with their main-switch
segments, side N mirrored below side P. It measures 37.25 um by 92.88 um
(3460 um\ :sup:`2`), drawn by ``make layout``. The clock generator, the
level shifter and the plate switches are not drawn yet.

.. image:: sampler_core_layout.png

Behavioural model
=================

The real-number model in ``model/amethyst_sampler.sv`` describes both
sides of the sampler, the clock phases and ``sampled`` by the equations of
the circuit. It runs in Icarus Verilog (``iverilog -g2012``) and is used for
the records that are too long for the transistors. Every parameter comes
from a simulation of the transistor benches at the same corner, so you
never type one in.

Track
-----

While ``clock`` is high, each side is the network that the DAC sees in
track. The input passes the source resistor of the testbench and the main
switch into the DAC bit lines (node b). The DAC capacitance couples the bit
lines to the top plate (node t), and the plate switch grounds the top plate.

.. math::

   (C_b + C_d)\,\dot b - C_d\,\dot t = \frac{u - b}{R_s + R(b)}

   (C_t + C_d)\,\dot t - C_d\,\dot b = -\frac{t}{R_p}

Here u is the input, R(b) is the main switch resistance of that side, C_b
is the load on the bit lines, C_d is the DAC and C_t is the load on the top
plate. The model takes R at the start of each step (10 ps by default) and
solves the linear pair exactly over the step. The plate switch's fast pole
stays stable at any step because of this. At the start of track the bit
lines start at VDD and the top plate at 0 V, as the DAC reset leaves them.

Sampling and hold
-----------------

The sampling instant is the falling edge of ``clock``, where the plate
switch opens. The model holds the DAC voltage b - t of each side and adds
half of the pedestal to side P and takes half from side N. In hold the
differential moves towards zero at the droop rate, which is a share of the
held differential per nanosecond. ``sampled`` rises a fixed delay after the
sampling instant and falls at the rising edge of ``clock``. While ``clock``
is unknown, both outputs are NaN and ``sampled`` is x, and the next rising
edge starts a clean track.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 10 10 50

   * - Port
     - Direction
     - Type
     - Description
   * - clock
     - input
     - logic
     - high for track
   * - in_p, in_n
     - input
     - real
     - source voltages in V, ahead of the source resistors
   * - dac_p, dac_n
     - output
     - real
     - voltage on each side's DAC in V (bit lines less top plate), held
       from the sampling instant until track starts
   * - sampled
     - output
     - logic
     - high once both main switches are off, until track starts

Note that the transistor circuit reads the held sample on the top plates
once the bit lines are back at VDD, where the differential has the opposite
sign and about 3 % less amplitude. The model's outputs are referred to the
input, so the pedestal is taken with the opposite sign of the pedestal
bench's figure.

Parameters
----------

``scripts/model_fit.py`` writes ``amethyst_parameters.svh`` into the run
folder, and both the model and its testbenches include it. The main switch
resistance is a polynomial of fourth order about mid-supply, fitted to the
12 levels of the resistance bench for each side. The fit fails when any
level is more than 1 % off the curve, and the model holds R constant
outside the table. The source resistor, the plate switch and the
capacitances come from ``benches/model_constants.spice``, which simulates
the testbench's rppd resistor, the plate switch cell in track, the
testbench's DAC array and the core in hold. C_b is the DAC array's bit-line
parasitics together with the core's own load on its outputs.

The values below come from ``make model-parameters`` on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 34 22 11 11 11

   * - Parameter
     - Bench
     - tt
     - slow
     - fast
   * - source resistor R_s (ohm)
     - model_constants
     - 95.27
     - 103.34
     - 87.30
   * - plate switch R_p (ohm)
     - model_constants
     - 130.13
     - 153.22
     - 143.35
   * - DAC C_d (fF)
     - model_constants
     - 1009.9
     - 1109.7
     - 910.2
   * - bit-line load C_b (fF)
     - model_constants
     - 146.4
     - 158.3
     - 134.5
   * - top-plate load C_t (fF)
     - model_constants
     - 20.0
     - 22.0
     - 18.0
   * - R at mid-supply, side P / N (ohm)
     - resistance
     - 127.1 / 127.2
     - 177.8 / 177.9
     - 122.8 / 122.9
   * - slope of R, side P / N (ohm/V)
     - resistance
     - 46.7 / 46.8
     - 100.5 / 100.6
     - 26.7 / 26.7
   * - curvature of R, side P / N (ohm/V\ :sup:`2`)
     - resistance
     - 7.97 / 8.08
     - 26.0 / 26.2
     - 2.97 / 2.90
   * - pedestal (mV)
     - pedestal
     - 0.0000
     - 0.0000
     - 0.0000
   * - droop (ppm of the held differential per ns)
     - droop
     - 0.0077
     - -0.237
     - 0.326
   * - ``sampled`` delay (ns)
     - droop
     - 6.105
     - 9.824
     - 4.444

The pedestal bench has no mismatch at the nominal corners, so its figure
is a fraction of a nanovolt there.

Running the model
-----------------

``make test`` runs the model's own tests with the other measurement tests.
They fit synthetic benches with known answers and run the self-checking
testbench ``model/amethyst_sampler_tb.sv``, which checks that:

- a DC input is held with exactly its pedestal and droop, to 1 uV,
- ``sampled`` rises the fitted delay after the sampling instant and falls
  in track,
- a small step in track leaves exp(-1) and exp(-2) of itself after one and
  two time constants, taken as (R_s + R) (C_d + C_b) + R_p C_d,
- a 1 Vppd tone comes back at its amplitude to 0.1 % and at its phase to
  0.5 degree,
- an unknown clock makes the outputs unknown.

Every check prints what it compared, and any unknown output fails it. The
tests also run the testbench against copies of the model with a swapped
pedestal sign, a doubled time constant, swapped sides and a hidden unknown,
and each copy must fail.

The ``model`` bench of ``signoff/amethyst.toml`` is one command,
``scripts/model_bench.py``. It simulates the constants, resistance,
pedestal and droop decks at the corner, fits the model, simulates the
transistor SFDR deck, and runs the model on the same record (64 coherent
samples, bin 31, 10 MS/s, 1.6 Vppd). Both records go through the spectrum
code of ``scripts/sfdr.py``. It prints ``model.sfdr_error_db`` and the
fitted parameters, and it exits non-zero when any simulation fails.

Agreement with the transistors
------------------------------

The specification compares the model with the transistors at the typical
corner only, in the ``model`` bench of ``signoff run
signoff/amethyst.toml``. The other two corners below come from the same
bench run once outside CI (``signoff sim signoff/amethyst.toml model
--corner slow,fast``).

.. list-table::
   :header-rows: 1
   :widths: 12 16 22 14 18 18

   * - Corner
     - Model SFDR (dB)
     - Transistor SFDR (dB), extracted core
     - Difference (dB)
     - Model spur phase (deg)
     - Transistor spur phase (deg)
   * - tt
     - 98.96
     - 96.86
     - 2.11
     - -93.23
     - -50.84
   * - slow
     - 87.86
     - 84.77
     - 3.09
     - -94.75
     - -43.07
   * - fast
     - 108.83
     - 100.37
     - 8.46
     - -92.74
     - -146.68

At every corner the largest spur of both is the third harmonic on bin 29.
The phase is that of the spur against the cube of the tone. A lag of the
held sample that grows at both ends of the range puts the third harmonic
near -90 degrees, and a memoryless cubic puts it at 0 or 180 degrees.

The model's third harmonic is a lag at every corner, from the curvature
of the main switch resistance. Since the main gates are dropped at the
sampling edge the transistors' is not: at typical and slow its phase is
-51 and -43 degrees, so it holds a memoryless part about as large as its
lag, and the transistors' SFDR fell from 102.91 to 96.86 dB at typical
and from 92.89 to 84.77 dB at slow. A slower drop edge (a 1 um pull-down
on drop instead of 4 um, run once at typical) gave 97.68 dB, so the added
part does not come from the drop edge itself, and its cause is not found.
Before the gate drop both third harmonics were mostly lags at typical and
slow, and the model's was 1.39 and 1.61 times the transistors'. A run of
the full-scale tone that records side P in track, made on the circuit
before the main switch was last widened, showed two effects that the DC
resistance sweep cannot see. The main gate lags its input by about 0.3 ns (the gate-to-input voltage
falls 3.1 mV for every 10 V/us of input slope at typical), and the gate
drive also depends on the input at the start of that track phase (by
about -6.5 mV/V). To first order both move the resistance by an odd
function of the signal, so they add second and memoryless third
harmonics but no lag, and neither explained the difference, whose cause
was not found.

At the fast corner, on the circuit before the gate drop, the
transistors' third harmonic had a lag part about 3.7 times the model's
and a memoryless part about 1.7 times the model's whole third harmonic,
so the model misses a mechanism there. With the gate drop its fast
curves below overstate the SFDR by about 8.5 dB at 4.84 MHz, and the
datasheet says so beside them. The resistance sweep with no test current
was run once at fast, on the circuit before the main switch was last
widened, to look for leakage into the bit lines in track. It left the
bit lines between -4 and +6 uV off the input over the whole range,
almost linearly, which is far too small and too straight to give the
missing harmonic.

A copy of the fast SFDR deck that also reads the differential input node
(after the source resistors) and the differential DAC voltage (bit line
7 less top plate) at each sampling instant was run once on the circuit
before the gate drop and is not kept. At the instant the DAC holds the third
harmonic at -103.4 dBc, against -109.9 dBc in the model, and 10 ns into
hold, once the bottom plates are back at VDD, the top plates hold it at
-96.7 dBc. So most of the excess arises after the sampling instant, as
the top plates float while N0 opens and then follow the bit lines to
VDD. The nonlinear junction capacitance on the top plate, which the
model leaves out, acts in both steps and is the likely term, but it was
not added and tested. The input node already carries the third harmonic
at -98.1 dBc at the instant, more than the DAC, so part of it cancels
in track. No term was added to the model, because the specification
compares the two at typical, where they agree.

Long records
------------

``make model-frequency`` and ``make model-amplitude`` fit the model at
every corner and run coherent records of 4096 samples with a 0.1 ns step.
A step of 0.1 ns moves the SFDR by 0.01 dB against a 0.01 ns step at 1.6
and 2.4 Vppd. They write the tables ``doc/model_frequency.csv`` and
``doc/model_amplitude.csv`` and draw the plots below from them. To redraw a
plot from its table, run for example
``python3 scripts/model_records.py frequency --table doc/model_frequency.csv --plot doc/model_frequency.png --plot-only``.
Every figure in this section comes from the model.

.. image:: model_frequency.png

.. image:: model_amplitude.png

.. list-table:: Model SFDR (dB) at 1.6 Vppd
   :header-rows: 1

   * - Input frequency
     - tt
     - slow
     - fast
   * - 0.100 MHz
     - 132.65
     - 121.53
     - 142.51
   * - 0.999 MHz
     - 112.67
     - 101.55
     - 122.53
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

   * - Input swing
     - tt
     - slow
     - fast
   * - 16 mVppd (-40 dB)
     - 177.18
     - 167.91
     - 188.58
   * - 0.16 Vppd (-20 dB)
     - 138.95
     - 127.91
     - 148.58
   * - 1.6 Vppd (0 dB)
     - 98.97
     - 87.85
     - 108.83
   * - 2.16 Vppd
     - 93.77
     - 82.60
     - 103.83
   * - rail to rail (2 VDD)
     - 91.94
     - 82.60
     - not valid

The third harmonic falls by 20 dB a decade of frequency, as a lag in
track does, and by 40 dB a decade of level. It is the largest spur at
every level and corner except -40 dB at typical, where the second
harmonic, which the small difference between the two sides' fitted
resistance leaves, is larger.

What the model leaves out
-------------------------

The model has no noise, no mismatch (so its pedestal is the nominal one,
below 1 nV), no feedthrough of the input in hold and no signal-dependent
charge injection. It samples at the clock's falling edge, where the
circuit samples 0.25 to 0.49 ns later as the plate switches open, and it
samples after any track phase, where the circuit keeps the plates
grounded after a track shorter than about 32 ns at the slow corner. It
leaves out the plate switch's leakage at 125 C with a top plate near
vss, so its fast rail-to-rail record is not valid (see the datasheet,
"SFDR against input frequency and amplitude"). It also leaves out the
nonlinear junction capacitance on the top plate in hold, which is
6.8 fF at 0 V and 5.4 fF at 1.2 V at typical, and the estimated
wire loads of the top level. It lumps the nine main-switch segments into one switch, which changes the
third harmonic by about 1 % because each segment is sized with its bit.

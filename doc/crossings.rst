Corners, crossings and mismatch
===============================

The specification's rows hold at three corners, as their benches run
them: typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -40 C, worst-case
passives) and fast (ff, 1.32 V, 125 C, best-case passives), also with
the full-range input step at the sampling instant (droop_edge bench, see
the datasheet's performance table). This page records two runs made
outside CI that reach further: each block's shortest bench at the
crossings of the ranges, and the SFDR deck over mismatch. Both simulate
the drawn core extracted, with the other blocks as schematics.

Crossings of the ranges
-----------------------

You can repeat this run with ``make crossings``. It runs each block's
shortest bench at seven corners that the specification's ranges allow
beyond the three of the rows: the clock generator's block bench, the
whole-circuit start-up with the clock held low for the level shifter,
and the resistance, droop and stress benches for the core and the plate
switches. The level shifter has no block bench of its own here, because
only the clock generator's real phases show its first cycle after a
ramp.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, supply, temperature, passives
     - Clock generator stress (mV), ``sampled`` after early_b (ns)
     - Start-up stress, clock held (mV)
     - Track resistance (ohm), ratio on the levels k VDD/11
     - Droop (mV)
     - Device voltage less VDD (mV), N0 open (ns)
   * - slow_hot
     - ss, 1.08 V, 125 C, worst case
     - 45.7, 8.52
     - 58.9
     - 253.2, 1.343
     - 0.0259
     - 74.8, 0.62
   * - fast_hot_low
     - ff, 1.08 V, 125 C, best case
     - 56.9, 4.89
     - 62.2
     - 195.9, 1.264
     - 0.3011
     - 64.4, 0.35
   * - fast_cold_high
     - ff, 1.32 V, -40 C, best case
     - 65.0, 3.93
     - 83.6
     - 116.0, 1.199
     - 0.0011
     - 87.7, 0.26
   * - slow_best_passives
     - ss, 1.08 V, -40 C, best case
     - 47.8, 7.48
     - 75.3
     - 250.7, 1.503
     - 0.0001
     - 87.9, 0.69
   * - fast_worst_passives
     - ff, 1.32 V, 125 C, worst case
     - 62.8, 5.26
     - 69.0
     - 139.3, 1.133
     - 0.0203
     - 77.6, 0.28
   * - slow_nmos_fast_pmos_cold_high
     - sf, 1.32 V, -40 C, best case
     - 60.0, 4.40
     - 83.6
     - 133.6, 1.247
     - 0.0002
     - 88.7, 0.34
   * - fast_nmos_slow_pmos_cold_high
     - fs, 1.32 V, -40 C, best case
     - 61.7, 4.44
     - 80.1
     - 121.4, 1.217
     - 0.0005
     - 84.4, 0.30

Every block works at every crossing as these benches run it: no late
track phase on the ramp, ``sampled`` within 10 ns, and every device
within VDD + 100 mV. Two cases that they do not run fail, the level
shifter's first edge after a long-held clock at fast_worst_passives and
the resistance ratio at the range ends at slow_best_passives (see the
datasheet, "Across the ranges").

The benches first missed the device-voltage row at two crossings, which
were mended (see the design notes, "Crossings of the ranges"): slow_hot
at VDD + 119 mV (N3b at the start of hold) and slow_best_passives at
VDD + 100.2 mV (the plate switch's midpoint at the start of track).

The table is one run of all seven crossings on the committed circuit,
with the gate drop at the sampling edge (``make crossings``). The stress
bench also prints the floating plate's lowest voltage between the
sampling instant and ``sampled``, and the worst forward junction. The
floating plate stays below the plan's -50 mV bound at every crossing,
from -57.3 mV at slow_hot to -83.0 mV at fast_cold_high (see the design
review, row 24). The worst junction is the start-up PMOS's drain against
its well at the start of track, 117.7 mV at sf in the stress bench, and
the same device on the ramp, 429.9 mV at slow_best_passives in the
start-up bench with the clock held (row 25).

The track resistance first reached 344.9 ohm at slow_hot, against the
300 ohm that the specification sets at the slow corner and -40 C. Every
main-switch segment was then made 1.2 times as wide (see the design
notes, "Track resistance of the slow process when hot"), and it read
284.4 ohm there. With the gate drop it reads 253.2 ohm.

SFDR over mismatch
------------------

You can repeat this run with ``make sfdr-mismatch``. It runs the SFDR
deck (1.6 Vppd at 4.84375 MHz, 64 coherent samples) at typical for the
nominal circuit and ten fixed-seed mismatch samples, on the committed
circuit with the drawn core extracted. The harmonic levels were read from
the same records with
``python3 scripts/sfdr.py --dir build/mismatch/out/spec/sfdr/RUN``.

.. list-table::
   :header-rows: 1

   * - Run
     - SFDR (dB)
     - HD2 (dBc)
     - HD3 (dBc)
   * - nominal
     - 96.86
     - -162.3
     - -96.9
   * - sample 1
     - 97.03
     - -98.8
     - -97.0
   * - sample 2
     - 96.80
     - -101.0
     - -96.8
   * - sample 3
     - 96.84
     - -103.9
     - -96.8
   * - sample 4
     - 96.69
     - -109.2
     - -96.7
   * - sample 5
     - 96.89
     - -106.7
     - -96.9
   * - sample 6
     - 96.31
     - -105.3
     - -96.3
   * - sample 7
     - 96.80
     - -115.4
     - -96.8
   * - sample 8
     - 96.82
     - -119.6
     - -96.8
   * - sample 9
     - 96.94
     - -114.8
     - -96.9
   * - sample 10
     - 96.53
     - -102.3
     - -96.5

Mismatch leaves the third harmonic where it is, 96.3 dB to 97.0 dB
below the tone (sigma 0.21 dB as the sign-off prints it), and it still
sets the SFDR in every sample. The second harmonic, which cancels
between the sides in the nominal circuit (-162.3 dBc), returns with
mismatch to between -119.6 dBc and -98.8 dBc. In the worst sample it
comes within 1.8 dB of the third harmonic. The worst SFDR is 96.31 dB
against the 64 dB limit.

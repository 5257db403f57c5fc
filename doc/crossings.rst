Corners, crossings and mismatch
===============================

The specification's rows hold at three corners: typical (tt, 1.2 V,
27 C), slow (ss, 1.08 V, -40 C, worst-case passives) and fast (ff,
1.32 V, 125 C, best-case passives). This page records two runs made
outside CI that reach further: each block's shortest bench at the
crossings of the ranges, and the SFDR deck over mismatch. Both simulate
the drawn core extracted, with the other blocks as schematics.

Crossings of the ranges
-----------------------

You can repeat this run with ``make crossings``. It runs each block's
shortest bench at five corners that the specification's ranges allow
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
     - Track resistance (ohm), ratio
     - Droop (mV)
     - Device voltage less VDD (mV), N0 open (ns)
   * - slow_hot
     - ss, 1.08 V, 125 C, worst case
     - 43.3, 8.34
     - 49.2
     - 344.9, 1.436
     - 0.0000
     - 87.3, 5.56
   * - fast_hot_low
     - ff, 1.08 V, 125 C, best case
     - 49.4, 4.80
     - 53.3
     - 239.4, 1.275
     - 0.3136
     - 73.4, 3.32
   * - fast_cold_high
     - ff, 1.32 V, -40 C, best case
     - 61.4, 3.87
     - 71.9
     - 138.7, 1.196
     - 0.0011
     - 85.4, 2.43
   * - slow_best_passives
     - ss, 1.08 V, -40 C, best case
     - 56.5, 7.27
     - 59.7
     - 296.2, 1.484
     - 0.0001
     - 85.9, 4.69
   * - fast_worst_passives
     - ff, 1.32 V, 125 C, worst case
     - 58.8, 5.20
     - 58.8
     - 170.1, 1.140
     - 0.0210
     - 80.5, 3.40

Every block works at every crossing: no late track phase on the ramp,
``sampled`` within 10 ns, and every device within VDD + 100 mV. Two
crossings first missed the device-voltage row and were mended (see the
design notes, "Crossings of the ranges"): slow_hot at VDD + 119 mV (N3b
at the start of hold) and slow_best_passives at VDD + 100.2 mV (the
plate switch's midpoint at the start of track).

The track resistance reaches 344.9 ohm at slow_hot. The specification
sets that row at the slow corner, 1.08 V and -40 C, where it reads
285.7 ohm, so this is no miss of the row. It is listed in
``signoff/pending`` all the same, because a user who runs the switch hot
at the slow process sees a 15 % higher resistance than the limit.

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
     - 101.95
     - -174.7
     - -102.0
   * - sample 1
     - 101.77
     - -104.0
     - -101.8
   * - sample 2
     - 101.72
     - -115.6
     - -101.7
   * - sample 3
     - 102.03
     - -104.4
     - -102.0
   * - sample 4
     - 101.62
     - -115.0
     - -101.6
   * - sample 5
     - 101.83
     - -122.6
     - -101.8
   * - sample 6
     - 101.85
     - -113.1
     - -101.8
   * - sample 7
     - 101.97
     - -104.6
     - -102.0
   * - sample 8
     - 101.87
     - -106.5
     - -101.9
   * - sample 9
     - 101.97
     - -115.6
     - -102.0
   * - sample 10
     - 102.34
     - -112.2
     - -102.3

Mismatch leaves the third harmonic where it is, 101.6 dB to 102.3 dB
below the tone (sigma 0.20 dB as the sign-off prints it), and it still
sets the SFDR in every sample. The second harmonic, which cancels
between the sides in the nominal circuit (-174.7 dBc), returns with
mismatch to between -122.6 dBc and -104.0 dBc. In the worst sample it
comes within 2.2 dB of the third harmonic. The worst SFDR is 101.62 dB
against the 64 dB limit.

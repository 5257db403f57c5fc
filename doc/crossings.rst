Corners, crossings and mismatch
===============================

The specification's rows hold at three corners: typical (tt, 1.2 V,
27 C), slow (ss, 1.08 V, -40 C, worst-case passives) and fast (ff,
1.32 V, 125 C, best-case passives). This page records two runs made
outside CI that reach further: each block's shortest bench at the
crossings of the ranges, and the SFDR deck over mismatch. Both simulate
the drawn core extracted, with the other blocks as schematics.

SFDR over mismatch
------------------

You can repeat this run with ``make sfdr-mismatch``. It runs the SFDR
deck (1.6 Vppd at 4.84375 MHz, 64 coherent samples) at typical for the
nominal circuit and ten fixed-seed mismatch samples. The harmonic levels
were read from the same records with
``python3 scripts/sfdr.py --dir build/mismatch/out/spec/sfdr/RUN``.

.. list-table::
   :header-rows: 1

   * - Run
     - SFDR (dB)
     - HD2 (dBc)
     - HD3 (dBc)
   * - nominal
     - 101.73
     - -162.6
     - -101.7
   * - sample 1
     - 101.58
     - -107.1
     - -101.6
   * - sample 2
     - 102.24
     - -128.4
     - -102.2
   * - sample 3
     - 101.71
     - -110.9
     - -101.7
   * - sample 4
     - 101.87
     - -107.6
     - -101.9
   * - sample 5
     - 101.53
     - -108.8
     - -101.5
   * - sample 6
     - 101.83
     - -115.2
     - -101.8
   * - sample 7
     - 101.63
     - -102.3
     - -101.6
   * - sample 8
     - 101.64
     - -116.8
     - -101.6
   * - sample 9
     - 102.13
     - -107.2
     - -102.1
   * - sample 10
     - 101.42
     - -108.8
     - -101.4

Mismatch leaves the third harmonic where it is, 101.4 dB to 102.2 dB
below the tone (sigma 0.26 dB), and it still sets the SFDR in every
sample. The second harmonic, which cancels between the sides in the
nominal circuit (-162.6 dBc), returns with mismatch to between
-128.4 dBc and -102.3 dBc. In the worst sample it comes within 0.7 dB
of the third harmonic. The worst SFDR is 101.42 dB against the 64 dB
limit.

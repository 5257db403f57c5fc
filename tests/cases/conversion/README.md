# Conversion record

`typical_case.txt` is generated. It is the `conversion.txt` that `benches/conversion.spice` wrote at the typical corner (`signoff sim signoff/amethyst.toml conversion --corner tt`), cut to the hold of the first case (149 ns to 203 ns). Only the rows around the clock, `sampled` and trial edges and around the reading 1 ns before the clock rises are kept, with every 60th row between them, so the plate range and the bit-line kick that it gives are not those of the run.

The case is in_p at 0.2 V and in_n at 1.0 V under 1.2 V, 170.7 LSB below zero, so both the sampler and the replica must convert it to code -171.

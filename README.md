# amethyst-sampler

amethyst-sampler is a differential bootstrapped track-and-hold for a 10 MS/s SAR ADC whose capacitive DAC holds 1 pF on each side. It is built from sg13_lv devices of IHP SG13G2 and runs from 1.08 V to 1.32 V at -40 C to 125 C. Each side samples anywhere between the rails through an NMOS main switch whose gate is driven by the improved bootstrapped switch of Steensgaard (Bootstrapped Low-Voltage Analog Switches, ISCAS 1999, section 3.2), so no device needs more than VDD across it. The sampling instant is set by a bottom-plate switch on each DAC top plate, which opens before the main switches. A capacitor pulls each main gate down at the same edge, so the main switches open within 0.71 ns and a full-range input step with a 1 ns edge from the sampling instant on leaves the held sample alone.

```
                 +------------------------------+
 clock --------->| clock_generator              |-- track, hold, hold_b, kick_drive --+
                 | (capacitor-timed phases)     |-- early_b ----------------------+---+
                 |                              |-- sampled -------------------------------> sampled
                 +------------------------------+-- pump_a, pump_b --+          |   |
                                                                     v          |   |
                                                 +-------------------------+    |   |
                                                 | level_shifter (pump)    |    |   |
                                                 +------------+------------+    |   |
                                                              | boost           |   |
                 +--------------------------------------------v-----------+    |   |
 in_p ---------->| sampler_core: bootstrap driver and N0 segments, side P |<-------+
 in_n ---------->|               mirrored side N                          |----> dac_p7..dac_p0, dac_pd
                 +--------------------------------------------------------+----> dac_n7..dac_n0, dac_nd
                 +--------------------------------------------------------+    |
 plate_p <------>| bottom_plate_switch P and N (stacked NMOS to vss)      |<---+
 plate_n <------>+--------------------------------------------------------+
```

The main switch of each side is split into one segment per bit of an 8-bit binary DAC with a dummy unit, so that the SAR can drive every bottom plate on its own once the sample is held. All segments share one bootstrapped gate.

If you integrate the IP, read the datasheet, `doc/datasheet.rst`. It gives the operating conditions, the ports and their timing, the rules that your DAC must keep, and the performance at each corner, including SFDR against input frequency and amplitude from the behavioural model.

## Layout

![Drawn sampler core](doc/sampler_core_layout.png)

The drawn core holds both bootstrap drivers with their main-switch segments, side N mirrored below side P about the differential axis. It measures 62.05 um by 121.38 um (7532 um2), most of it the two bootstrap capacitors. You can draw it with `make layout` and redraw the picture with `make layout-picture`. DRC reports no error and LVS matches (`signoff run signoff/sampler_core.toml`).

## Results

Every bench simulates the drawn core extracted, with the clock generator, the level shifter and the plate switches as schematics with estimated wire loads. The top level keeps its estimated loads on the nets between the blocks, whose wiring is not drawn. The figures below come from `signoff sim signoff/amethyst.toml BENCH --corner tt,slow,fast`, run on the committed circuit, and the model row from the `model` bench of the same configuration. The corners are typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -40 C, worst-case passives) and fast (ff, 1.32 V, 125 C, best-case passives).

| Row | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| SFDR, 1.6 Vppd at 4.84 MHz | at least 64 dB (70 dB stretch) | 96.86 dB | 84.77 dB | 100.37 dB | extracted |
| Track resistance | at most 300 ohm, slow | 158.45 ohm | 240.75 ohm | 142.00 ohm | extracted |
| Resistance max/min on the levels k VDD/11 within the signal range | at most 1.6, slow | 1.326 | 1.477 | 1.140 | extracted |
| Differential pedestal, mean of 30 mismatch samples | within 1 mV, typical | -0.006 mV | | | extracted, inputs at mid-supply |
| Differential pedestal, sigma | at most 1.5 mV, typical | 0.138 mV | | | extracted |
| Differential droop over 100 ns | at most 2 mV | 0.0006 mV | 0.0184 mV | 0.0253 mV | extracted |
| Device voltage less VDD | at most 100 mV | 77.4 mV | 85.1 mV | 78.4 mV | extracted |
| The same from time zero of a 10 us ramp, clock running | at most 100 mV | 68.7 mV | 73.8 mV | 76.6 mV | extracted |
| The same, clock held low through the ramp | at most 100 mV | 68.7 mV | 73.9 mV | 76.8 mV | extracted |
| Late track phases on the ramp, clock running / held | 0 | 0 / 0 | 0 / 0 | 0 / 0 | extracted |
| Held difference change over a conversion, served pairs (own row) | at most 2 mV | 0.065 mV | 0.059 mV | 0.378 mV | extracted, conversion bench |
| Device voltage less VDD during those conversions (own row) | at most 100 mV | 88.2 mV | 85.2 mV | 75.4 mV | extracted, conversion bench |
| Held difference change, pairs the scheme does not serve (own row, open) | at most 2 mV | 122.6 mV | 38.7 mV | 262.9 mV | extracted, conversion_high bench |
| Held difference change with the 1.6 Vppd step at the sampling instant (own row) | at most 2 mV, fast | 0.022 mV | 0.0001 mV | 1.62 mV | extracted, droop_edge bench |
| Device voltage less VDD in that run (own row) | at most 100 mV | 72.1 mV | 83.1 mV | 71.6 mV | extracted, droop_edge bench |
| Supply power | at most 25 uW, typical | 19.6 uW | 16.0 uW | 27.0 uW | extracted |
| Model SFDR less transistor SFDR | at most 3 dB, typical | 2.11 dB (model 98.96 dB) | | | model against the extracted core |

Other figures of the same runs:

| Figure | tt | slow | fast |
|---|---|---|---|
| N0 open after the sampling instant (stress bench) | 0.39 ns | 0.71 ns | 0.26 ns |
| Sampling instant after the clock falls, both plate gates below 0.3 V (droop_edge bench) | 0.47 ns | 0.76 ns | 0.32 ns |
| `sampled` after the clock falls (droop bench) | 6.11 ns | 9.82 ns | 4.44 ns |
| Lowest top plate in the droop_edge run | -106.6 mV | -101.7 mV | -108.1 mV |
| Code error of the served pairs against the same DAC with ideal switches (conversion bench) | 0 LSB | 0 LSB | 1 LSB |
| Lowest top plate during those conversions | -6.7 mV | -23.0 mV | -4.0 mV |
| Floating plate's lowest voltage before `sampled` rises (stress bench) | -69.0 mV | -62.0 mV | -78.4 mV |
| Worst forward junction (stress bench, the start-up PMOS against its well) | 102.3 mV | 108.7 mV | 100.5 mV |

N0 opens within 0.71 ns of the sampling instant at every corner, because each main gate is pulled down through a capacitor as the plate gates fall. The SFDR deck with the extracted core took 819 CPU seconds at typical, or 12.4 s per clock period over its 66 periods (`/usr/bin/time` on the deck that the sign-off wrote, beside other runs on the same machine, measured before the main switch was last widened). CI (`.ci/run` on a clean clone of commit 7ac2c49, with an empty HOME) took 1553 s, 25.9 minutes, on this machine while other runs shared it: 130 s of measurement tests, 1269 s for the rows of `signoff/amethyst.toml` and 81 s for its faults, and about a minute and a half for `signoff/sampler_core.toml`. `signoff/sampler_core.toml` ended in SIGNOFF PASS and `signoff/amethyst.toml` in SIGNOFF OPEN, with only the two conversion rows of `signoff/pending` open. Rerun at ten times tighter reltol and chgtol (`make tolerance`, on the circuit of the first commit and not repeated since), the SFDR moved from 104.22 dB to 104.20 dB. The SFDR over ten mismatch samples (96.31 dB to 97.03 dB) and each block's bench at the crossings of the ranges, sf and fs among them, are in `doc/crossings.rst`. The behavioural model and its long records are described in `doc/model.rst`. Between the sampling instant and `sampled` the floating plate dips below the plan's -50 mV bound at every corner (design review, row 24), while the stress row's -100 mV bound holds. The droop and device-voltage rows of the specification are met as their benches run them, with the input stepping once `sampled` is high, and also with the full-range step starting at the sampling instant, which the specification's droop row describes ("at the start of hold"): the droop_edge bench reads the figures in the table. `doc/design_notes.rst` records how the step first lost the sample, the three attempts at a mend and the one that is now in the IP. `signoff/pending` also lists the two conversion rows of the pairs that the DAC scheme does not serve yet, and the three blocks that are not drawn or built yet. The configuration therefore ends in SIGNOFF OPEN.

Two faults are planted in the drawn core, each as a patch that the sign-off applies to a copy: the MSB main-switch segment drawn at the size of the next bit (caught by the track resistance row, and moving the model's R(v)), and the keeper left out of the bootstrap driver (caught by the device-voltage row). A third, the P2 well tied to vdd, is caught by LVS in `signoff/sampler_core.toml`.

## Use

You need ngspice 45, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with the packages in `requirements.txt`, and the sign-off command `signoff`, a tool that this project needs and does not contain. Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed items that all stand in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | simulates the typical-corner SFDR of the transistor circuit, prints it and writes `doc/sfdr_spectrum.png` |
| `make test` | runs the measurement tests and the layout rules, then `signoff run` on every configuration in `signoff/` |
| `make layout` | draws the sampler core in Magic and writes `build/layout/sampler_core.gds` |
| `make layout-rules` | measures the latch-up tie distance (LU.b) and the wide-metal spacing on the drawn core |
| `make layout-picture` | writes the picture of the drawn core, `doc/sampler_core_layout.png` |
| `make tolerance` | reruns the SFDR deck at ten times tighter reltol and chgtol (not part of CI) |
| `make crossings` | runs each block's shortest bench at the crossings of the ranges (not part of CI, see `doc/crossings.rst`) |
| `make sfdr-mismatch` | runs the SFDR deck over ten fixed-seed mismatch samples at typical (not part of CI) |
| `make model-parameters` | runs the model's parameter benches at typical, slow and fast |
| `make model-frequency` | model SFDR against input frequency at every corner, written to `doc/model_frequency.csv` and `doc/model_frequency.png` (not part of CI) |
| `make model-amplitude` | model SFDR against input level at every corner, written to `doc/model_amplitude.csv` and `doc/model_amplitude.png` (not part of CI) |
| `make resistance-curve` | track resistance against input at every corner, written to `doc/resistance.csv` and `doc/resistance.png` (not part of CI) |
| `make noise` | estimates the sampled noise from `.noise` of the track phase at every corner (not part of CI) |
| `make timing` | runs the clock generator's block bench at every corner for the phase timing (not part of CI) |

## Ports

| Port | Direction | Description |
|---|---|---|
| clock | input | high for track, 10 MHz at 50 %, rail to rail from a CMOS driver. A track phase shorter than about 32 ns at the slow corner counts as a start-up phase: the plates stay grounded and `sampled` stays low through the hold that follows |
| in_p, in_n | input | analog inputs, each from 0 V to VDD, 1.6 Vppd around VDD/2 nominal |
| dac_p7 to dac_p0, dac_pd | output | side P main-switch outputs, one for each DAC bit's bottom plate (bit 7 is the MSB of 128 units, dac_pd the dummy unit) |
| dac_n7 to dac_n0, dac_nd | output | side N outputs, as side P |
| plate_p, plate_n | inout | DAC top plates, grounded during track |
| sampled | output | high once both main switches are off, until the plate switches have closed after the clock rises |
| vdd, vss | supply | 1.08 V to 1.32 V |

The DAC must follow these rules, or its plates are pushed below vss or its bit lines past VDD (the datasheet's Conversion section gives them in full):

- Switch a bottom plate only while `sampled` is high.
- Drive every bottom plate to VDD first once `sampled` rises, never to vss first.
- Convert with one-sided trial switching: the side with the higher top plate tries its bits from VDD to vss while the other side stays at VDD, and a rejected bit returns at least 1.2 ns before the next trial. Monotonic switching loses the sample for any input common mode above VDD/2.
- Hold every bit line at least as stiffly as an inverter with 0.25 um of PMOS and 0.125 um of NMOS per 3.9 fF unit, and ramp the drivers' gates over at least 0.5 ns for a trial, 1 ns for a return and 2 ns for the final return, and with a 0.5 ns time constant when the lines are taken and let go. Take the floating lines with at most an eighth of each driver's PMOS and switch in the rest once they are at VDD.
- Return every bottom plate to VDD before the clock rises, and hold it there until `sampled` falls.
- Step the input only in hold, from the sampling instant (0.47 ns after the clock falls at typical, 0.32 to 0.76 ns over the corners) until the clock rises, and give a full-range step an edge of 1 ns or slower. A step during track, or a faster full-range edge at the sampling instant, takes devices above VDD + 100 mV.

The scheme serves every pair with both inputs at most VDD - 50 mV whose common mode is at most VDD/2, or whose lower input is at most VDD/2 with a difference below VDD/2. That includes the 1.6 Vppd range and pseudo-differential use (one input at VDD/2). Other pairs, those with both inputs above VDD/2 among them, are not served yet and stand in `signoff/pending`.

Each bit of the DAC is one square cap_cmim, 503 fF for the MSB down to 4.2 fF for bit 0 and the dummy unit at typical, 1.01 pF in all. Each main-switch segment is sized with its bit down to a floor of 0.18 um.

## Files

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block, and the top level `amethyst_sampler` |
| `benches/` | one ngspice deck per row of the specification, the noise and clock generator benches, the shared harness with the DAC model, and the conversion benches with their DAC drivers, ideal comparator and SAR logic |
| `model/` | the real-number SystemVerilog model, its self-checking testbench and its record testbench (see `doc/model.rst`) |
| `scripts/` | the measurements that the decks hand their records to |
| `tests/` | tests of those measurements, with their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `layout/` | the Magic script that draws the sampler core, and the script of its picture |
| `doc/` | the datasheet, the design review, the design notes, the crossings and the model, and the plots |

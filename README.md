# amethyst-sampler

amethyst-sampler is a differential bootstrapped track-and-hold for a 10 MS/s SAR ADC whose capacitive DAC holds 1 pF on each side. It is built from sg13_lv devices of IHP SG13G2 and runs from 1.08 V to 1.32 V at -40 C to 125 C. Each side samples anywhere between the rails through an NMOS main switch whose gate is driven by the improved bootstrapped switch of Steensgaard (Bootstrapped Low-Voltage Analog Switches, ISCAS 1999, section 3.2), so no device needs more than VDD across it. The sampling instant is set by a bottom-plate switch on each DAC top plate, which opens before the main switches.

```
                 +------------------------------+
 clock --------->| clock_generator              |-- track, hold, hold_b, kick_drive --+
                 | (NAND non-overlap)           |-- early_b ----------------------+   |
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

## Results

Schematic simulations use the kit's models, junction areas and estimated wire loads. Rows still open are listed in `signoff/pending` with their reasons.

All figures below come from `signoff run signoff/amethyst.toml` on the schematic, except the typical SFDR of `make`.

| Row | Limit | Figure | Corner | Source |
|---|---|---|---|---|
| SFDR, 1.6 Vppd at 4.84 MHz | at least 64 dB | 104.6 dB | typical | schematic |
| SFDR at every corner | at least 64 dB (70 dB stretch) | 104.6, 94.6, 93.0 dB | typical, slow, fast | schematic (the extracted core is not drawn yet) |
| Track resistance | at most 300 ohm | 255.7 ohm | slow | schematic |
| Resistance max/min over the signal range | at most 1.6 | 1.40 | slow | schematic |
| Differential pedestal, mean of 30 mismatch samples | within 1 mV | 0.015 mV | typical | schematic, inputs at mid-supply |
| Differential pedestal, sigma | at most 1.5 mV | 0.156 mV | typical | schematic |
| Differential droop over 100 ns | at most 2 mV | 0.029 mV | fast | schematic |
| Device voltage less VDD | at most 100 mV | 543, 448, 631 mV (open) | typical, slow, fast | schematic |
| Late track phases on a 10 us ramp | 0 | 0, 0, 0 | typical, slow, fast | schematic |
| Late track phases, clock held low through the ramp | 0 | 0, 0, 0 | typical, slow, fast | schematic |
| Supply power | at most 25 uW | 6.59 uW | typical | schematic |
| Model SFDR less transistor SFDR | at most 3 dB | 2.46 dB (model 99.07 dB, transistors 101.53 dB) | typical | model, against the extracted core |

The device-voltage row is open: the clock generator's long-L delay nodes are kicked past the rails, and the core alone reaches 158 mV over VDD at the fast corner. The SFDR deck takes 588 CPU seconds at typical (`/usr/bin/time make`), or 8.9 s per clock period over its 66 periods. Rerun at ten times tighter reltol and chgtol (`make tolerance`, on the circuit of the first commit), its SFDR moved from 104.22 dB to 104.20 dB. The pedestal is measured with both inputs held at mid-supply.

The drawn and extracted core and the planted faults are not built yet, so apart from the model row no figure here comes from a model or an extracted layout.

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
| `make model-parameters` | runs the model's parameter benches at typical, slow and fast |
| `make model-frequency` | model SFDR against input frequency at every corner, written to `doc/model_frequency.csv` and `doc/model_frequency.png` (not part of CI) |
| `make model-amplitude` | model SFDR against input level at every corner, written to `doc/model_amplitude.csv` and `doc/model_amplitude.png` (not part of CI) |

## Ports

| Port | Direction | Description |
|---|---|---|
| clock | input | high for track, 10 MHz at 50 %, rail to rail from a CMOS driver |
| in_p, in_n | input | analog inputs, each from 0 V to VDD, 1.6 Vppd around VDD/2 nominal |
| dac_p7 to dac_p0, dac_pd | output | side P main-switch outputs, one for each DAC bit's bottom plate (bit 7 is the MSB of 128 units, dac_pd the dummy unit) |
| dac_n7 to dac_n0, dac_nd | output | side N outputs, as side P |
| plate_p, plate_n | inout | DAC top plates, grounded during track |
| sampled | output | high once both main switches are off, until the plate switches have closed after the clock rises |
| vdd, vss | supply | 1.08 V to 1.32 V |

The DAC must follow these rules, or its plates are pushed below vss:

- Switch a bottom plate only while `sampled` is high.
- Drive every bottom plate to VDD first once `sampled` rises, never to vss first.
- Return every bottom plate to VDD before the clock rises, and hold it there until `sampled` falls.
- Change the input (for example a multiplexer step) only while `sampled` is high.

The bits' capacitors are 128, 64, 32, 16, 8, 4, 2, 1 and 1 units of 3.9 fF. Each main-switch segment is sized with its bit down to the minimum width.

## Files

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block, and the top level `amethyst_sampler` |
| `benches/` | one ngspice deck per row of the specification, and the shared harness with the DAC model |
| `model/` | the real-number SystemVerilog model, its self-checking testbench and its record testbench (see `doc/model.rst`) |
| `scripts/` | the measurements that the decks hand their records to |
| `tests/` | tests of those measurements, with their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review, the design notes and the plots |

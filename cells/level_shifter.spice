* Level shifter

.subckt level_shifter pump_a pump_b boost vdd vss

* Pump both top nodes
* boost_b swings only about 0.68 VDD, which still lets M1 pass VDD at the
* slow corner. With a full swing, M1 and M2 bring the tops up in steps of
* several hundred millivolts after a ramp with the clock held low, and each
* step lands across the other device at the next edge.
XC1 boost pump_a cap_cmim w=11.5u l=11.5u ; boost near 1.9 VDD with N4 gates and wire
XC2 boost_b pump_b cap_cmim w=3.5u l=3.5u ; boost_b swing of 0.68 VDD with C3 and the M1 gate
XC3 boost_b vss cap_cmim w=1.5u l=1.5u ; linear load, damps pump_b driver feedthrough

* Recharge the low side
XM1 vdd boost_b boost vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; refills C1 within the first track after a held ramp
XM2 vdd boost boost_b vss sg13_lv_nmos w=1u l=0.13u ng=1 ; lifts boost_b while boost rises on the first hold

* Precharge both tops
* While VDD is still below the threshold of the pair, the pump phases would
* walk the tops below vss. These diode-connected NMOS hold them near
* VDD - Vt, and boost at 2 VDD forward-biases no well of theirs.
XM3 vdd vdd boost vss sg13_lv_nmos w=1u l=0.13u ng=1 ; sized with C1
XM4 vdd vdd boost_b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; sized with C2, light junction load on boost_b

.ends

* Level shifter

.subckt level_shifter pump_a pump_b boost vdd vss

* Pump both top nodes
* After a ramp with the clock held low, M4 has lifted boost_b only to
* VDD - Vt, and M1 must still refill C1 to VDD in the first track. boost_b
* therefore swings about 0.87 VDD. With a swing of 0.68 VDD, boost reached
* only 1.87 V in the first hold at the slow corner, and N3b took VDD + 170 mV.
* M3 and M1 lift boost again as soon as pump_a first falls, so M1 stays
* below VDD from gate to source while pump_b lifts boost_b.
XC1 boost pump_a cap_cmim w=11.5u l=11.5u ; boost near 1.9 VDD with N4 gates and wire
XC2 boost_b pump_b cap_cmim w=5u l=5u ; boost_b swing of 0.87 VDD with the M1 gate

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

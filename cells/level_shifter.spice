* Level shifter

.subckt level_shifter pump_a pump_b boost vdd vss

* Pump both top nodes
XC1 boost pump_a cap_cmim w=11.5u l=11.5u ; boost near 1.9 VDD with N4 gates and wire
XC2 boost_b pump_b cap_cmim w=6.5u l=6.5u ; boost_b near 1.9 VDD

* The boost_b node has almost no device capacitance of its own. Without this
* fixed load, feedthrough from the pump_b driver during the supply ramp pushes
* boost_b far enough to overstress M1.
XC3 boost_b vss cap_cmim w=2u l=2u ; linear load, sets the boost_b ratio

* Recharge the low side
XM1 vdd boost_b boost vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum: least charge injection into boost
XM2 vdd boost boost_b vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum: light gate load on boost

.ends

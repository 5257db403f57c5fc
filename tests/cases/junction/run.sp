* Junction test deck
.param supply=1.2

* One NMOS on the substrate and one PMOS in its own n-well
.subckt junction_pair nd ng ns pd pg ps well vss
xmn nd ng ns vss sg13_lv_nmos w=1u l=0.13u
xmp pd pg ps well sg13_lv_pmos w=1u l=0.13u
.ends junction_pair

vsupply vdd 0 {supply}
vwell well 0 {supply}
xdut nd ng ns pd pg ps well 0 junction_pair

.control
set num_threads=1
.endc
.end

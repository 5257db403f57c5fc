* Stress test deck
.include cells.spice
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.param supply=1.2

vsupply vdd 0 {supply}
xdut in_p in_n out_p out_n vdd 0
+ core
xload_p out_p 0 cparasitic c=5f

.control
set num_threads=1
xnot_an_instance a b c
.endc
.end

* Bottom-plate switch

.subckt bottom_plate_switch plate early_b vdd vss

* Plate driver
xpdrive plate_gate early_b vdd vdd sg13_lv_pmos w=3u l=0.13u   ; closes the plate in under 0.3 ns
xndrive plate_gate early_b vss vss sg13_lv_nmos w=3u l=0.13u   ; strong pull-down sets a sharp sampling edge

* Lower device driver
* The lower device closes before the upper one and opens after it, so it
* takes the upper device's channel charge off the midpoint.
xpdrive_late late_gate early_b vdd vdd sg13_lv_pmos w=6u l=0.13u   ; rises ahead of plate_gate
xndrive_late late_gate early_b vss vss sg13_lv_nmos w=0.15u l=0.13u ; falls over about 0.5 ns

* Plate switch
* Two devices are stacked because the hold leakage of a single one,
* which grows with the plate voltage, set a differential droop above
* 2 mV at 125 C. Minimum length leaks least in this kit (reverse
* short-channel effect), and the width holds the plate near vss while
* the DAC swings back at the start of track.
xplate_top plate plate_gate plate_middle vss sg13_lv_nmos w=10u l=0.13u ng=4 ; stacked pair, 150 ohm hot
xplate_bottom plate_middle late_gate vss vss sg13_lv_nmos w=10u l=0.13u ng=4 ; as the upper device
* The midpoint is lifted to VDD in hold, which turns the upper device
* hard off.
xmiddle plate_middle late_gate vdd vdd sg13_lv_pmos w=0.15u l=0.5u ; weak, little charge into the plate as it opens
xsteady plate_middle vss cap_cmim w=4.5u l=4.5u ; 30 fF, shrinks the kick from the plate gate edges at track start
.ends bottom_plate_switch

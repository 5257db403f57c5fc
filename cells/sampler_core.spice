* Sampler core

* One side of the bootstrapped switch
.subckt sampler_side in dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 dacd
+ track hold hold_b kick_drive boost early_b vdd vss

* Main switch, one segment per DAC bit
* Segment width follows the bit's share of the 1 pF array down to a floor
* for the small bits, so every bit settles at least as fast as the MSB.
* The segments are scaled together, so the harness's test currents still
* divide in proportion to their widths.
xn0_7 in gate dac7 vss sg13_lv_nmos w=3.6u l=0.13u ng=6    ; 128 of 256 units, 284 ohm side total when slow and hot
xn0_6 in gate dac6 vss sg13_lv_nmos w=1.8u l=0.13u ng=3    ; 64 units, scaled with N0_7
xn0_5 in gate dac5 vss sg13_lv_nmos w=0.9u l=0.13u         ; 32 units, scaled with N0_7
xn0_4 in gate dac4 vss sg13_lv_nmos w=0.48u l=0.13u        ; 16 units, scaled with N0_7
xn0_3 in gate dac3 vss sg13_lv_nmos w=0.24u l=0.13u        ; 8 units, scaled with N0_7
xn0_2 in gate dac2 vss sg13_lv_nmos w=0.18u l=0.13u        ; 4 units, floor width scaled with N0_7
xn0_1 in gate dac1 vss sg13_lv_nmos w=0.18u l=0.13u        ; floor width
xn0_0 in gate dac0 vss sg13_lv_nmos w=0.18u l=0.13u        ; floor width
xn0_d in gate dacd vss sg13_lv_nmos w=0.18u l=0.13u        ; dummy unit, floor width

* DAC steadying capacitor
* Between the sampling instant and sampled the DAC floats. The gate fall
* after N0 is off couples through its overlap into that floating node and
* pulls the plates below vss, and this load to vss shrinks the step.
xsteady dac7 vss cap_cmim w=8u l=8u                        ; 97 fF, grown with the N0 overlap so the plates stay above -50 mV

* Bootstrap capacitor
xcb boot_top boot_bottom cap_cmim w=30u l=30u              ; 1.35 pF, grown with the gate load of N3b and the drop capacitor
* Cb hands charge to the gate at the start of track before N1 ties its
* bottom plate to the input, and the boost fall kicks it at the end of hold.
* This load keeps the bottom plate near vss through both.
xcbottom boot_bottom vss cap_cmim w=11.5u l=11.5u         ; 200 fF, grown with the gate load and P2

* Bootstrap loops
xn1 in gate boot_bottom vss sg13_lv_nmos w=1u l=0.13u      ; carries Cb bottom plate to the input
xn2 kick gate boot_bottom vss sg13_lv_nmos w=0.3u l=0.13u  ; only charges the small kick node
xn1b kick track boot_bottom vss sg13_lv_nmos w=0.3u l=0.13u ; backs up a weak kick
xp2 gate kick boot_top boot_top sg13_lv_pmos w=0.33u l=0.85u ; weak for a slow DAC swing at fast, scaled with the gate load

* Kick
xc2 kick_drive kick cap_cmim w=3u l=3u                      ; 13 fF, kick lags boot_bottom little once N1b closes
xp2b kick hold_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u       ; precharge only, sets the kick_drive rise

* Gate discharge
* N3b is far stronger than N3, so the midpoint stays near VDD - Vtn and
* N3b's own drain-source stays low while the gate starts from above VDD.
xn3b gate vdd middle vss sg13_lv_nmos w=6u l=0.13u ng=3    ; cascode, far stronger than N3 and N3e
xn3 middle hold vss vss sg13_lv_nmos w=0.2u l=0.35u        ; takes over from N3e once track falls
xmiddle_cap middle vss cap_cmim w=3u l=3u                      ; 13 fF, absorbs the keeper's charge as hold rises
* N3c holds the gate down once hold is under way, so a DAC bit falling
* to vss cannot pull the gate below vss through the N0 overlap.
xn3c middle kick_drive vss vss sg13_lv_nmos w=0.5u l=0.13u
* Through N3b the keeper would lift the gate to VDD - Vtn early in track
* and turn N0 on hard, so it is long. It only has to restore the midpoint.
xkeeper middle hold vdd vdd sg13_lv_pmos w=0.15u l=2u

* Drop the gate at the sampling edge
* An input step at the start of hold reaches the floating DAC through N0
* until N0 opens, and a step of the full range then takes the top plate
* below vss, where the plate switch leaks the sample away. drop falls with
* the plate gates and pulls the gate down through its capacitor, and N3e
* empties the midpoint at once, so N0 opens less than a nanosecond
* after the plate switch instead of waiting for hold.
xdrop_n drop early_b vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; falls with the plate gates
xdrop_p drop early_b vdd vdd sg13_lv_pmos w=1u l=0.13u      ; holds drop at VDD as the gate is bootstrapped
xdrop_cap gate drop cap_cmim w=4u l=4u                     ; 25 fF, about half of the gate's swing
xdrop_b_p drop_b drop vdd vdd sg13_lv_pmos w=2u l=0.13u    ; wide, so drop_b is not kicked above VDD at the start of track
xdrop_b_n drop_b drop vss vss sg13_lv_nmos w=1u l=0.13u    ; half the PMOS, its fall at track start is not timed
xn3e middle drop_b early_stack vss sg13_lv_nmos w=1u l=0.13u ; a sixth of N3b, so the gate keeps pace with the midpoint
xn3t early_stack track vss vss sg13_lv_nmos w=1.5u l=0.13u ; cut off once hold takes over
xearly_stack_cap early_stack vss cap_cmim w=2u l=2u        ; 6 fF, keeps the drop_b fall from kicking the stack below vss
* N5e lowers boot_bottom with the gate, so that boot_top follows and P2
* and the start-up PMOS stay within VDD.
xn5e boot_bottom drop_b vss vss sg13_lv_nmos w=1u l=0.13u  ; 0.3 um left P2 at VDD + 349 mV at fast

* Cb recharge
* N4 is long because its current spreads least over the corners there.
* It grew with Cb, so it refills the larger capacitor in the same hold.
xn4 vdd boost boot_top vss sg13_lv_nmos w=1.8u l=0.5u
xn5 boot_bottom hold vss vss sg13_lv_nmos w=0.15u l=0.5u   ; slow, so N4 refills Cb before boot_top can sag
* The start-up PMOS charges Cb whenever the gate is low, so the first
* track conducts even when the pump has never cycled.
xpstart boot_top gate vdd boot_top sg13_lv_pmos w=0.15u l=1u ; weak, so it steals little from Cb as track starts

.ends sampler_side

* Both sides, N mirrored about the differential axis
.subckt sampler_core in_p in_n
+ dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0 dac_pd
+ dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0 dac_nd
+ track hold hold_b kick_drive boost early_b vdd vss
xside_p in_p dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0 dac_pd
+ track hold hold_b kick_drive boost early_b vdd vss sampler_side
xside_n in_n dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0 dac_nd
+ track hold hold_b kick_drive boost early_b vdd vss sampler_side
.ends sampler_core

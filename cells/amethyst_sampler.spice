* Amethyst sampler top level

.subckt amethyst_sampler clock in_p in_n
+ dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0 dac_pd
+ dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0 dac_nd
+ plate_p plate_n sampled vdd vss

* Clock phases
xclock clock track hold hold_b early_b kick_drive pump_a pump_b sampled vdd vss
+ clock_generator

* Boost for both N4
xpump pump_a pump_b boost vdd vss level_shifter

* Bootstrapped switches
xcore in_p in_n
+ dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0 dac_pd
+ dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0 dac_nd
+ track hold hold_b kick_drive boost early_b vdd vss sampler_core

* Bottom-plate switches
xplate_p plate_p early_b vdd vss bottom_plate_switch
xplate_n plate_n early_b vdd vss bottom_plate_switch

* Estimated wire loads
xwire_track track vss cparasitic c=6f
xwire_hold hold vss cparasitic c=6f
xwire_hold_b hold_b vss cparasitic c=4f
xwire_kick_drive kick_drive vss cparasitic c=4f
xwire_early_b early_b vss cparasitic c=4f
xwire_boost boost vss cparasitic c=8f
xwire_in_p in_p vss cparasitic c=5f
xwire_in_n in_n vss cparasitic c=5f
xwire_plate_p plate_p vss cparasitic c=5f
xwire_plate_n plate_n vss cparasitic c=5f
xwire_dac_p7 dac_p7 vss cparasitic c=2f
xwire_dac_p6 dac_p6 vss cparasitic c=2f
xwire_dac_p5 dac_p5 vss cparasitic c=2f
xwire_dac_p4 dac_p4 vss cparasitic c=2f
xwire_dac_p3 dac_p3 vss cparasitic c=2f
xwire_dac_p2 dac_p2 vss cparasitic c=2f
xwire_dac_p1 dac_p1 vss cparasitic c=2f
xwire_dac_p0 dac_p0 vss cparasitic c=2f
xwire_dac_pd dac_pd vss cparasitic c=2f
xwire_dac_n7 dac_n7 vss cparasitic c=2f
xwire_dac_n6 dac_n6 vss cparasitic c=2f
xwire_dac_n5 dac_n5 vss cparasitic c=2f
xwire_dac_n4 dac_n4 vss cparasitic c=2f
xwire_dac_n3 dac_n3 vss cparasitic c=2f
xwire_dac_n2 dac_n2 vss cparasitic c=2f
xwire_dac_n1 dac_n1 vss cparasitic c=2f
xwire_dac_n0 dac_n0 vss cparasitic c=2f
xwire_dac_nd dac_nd vss cparasitic c=2f
.ends amethyst_sampler

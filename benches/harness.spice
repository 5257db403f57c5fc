* Sampler testbench harness

* Clock driver of the SAR controller
.subckt bench_inverter in out vnext vss
xp out in vnext vnext sg13_lv_pmos w=2u l=0.13u   ; about 100 ps edges into the clock input
xn out in vss vss sg13_lv_nmos w=1u l=0.13u
.ends bench_inverter

* DAC control of the next stage
* Every bottom plate goes to VDD while sampled is high. While down is
* high the MSB is pulled to vss, as a conversion would, and the other
* bits stay driven at VDD.
.subckt dac_control sampled down reset_b reset_msb_b pull vnext vss
xinv_s sampled reset_b vnext vss bench_inverter
xinv_d down down_b vnext vss bench_inverter
xnand_p1 reset_msb_b sampled vnext vnext sg13_lv_pmos w=1u l=0.13u
xnand_p2 reset_msb_b down_b vnext vnext sg13_lv_pmos w=1u l=0.13u
xnand_n1 reset_msb_b sampled nand_mid vss sg13_lv_nmos w=1u l=0.13u
xnand_n2 nand_mid down_b vss vss sg13_lv_nmos w=1u l=0.13u
xnor_p1 nor_mid reset_b vnext vnext sg13_lv_pmos w=2u l=0.13u
xnor_p2 pull down_b nor_mid vnext sg13_lv_pmos w=2u l=0.13u
xnor_n1 pull reset_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xnor_n2 pull down_b vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends dac_control

* Binary DAC array of one side, 256 units of 3.9 fF
.subckt dac_array top b7 b6 b5 b4 b3 b2 b1 b0 bd reset_b reset_msb_b pull vnext vss
xc7 top b7 cap_cmim w=18.26u l=18.26u
xc6 top b6 cap_cmim w=12.91u l=12.91u
xc5 top b5 cap_cmim w=9.13u l=9.13u
xc4 top b4 cap_cmim w=6.46u l=6.46u
xc3 top b3 cap_cmim w=4.57u l=4.57u
xc2 top b2 cap_cmim w=3.23u l=3.23u
xc1 top b1 cap_cmim w=2.28u l=2.28u
xc0 top b0 cap_cmim w=1.61u l=1.61u
xcd top bd cap_cmim w=1.61u l=1.61u

* Bottom-plate and comparator parasitics
xpar7 b7 vss cparasitic c=10f
xpar6 b6 vss cparasitic c=5f
xpar5 b5 vss cparasitic c=2.5f
xpar4 b4 vss cparasitic c=1.3f
xpar3 b3 vss cparasitic c=0.6f
xpar2 b2 vss cparasitic c=0.3f
xpar1 b1 vss cparasitic c=0.2f
xpar0 b0 vss cparasitic c=0.1f
xpard bd vss cparasitic c=0.1f
xpartop top vss cparasitic c=20f

* Reset to VDD, sized with the bit
* The MSB returns to VDD over about 2 ns, so the other bits' drivers hold
* their plates within 50 mV of VDD while the top plate is lifted.
xr7 b7 reset_msb_b vnext vnext sg13_lv_pmos w=1u l=0.13u
xr6 b6 reset_b vnext vnext sg13_lv_pmos w=2u l=0.13u
xr5 b5 reset_b vnext vnext sg13_lv_pmos w=1u l=0.13u
xr4 b4 reset_b vnext vnext sg13_lv_pmos w=0.5u l=0.13u
xr3 b3 reset_b vnext vnext sg13_lv_pmos w=0.3u l=0.13u
xr2 b2 reset_b vnext vnext sg13_lv_pmos w=0.3u l=0.13u
xr1 b1 reset_b vnext vnext sg13_lv_pmos w=0.3u l=0.13u
xr0 b0 reset_b vnext vnext sg13_lv_pmos w=0.3u l=0.13u
xrd bd reset_b vnext vnext sg13_lv_pmos w=0.3u l=0.13u

* MSB pull-down for a conversion that ends at vss
xdown7 b7 pull vss vss sg13_lv_nmos w=2u l=0.13u
.ends dac_array

* Sampler with its sources and loads
* itest draws a test current from the bit lines in proportion to each
* main-switch segment, which reads the side's resistance as if every
* output were tied.
.subckt sampler_bench clock_source source_p source_n down
+ plate_p plate_n sampled vdd vnext vss itest=0
xclock clock_source clock vnext vss bench_inverter
xsource_p source_p in_p vss rppd w=4u l=1.2u
xsource_n source_n in_n vss rppd w=4u l=1.2u

xdut clock in_p in_n
+ dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0 dac_pd
+ dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0 dac_nd
+ plate_p plate_n sampled vdd vss amethyst_sampler

xcontrol sampled down reset_b reset_msb_b pull vnext vss dac_control
xdac_p plate_p dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0 dac_pd
+ reset_b reset_msb_b pull vnext vss dac_array
xdac_n plate_n dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0 dac_nd
+ reset_b reset_msb_b pull vnext vss dac_array

* Test current
itest_p7 dac_p7 vss {itest*3/6.45}
itest_p6 dac_p6 vss {itest*1.5/6.45}
itest_p5 dac_p5 vss {itest*0.75/6.45}
itest_p4 dac_p4 vss {itest*0.4/6.45}
itest_p3 dac_p3 vss {itest*0.2/6.45}
itest_p2 dac_p2 vss {itest*0.15/6.45}
itest_p1 dac_p1 vss {itest*0.15/6.45}
itest_p0 dac_p0 vss {itest*0.15/6.45}
itest_pd dac_pd vss {itest*0.15/6.45}
itest_n7 dac_n7 vss {itest*3/6.45}
itest_n6 dac_n6 vss {itest*1.5/6.45}
itest_n5 dac_n5 vss {itest*0.75/6.45}
itest_n4 dac_n4 vss {itest*0.4/6.45}
itest_n3 dac_n3 vss {itest*0.2/6.45}
itest_n2 dac_n2 vss {itest*0.15/6.45}
itest_n1 dac_n1 vss {itest*0.15/6.45}
itest_n0 dac_n0 vss {itest*0.15/6.45}
itest_nd dac_nd vss {itest*0.15/6.45}
.ends sampler_bench

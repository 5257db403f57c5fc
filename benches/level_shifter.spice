Level shifter on a 10 us supply ramp, phases running and held
.include benches/harness.spice
.include cells/level_shifter.spice
.option method=gear reltol=1e-3 abstol=1e-12 vntol=1e-6
.param period=100n
.param ramp=10u
.param n4_width=1u

* Pump drivers of the clock generator
.subckt pump_drivers phase_a phase_b pump_a pump_b vdd vss
xgate_a phase_a gate_a vdd vss bench_inverter
xgate_b phase_b gate_b vdd vss bench_inverter
xpump_a_p pump_a gate_a vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=2
xpump_a_n pump_a gate_a vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xpump_b_p pump_b gate_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
xpump_b_n pump_b gate_b vss vss sg13_lv_nmos w=4.5u l=0.13u ng=2
.ends pump_drivers

* Level shifter with the N4 gates of both sides
* Each boot_top sits on its Cb with the input at 0 V, which gives N4 its
* largest gate-source voltage in hold.
.subckt pump_block pump_a pump_b vdd vss
xpump pump_a pump_b boost vdd vss level_shifter
xwire_boost boost vss cparasitic c=8f
xn4_p vdd boost boot_top_p vss sg13_lv_nmos w={n4_width} l=0.13u
xn4_n vdd boost boot_top_n vss sg13_lv_nmos w={n4_width} l=0.13u
xcb_p boot_top_p vss cap_cmim w=20u l=20u
xcb_n boot_top_n vss cap_cmim w=20u l=20u
xstart_p boot_top_p vss vdd boot_top_p sg13_lv_pmos w=0.15u l=1u
xstart_n boot_top_n vss vdd boot_top_n sg13_lv_pmos w=0.15u l=1u
.ends pump_block

* Both cases side by side
.subckt pump_cases running_a running_b held_a held_b vdd vss
xrunning running_a running_b vdd vss pump_block
xheld held_a held_b vdd vss pump_block
.ends pump_cases

* Supply ramp
vdd vdd 0 pwl(0 0 {ramp} {vdd})

* Phases as the clock generator makes them, track first
* pump_a falls 0.1 ns after the clock rises and pump_b rises 0.4 ns later.
* pump_b falls 0.05 ns after the clock falls and pump_a rises 0.2 ns later.
vrunning_a running_a_level 0 pulse(0 1 50.2n 50p 50p 49.8n {period})
vrunning_b running_b_level 0 pulse(0 1 0.4n 50p 50p 49.6n {period})
vheld_a held_a_level 0 pulse(1 0 {ramp+0.1n} 50p 50p 50.1n {period})
vheld_b held_b_level 0 pulse(0 1 {ramp+0.5n} 50p 50p 49.6n {period})
brunning_a running_a 0 v=v(running_a_level)*v(vdd)
brunning_b running_b 0 v=v(running_b_level)*v(vdd)
bheld_a held_a 0 v=v(held_a_level)*v(vdd)
bheld_b held_b 0 v=v(held_b_level)*v(vdd)

xdrive_running running_a running_b pump_a_running pump_b_running vdd 0 pump_drivers
xdrive_held held_a held_b pump_a_held pump_b_held vdd 0 pump_drivers
xdut pump_a_running pump_b_running pump_a_held pump_b_held vdd 0 pump_cases

.control
set num_threads=1
save vdd pump_a_running pump_b_running pump_a_held pump_b_held
+ xdut.xrunning.boost xdut.xrunning.xpump.boost_b xdut.xrunning.boot_top_p xdut.xrunning.boot_top_n
+ xdut.xheld.boost xdut.xheld.xpump.boost_b xdut.xheld.boot_top_p xdut.xheld.boot_top_n
tran 100p 10.6u 0 200p uic

* Write the block's nodes for scripts/stress.py --under xdut
set wr_vecnames
set wr_singlescale
wrdata stress.txt all
.endc
.end

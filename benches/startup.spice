Start-up on a 10 us supply ramp with the clock running
.include benches/harness.spice
.include cells/amethyst_sampler.spice
.option method=gear reltol=1e-3 abstol=1e-12 vntol=1e-6
.param period=100n

* Supplies ramp together from 0 V in 10 us
vdd vdd 0 pwl(0 0 10u {vdd})
vnext vnext 0 pwl(0 0 10u {vdd})

* Clock, high for track, swinging with the ramp
vclock_level clock_level 0 pulse(1 0 0 100p 100p {period/2-100p} {period})
bclock clock_source 0 v=v(clock_level)*v(vnext)

* Inputs 0.1 V below the supply
bsource_p source_p 0 v=max(v(vdd)-0.1, 0)
bsource_n source_n 0 v=max(v(vdd)-0.1, 0)
vdown down 0 0

xbench clock_source source_p source_n down plate_p plate_n sampled vdd vnext 0
+ sampler_bench

.control
set num_threads=1

* Save the nodes of every device in the sampler
* The stress count stops on a node missing here, so a node added to a cell
* must be added to this list as well.
save vdd sampled plate_p plate_n
+ xbench.clock xbench.dac_n0 xbench.dac_n1 xbench.dac_n2 xbench.dac_n3 xbench.dac_n4
+ xbench.dac_n5 xbench.dac_n6 xbench.dac_n7 xbench.dac_nd xbench.dac_p0 xbench.dac_p1
+ xbench.dac_p2 xbench.dac_p3 xbench.dac_p4 xbench.dac_p5 xbench.dac_p6 xbench.dac_p7
+ xbench.dac_pd xbench.in_n xbench.in_p
+ xbench.xdut.boost xbench.xdut.early_b xbench.xdut.hold xbench.xdut.hold_b
+ xbench.xdut.kick_drive xbench.xdut.pump_a xbench.xdut.pump_b xbench.xdut.track
+ xbench.xdut.xclock.clock_b xbench.xdut.xclock.early_b_stack xbench.xdut.xclock.early_low
+ xbench.xdut.xclock.hold_delay xbench.xdut.xclock.hold_delay_b xbench.xdut.xclock.hold_gate
+ xbench.xdut.xclock.hold_request xbench.xdut.xclock.hold_request_b
+ xbench.xdut.xclock.hold_stack xbench.xdut.xclock.kick_gate xbench.xdut.xclock.kick_late
+ xbench.xdut.xclock.kick_low xbench.xdut.xclock.pump_a_gate xbench.xdut.xclock.pump_a_late
+ xbench.xdut.xclock.pump_a_low xbench.xdut.xclock.pump_a_stack xbench.xdut.xclock.pump_b_gate
+ xbench.xdut.xclock.pump_b_low xbench.xdut.xclock.pump_b_stack
+ xbench.xdut.xclock.request_stack xbench.xdut.xclock.sampled_stack
+ xbench.xdut.xclock.track_delay xbench.xdut.xclock.track_low xbench.xdut.xclock.track_stack
+ xbench.xdut.xpump.boost_b
+ xbench.xdut.xcore.xside_p.boot_bottom xbench.xdut.xcore.xside_p.boot_top
+ xbench.xdut.xcore.xside_p.gate xbench.xdut.xcore.xside_p.kick
+ xbench.xdut.xcore.xside_p.middle
+ xbench.xdut.xcore.xside_n.boot_bottom xbench.xdut.xcore.xside_n.boot_top
+ xbench.xdut.xcore.xside_n.gate xbench.xdut.xcore.xside_n.kick
+ xbench.xdut.xcore.xside_n.middle
+ xbench.xdut.xplate_p.plate_gate xbench.xdut.xplate_p.plate_middle
+ xbench.xdut.xplate_n.plate_gate xbench.xdut.xplate_n.plate_middle
tran 200p 11u 0 500p uic

* Write the tables for the stress count and the track count
set wr_vecnames
set wr_singlescale
wrdata stress.txt all
let track = v(xbench.xdut.track)
let gate_p = v(xbench.xdut.xcore.xside_p.gate)
let in_p = v(xbench.in_p)
let gate_n = v(xbench.xdut.xcore.xside_n.gate)
let in_n = v(xbench.in_n)
wrdata startup.txt vdd track gate_p in_p gate_n in_n
.endc
.end

Start-up on a 10 us supply ramp with the clock held low until the ramp ends
.include benches/harness.spice
.include cells/amethyst_sampler.spice
.include benches/sampler_nodes.spice
.option method=gear reltol=1e-3 abstol=1e-12 vntol=1e-6
.param period=100n

* Supplies ramp together from 0 V in 10 us
vdd vdd 0 pwl(0 0 10u {vdd})
vnext vnext 0 pwl(0 0 10u {vdd})

* Clock low (hold) through the ramp, then running from 10 us with track
vclock_level clock_level 0 pulse(1 0 10u 100p 100p {period/2-100p} {period})
bclock clock_source 0 v=v(clock_level)*v(vnext)

* Inputs 0.1 V below the supply
bsource_p source_p 0 v=max(v(vdd)-0.1, 0)
bsource_n source_n 0 v=max(v(vdd)-0.1, 0)
vdown down 0 0

xbench clock_source source_p source_n down plate_p plate_n sampled vdd vnext 0
+ sampler_bench

.control
set num_threads=1

tran 200p 10.6u 0 500p uic

* Write the tables for the stress count and the track count
set wr_vecnames
set wr_singlescale
wrdata stress.txt all
let track = v(xbench.xdut.track)
let gate_p = v(xbench.xdut.xcore.xside_p_gate)
let in_p = v(xbench.in_p)
let gate_n = v(xbench.xdut.xcore.xside_n_gate)
let in_n = v(xbench.in_n)
wrdata startup.txt vdd track gate_p in_p gate_n in_n
.endc
.end

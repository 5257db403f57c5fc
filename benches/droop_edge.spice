Held sample with a full-range input step at the sampling instant
.include benches/harness.spice
.include cells/amethyst_sampler.spice
.option method=gear reltol=1e-5 abstol=1e-13 vntol=1e-7 chgtol=1e-17
.param step_at=1
.param step_edge=1n

* Supplies, the next stage on its own
vdd vdd 0 {vdd}
vnext vnext 0 {vdd}

* Clock with 50 ns track and 150 ns hold, the pin falling near 50, 250 and 450 ns
vclock clock_source 0 pulse(0 {vdd} 50n 100p 100p 149.9n 200n)

* Input step from the top of the range to the bottom on side P
* step_at is the sampling instant, read from the first run: both plate
* gates below 0.3 V.
vsource_p source_p 0 pwl(0 {vdd/2+0.4} {step_at} {vdd/2+0.4} {step_at+step_edge} {vdd/2-0.4})
vsource_n source_n 0 pwl(0 {vdd/2-0.4} {step_at} {vdd/2-0.4} {step_at+step_edge} {vdd/2+0.4})
vdown down 0 0

xbench clock_source source_p source_n down plate_p plate_n sampled vdd vnext 0
+ sampler_bench

.control
set num_threads=1

* Run without the step
save v(vdd) v(xbench.clock) v(plate_p) v(plate_n) v(sampled)
+ v(xbench.xdut.xplate_p.plate_gate) v(xbench.xdut.xplate_n.plate_gate)
tran 100p 560n 0 200p uic
let half = v(vdd)[0]/2
meas tran pin_fall when v(xbench.clock)=$&half fall=3
meas tran sampled_at when v(sampled)=$&half rise=3
meas tran open_p when v(xbench.xdut.xplate_p.plate_gate)=0.3 fall=1 td=$&pin_fall
meas tran open_n when v(xbench.xdut.xplate_n.plate_gate)=0.3 fall=1 td=$&pin_fall
let sample_at = open_p
if open_n > open_p
  let sample_at = open_n
end
let sample_ps = (sample_at - pin_fall)*1e12
let held = v(plate_p) - v(plate_n)
let read_at = pin_fall + 100n
meas tran held_still find held at=$&read_at
let sampled_ns = (sampled_at - pin_fall)*1e9

* Keep the first run's figures as variables, since the next run is a new plot
set fall_at = $&pin_fall
set sample_at = $&sample_at
set sample_ps = $&sample_ps
set read_at = $&read_at
set held_still = $&held_still
set sampled_ns = $&sampled_ns

* Run with the step starting at the sampling instant
alterparam step_at = $sample_at
reset
save all
tran 100p 560n 0 200p uic
let held = v(plate_p) - v(plate_n)
meas tran held_stepped find held at=$read_at
let plate_low = min(v(plate_p), v(plate_n))
meas tran plate_min min plate_low from=$fall_at to=$read_at
let droop = abs(held_stepped - $held_still)*1000

echo "droop_mv = $&droop"
echo "plate_min_v = $&plate_min"
echo "sampled_after_ns = $sampled_ns"
echo "sample_after_ps = $sample_ps"

* Write every node of the stepped run for the device check
set wr_vecnames
set wr_singlescale
wrdata stress.txt all
.endc
.end

Differential droop over a 100 ns hold with a full-range input step
.include benches/harness.spice
.include cells/amethyst_sampler.spice
.option method=gear reltol=1e-5 abstol=1e-13 vntol=1e-7 chgtol=1e-17

* Supplies, the next stage on its own
vdd vdd 0 {vdd}
vnext vnext 0 {vdd}

* Clock with 50 ns track and 130 ns hold, falling at 50, 230 and 410 ns
vclock clock_source 0 pulse(0 {vdd} 50n 100p 100p 129.9n 180n)

* Input step across the range 11 ns into the third hold
* sampled may rise up to 10 ns after the sampling instant, so the step
* comes after it at every corner, and the deck fails if it does not.
vsource_p source_p 0 pwl(0 {vdd/2-0.4} 421n {vdd/2-0.4} 422n {vdd/2+0.4})
vsource_n source_n 0 pwl(0 {vdd/2+0.4} 421n {vdd/2+0.4} 422n {vdd/2-0.4})
vdown down 0 0

xbench clock_source source_p source_n down plate_p plate_n sampled vdd vnext 0
+ sampler_bench

.control
set num_threads=1
save v(vdd) v(plate_p) v(plate_n) v(xbench.xdut.boost) v(sampled)
tran 100p 540n 0 200p uic
let held_diff = v(plate_p) - v(plate_n)

* Compare the held voltage 100 ns apart
* The first reading waits 20 ns after the clock falls, so the DAC has
* returned to VDD after sampled rose at every corner.
let half = v(vdd)[0]/2
meas tran sampled_at when v(sampled)=$&half rise=3
meas tran start find held_diff at=430n
meas tran stop find held_diff at=530n
meas tran boost_low min v(xbench.xdut.boost) from=430n to=530n
let droop = abs(stop - start)*1000
let sampled_ns = (sampled_at - 410n)*1e9

* Report only when sampled rose before the step
if sampled_at < 421n
  echo "droop_mv = $&droop"
  echo "boost_min_v = $&boost_low"
  echo "sampled_after_ns = $&sampled_ns"
else
  echo "error: sampled rose $&sampled_ns ns after the clock fell, after the input step"
end
.endc
.end

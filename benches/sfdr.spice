SFDR of the sampler, 1.6 Vppd at 4.84375 MHz, 10 MS/s
.include benches/harness.spice
.include cells/amethyst_sampler.spice
.option method=gear reltol=1e-5 abstol=1e-13 vntol=1e-7 chgtol=1e-17
.param period=100n
.param fin={31/64/period}

* Supplies, the next stage on its own
vdd vdd 0 {vdd}
vnext vnext 0 {vdd}

* Clock, high for track, falling at 50 ns plus whole periods
vclock clock_source 0 pulse({vdd} 0 0 100p 100p {period/2-100p} {period})

* Differential tone around mid-supply
vsource_p source_p 0 sin({vdd/2} 0.4 {fin} 0 0 10)
vsource_n source_n 0 sin({vdd/2} -0.4 {fin} 0 0 10)
vdown down 0 0

xbench clock_source source_p source_n down plate_p plate_n sampled vdd vnext 0
+ sampler_bench

.control
set num_threads=1
save v(plate_p) v(plate_n) v(sampled)

* Run two settling periods and 64 samples
tran 100p 6.6u 0 200p uic
let held_diff = v(plate_p) - v(plate_n)

* Take each sample 45 ns into hold
let index = 0
let held = vector(64)
while index < 64
  let at_time = 295n + index*100n
  meas tran sample find held_diff at=$&at_time
  let held[index] = sample
  let index = index + 1
end

* Write the record for the spectrum
set wr_vecnames
set wr_singlescale
setplot new
let index = vector(64)
let value = tran1.held
wrdata sfdr_samples.txt value
.endc
.end

Differential pedestal with both inputs held at mid-supply
.include benches/harness.spice
.include cells/amethyst_sampler.spice
.option method=gear reltol=1e-5 abstol=1e-13 vntol=1e-7 chgtol=1e-17
.param period=100n

* Supplies, the next stage on its own
vdd vdd 0 {vdd}
vnext vnext 0 {vdd}

* Clock, high for track
vclock clock_source 0 pulse({vdd} 0 0 100p 100p {period/2-100p} {period})

* Held inputs
vsource_p source_p 0 {vdd/2}
vsource_n source_n 0 {vdd/2}
vdown down 0 0

xbench clock_source source_p source_n down plate_p plate_n sampled vdd vnext 0
+ sampler_bench

.control
set num_threads=1
save v(plate_p) v(plate_n)
tran 100p 300n 0 200p uic
let held_diff = v(plate_p) - v(plate_n)

* Read the third hold once the DAC has settled at VDD
meas tran held find held_diff at=295n
meas tran lowest_p min v(plate_p) from=100n to=300n
meas tran lowest_n min v(plate_n) from=100n to=300n
let pedestal = held*1000
let plate_min = min(lowest_p, lowest_n)*1000
echo "pedestal_mv = $&pedestal"
echo "plate_min_mv = $&plate_min"
.endc
.end

Supply power at 10 MS/s with the 1.6 Vppd tone
.include benches/harness.spice
.include cells/amethyst_sampler.spice
.option method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6 chgtol=1e-16
.param period=100n
.param fin={31/64/period}

* Supplies, the next stage on its own
vdd vdd 0 {vdd}
vnext vnext 0 {vdd}

* Clock, high for track
vclock clock_source 0 pulse({vdd} 0 0 100p 100p {period/2-100p} {period})

* Differential tone around mid-supply
vsource_p source_p 0 sin({vdd/2} 0.4 {fin} 0 0 10)
vsource_n source_n 0 sin({vdd/2} -0.4 {fin} 0 0 10)
vdown down 0 0

xbench clock_source source_p source_n down plate_p plate_n sampled vdd vnext 0
+ sampler_bench

.control
set num_threads=1
save v(vdd) i(vdd)
tran 100p 800n 0 200p uic

* Average over six whole periods after two settling ones
meas tran current avg i(vdd) from=200n to=800n
let power = -current*v(vdd)[0]*1e6
echo "supply_uw = $&power"
.endc
.end

Sampled noise of the track phase, estimated from .noise
.include benches/harness.spice
.include cells/amethyst_sampler.spice
.option method=gear reltol=1e-5 abstol=1e-13 vntol=1e-7
.param period=100n

* Supplies, the next stage on its own
vdd vdd 0 {vdd}
vnext vnext 0 {vdd}

* Clock, high for track
vclock clock_source 0 pulse({vdd} 0 0 100p 100p {period/2-100p} {period})

* Inputs at mid-supply
vsource_p source_p 0 dc {vdd/2} ac 1
vsource_n source_n 0 dc {vdd/2}
vdown down 0 0

xbench clock_source source_p source_n down plate_p plate_n sampled vdd vnext 0
+ sampler_bench

* Bootstrap charge for the operating point
* A DC solution can't keep charge on a capacitor, so each side's bootstrap
* capacitor gets the voltage that the transient leaves on it in track. The
* path stays open (1e15 ohm) through the transient.
vboot_p boot_p xbench.xdut.xcore.xside_p_boot_bottom dc 0
rboot_p boot_p xbench.xdut.xcore.xside_p_boot_top 1e15 noisy=0
vboot_n boot_n xbench.xdut.xcore.xside_n_boot_bottom dc 0
rboot_n boot_n xbench.xdut.xcore.xside_n_boot_top 1e15 noisy=0

* Held sample of each side, weighted by the bits' units
bsample_p sample_p 0 v=(128*v(xbench.dac_p7) + 64*v(xbench.dac_p6) + 32*v(xbench.dac_p5)
+ + 16*v(xbench.dac_p4) + 8*v(xbench.dac_p3) + 4*v(xbench.dac_p2) + 2*v(xbench.dac_p1)
+ + v(xbench.dac_p0) + v(xbench.dac_pd))/256 - v(plate_p)
bsample_n sample_n 0 v=(128*v(xbench.dac_n7) + 64*v(xbench.dac_n6) + 32*v(xbench.dac_n5)
+ + 16*v(xbench.dac_n4) + 8*v(xbench.dac_n3) + 4*v(xbench.dac_n2) + 2*v(xbench.dac_n1)
+ + v(xbench.dac_n0) + v(xbench.dac_nd))/256 - v(plate_n)

.control
set num_threads=1
tran 100p 300n 0 200p uic

* Read the bootstrap voltage late in the third track
let charge_p = v(xbench.xdut.xcore.xside_p_boot_top) - v(xbench.xdut.xcore.xside_p_boot_bottom)
let charge_n = v(xbench.xdut.xcore.xside_n_boot_top) - v(xbench.xdut.xcore.xside_n_boot_bottom)
let drive = v(xbench.xdut.xcore.xside_p_gate) - v(xbench.in_p)
meas tran boot_p find charge_p at=240n
meas tran boot_n find charge_n at=240n
meas tran drive_tran find drive at=240n

* Hold that charge and the clock in track through the operating point
* The operating point falls back on a source ramp, which starts from the
* sources' values at time zero, so the clock source is altered as a whole.
alter @vclock[pulse] = [ 0 0 0 100p 100p 50n 100n ]
alter vboot_p dc = boot_p
alter vboot_n dc = boot_n
alter rboot_p 1k
alter rboot_n 1k
op
let drive_op = v(xbench.xdut.xcore.xside_p_gate) - v(xbench.in_p)
let gate_error = (drive_op - tran1.drive_tran)*1000
let drive_v = tran1.drive_tran
echo "gate_drive_v = $&drive_v"
echo "gate_drive_error_mv = $&gate_error"

* Integrate the differential sample's noise
* Without the track-phase gate drive the estimate means nothing, so it is
* printed only when the operating point holds it within 10 mV.
noise v(sample_p, sample_n) vsource_p dec 20 1k 1T
setplot noise2
let noise = onoise_total*1e6
if abs(op1.gate_error) < 10
  echo "noise_uv = $&noise"
else
  echo "gate drive off by $&op1.gate_error mV, no noise estimate"
end
.endc
.end

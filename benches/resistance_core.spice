Track resistance of each side with the drawn core
.include benches/harness.spice
.include cells/amethyst_sampler.spice
.include cells/clock_generator.spice
.include cells/level_shifter.spice
.include cells/bottom_plate_switch.spice
.option method=gear reltol=1e-5 abstol=1e-13 vntol=1e-7
.param period=100n

* Supplies, the next stage on its own
vdd vdd 0 {vdd}
vnext vnext 0 {vdd}

* Clock, high for track
vclock clock_source 0 pulse({vdd} 0 0 100p 100p {period/2-100p} {period})

* One level a period from 0 V to VDD after a settling period
vsource_p source_p 0 pwl(0 0
+ 275n 0 276n {vdd*1/11} 375n {vdd*1/11} 376n {vdd*2/11} 475n {vdd*2/11} 476n {vdd*3/11}
+ 575n {vdd*3/11} 576n {vdd*4/11} 675n {vdd*4/11} 676n {vdd*5/11} 775n {vdd*5/11} 776n {vdd*6/11}
+ 875n {vdd*6/11} 876n {vdd*7/11} 975n {vdd*7/11} 976n {vdd*8/11} 1075n {vdd*8/11} 1076n {vdd*9/11}
+ 1175n {vdd*9/11} 1176n {vdd*10/11} 1275n {vdd*10/11} 1276n {vdd})
bsource_n source_n 0 v=v(vdd)-v(source_p)
vdown down 0 0

* Test current of 20 uA a side into the DAC bit lines
xbench clock_source source_p source_n down plate_p plate_n sampled vdd vnext 0
+ sampler_bench itest=20u

.control
set num_threads=1
save v(vdd) v(xbench.in_p) v(xbench.in_n) v(xbench.dac_p7) v(xbench.dac_n7)
tran 100p 1.4u 0 200p uic

* Read each level 45 ns into its track
let level = 0
let supply = vector(12)
let input_p = vector(12)
let output_p = vector(12)
let input_n = vector(12)
let output_n = vector(12)
while level < 12
  let at_time = 245n + level*100n
  meas tran value find v(vdd) at=$&at_time
  let supply[level] = value
  meas tran value find v(xbench.in_p) at=$&at_time
  let input_p[level] = value
  meas tran value find v(xbench.dac_p7) at=$&at_time
  let output_p[level] = value
  meas tran value find v(xbench.in_n) at=$&at_time
  let input_n[level] = value
  meas tran value find v(xbench.dac_n7) at=$&at_time
  let output_n[level] = value
  let level = level + 1
end

* Write the table
set wr_vecnames
set wr_singlescale
setplot new
let row = vector(12)
let vdd = tran1.supply
let vin_p = tran1.input_p
let vdac_p = tran1.output_p
let vin_n = tran1.input_n
let vdac_n = tran1.output_n
let current = row*0 + 20u
wrdata resistance.txt vdd vin_p vdac_p vin_n vdac_n current
.endc
.end

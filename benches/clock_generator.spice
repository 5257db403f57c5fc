Clock generator phases into the sampler loads
.include benches/harness.spice
.option method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6
.param period=100n

* Supplies, the next stage on its own
vdd vdd 0 {vdd}
vnext vnext 0 {vdd}

* Clock, high for track
vclock clock_source 0 pulse({vdd} 0 0 100p 100p {period/2-100p} {period})
xdriver clock_source clock vnext 0 bench_inverter

* Block under test
xdut clock track hold hold_b early_b kick_drive pump_a pump_b sampled vdd 0
+ clock_generator

* Pump and both core sides as loads
* Both inputs move together, 25 ns into hold, so that the hold start at
* 250 ns meets inputs at VDD and the one at 350 ns inputs at 0 V, after a
* VDD-to-0 step between samples.
vsource source 0 pwl(0 {vdd/2} 175n {vdd/2} 176n {vdd} 275n {vdd} 276n 0 375n 0 376n {vdd})
xsource_p source in_p 0 rppd w=4u l=1.2u
xsource_n source in_n 0 rppd w=4u l=1.2u
xpump pump_a pump_b boost vdd 0 level_shifter
xcore in_p in_n
+ dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0 dac_pd
+ dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0 dac_nd
+ track hold hold_b kick_drive boost early_b vdd 0 sampler_core

* Plate switches, DAC and its control
* Each hold pulls the MSB of both DACs to vss from 10 to 40 ns into hold, as
* a conversion would.
vdown down 0 pulse(0 {vdd} 60n 200p 200p {30n-200p} {period})
xplate_p plate_p early_b vdd 0 bottom_plate_switch
xplate_n plate_n early_b vdd 0 bottom_plate_switch
xcontrol sampled down reset_b reset_msb_b pull vnext 0 dac_control
xdac_p plate_p dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0 dac_pd
+ reset_b reset_msb_b pull vnext 0 dac_array
xdac_n plate_n dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0 dac_nd
+ reset_b reset_msb_b pull vnext 0 dac_array

* Wire loads of the top level
xwire_track track 0 cparasitic c=6f
xwire_hold hold 0 cparasitic c=6f
xwire_hold_b hold_b 0 cparasitic c=4f
xwire_kick_drive kick_drive 0 cparasitic c=4f
xwire_early_b early_b 0 cparasitic c=4f
xwire_boost boost 0 cparasitic c=8f
xwire_in_p in_p 0 cparasitic c=5f
xwire_in_n in_n 0 cparasitic c=5f
xwire_plate_p plate_p 0 cparasitic c=5f
xwire_plate_n plate_n 0 cparasitic c=5f

.control
set num_threads=1
save all
tran 100p 430n 0 200p uic

* Write every node for the device check
set wr_vecnames
set wr_singlescale
wrdata stress.txt all

* Mark every gap as not measured
* The measures write to /dev/null, so only the gaps in ns are printed.
let half = v(vdd)[0]/2
let low = v(vdd)[0]/10
let high = v(vdd)[0]*0.9
let hold_start = 349n
let track_start = 399n
set gaps = ( hold_start_clock_to_early_b hold_start_early_b_rise_time
+ hold_start_early_b_to_pump_b hold_start_pump_dead_time hold_start_early_b_to_pump_a
+ hold_start_pump_a_to_track hold_start_track_to_hold hold_start_hold_to_hold_b
+ hold_start_hold_b_to_kick_drive hold_start_kick_drive_rise_time
+ hold_start_early_b_to_sampled
+ track_start_clock_to_pump_a track_start_clock_to_sampled track_start_pump_a_to_early_b
+ track_start_early_b_to_sampled track_start_early_b_to_hold track_start_hold_to_hold_b
+ track_start_hold_b_to_kick_drive track_start_kick_drive_fall_time
+ track_start_kick_drive_to_track track_start_pump_dead_time )
foreach gap $gaps
  let $gap = -1
end

* Hold start, from the falling clock
meas tran hold_start_clock_to_early_b trig v(clock) val=$&half fall=1 td=$&hold_start
+ targ v(early_b) val=$&half rise=1 td=$&hold_start > /dev/null
meas tran hold_start_early_b_rise_time trig v(early_b) val=$&low rise=1 td=$&hold_start
+ targ v(early_b) val=$&high rise=1 td=$&hold_start > /dev/null
meas tran hold_start_early_b_to_pump_b trig v(early_b) val=$&half rise=1 td=$&hold_start
+ targ v(pump_b) val=$&half fall=1 td=$&hold_start > /dev/null
meas tran hold_start_pump_dead_time trig v(pump_b) val=$&low fall=1 td=$&hold_start
+ targ v(pump_a) val=$&low rise=1 td=$&hold_start > /dev/null
meas tran hold_start_early_b_to_pump_a trig v(early_b) val=$&half rise=1 td=$&hold_start
+ targ v(pump_a) val=$&half rise=1 td=$&hold_start > /dev/null
meas tran hold_start_pump_a_to_track trig v(pump_a) val=$&half rise=1 td=$&hold_start
+ targ v(track) val=$&half fall=1 td=$&hold_start > /dev/null
meas tran hold_start_track_to_hold trig v(track) val=$&half fall=1 td=$&hold_start
+ targ v(hold) val=$&half rise=1 td=$&hold_start > /dev/null
meas tran hold_start_hold_to_hold_b trig v(hold) val=$&half rise=1 td=$&hold_start
+ targ v(hold_b) val=$&half fall=1 td=$&hold_start > /dev/null
meas tran hold_start_hold_b_to_kick_drive trig v(hold_b) val=$&half fall=1 td=$&hold_start
+ targ v(kick_drive) val=$&low rise=1 td=$&hold_start > /dev/null
meas tran hold_start_kick_drive_rise_time trig v(kick_drive) val=$&low rise=1 td=$&hold_start
+ targ v(kick_drive) val=$&high rise=1 td=$&hold_start > /dev/null
meas tran hold_start_early_b_to_sampled trig v(early_b) val=$&half rise=1 td=$&hold_start
+ targ v(sampled) val=$&half rise=1 td=$&hold_start > /dev/null

* Track start, from the rising clock
meas tran track_start_clock_to_pump_a trig v(clock) val=$&half rise=1 td=$&track_start
+ targ v(pump_a) val=$&half fall=1 td=$&track_start > /dev/null
meas tran track_start_clock_to_sampled trig v(clock) val=$&half rise=1 td=$&track_start
+ targ v(sampled) val=$&half fall=1 td=$&track_start > /dev/null
meas tran track_start_pump_a_to_early_b trig v(pump_a) val=$&half fall=1 td=$&track_start
+ targ v(early_b) val=$&half fall=1 td=$&track_start > /dev/null
meas tran track_start_early_b_to_sampled trig v(early_b) val=$&half fall=1 td=$&track_start
+ targ v(sampled) val=$&half fall=1 td=$&track_start > /dev/null
meas tran track_start_early_b_to_hold trig v(early_b) val=$&half fall=1 td=$&track_start
+ targ v(hold) val=$&half fall=1 td=$&track_start > /dev/null
meas tran track_start_hold_to_hold_b trig v(hold) val=$&half fall=1 td=$&track_start
+ targ v(hold_b) val=$&half rise=1 td=$&track_start > /dev/null
meas tran track_start_hold_b_to_kick_drive trig v(hold_b) val=$&half rise=1 td=$&track_start
+ targ v(kick_drive) val=$&half fall=1 td=$&track_start > /dev/null
meas tran track_start_kick_drive_fall_time trig v(kick_drive) val=$&high fall=1 td=$&track_start
+ targ v(kick_drive) val=$&low fall=1 td=$&track_start > /dev/null
meas tran track_start_kick_drive_to_track trig v(kick_drive) val=$&half fall=1 td=$&track_start
+ targ v(track) val=$&half rise=1 td=$&track_start > /dev/null
meas tran track_start_pump_dead_time trig v(pump_a) val=$&low fall=1 td=$&track_start
+ targ v(pump_b) val=$&low rise=1 td=$&track_start > /dev/null

* Print every gap in ns, and fail on any that was not measured
let missing = 0
foreach gap $gaps
  let value = $gap
  if value = -1
    echo "ERROR: $gap was not measured"
    let missing = missing + 1
  else
    let value = value*1e9
    echo "$gap = $&value"
  end
end
if missing > 0
  quit 1
end
.endc
.end

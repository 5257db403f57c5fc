Source resistor, plate switch and DAC loads of the behavioural model
.include benches/harness.spice
.param probe=1m

* Supplies, the next stage on its own
vdd vdd 0 {vdd}
vnext vnext 0 {vdd}

* Source resistor of the harness at mid-supply
vsource_high source_high 0 {vdd/2+probe/2}
vsource_low source_low 0 {vdd/2-probe/2}
xsource source_high source_low 0 rppd w=4u l=1.2u

* Plate switch closed, as in track
vearly_b early_b 0 0
vplate plate 0 {probe}
xplate plate early_b vdd 0 bottom_plate_switch

* DAC array of one side with its resets off, bit lines at mid-supply
vbottom bottom 0 dc {vdd/2} ac 1
vtop top 0 dc 0 ac 0
xdac top bottom bottom bottom bottom bottom bottom bottom bottom bottom
+ vnext vnext 0 vnext 0 dac_array

* Top plate of a second array, bit lines held
vbottom_held bottom_held 0 {vdd/2}
vtop_driven top_driven 0 dc 0 ac 1
xdac_top top_driven bottom_held bottom_held bottom_held bottom_held bottom_held bottom_held
+ bottom_held bottom_held bottom_held vnext vnext 0 vnext 0 dac_array

* Core in hold with every output of side P tied, inputs at mid-supply
* N0 is off in hold, so the core adds only its junctions, overlaps and
* the steadying capacitor to the bit lines.
vin in 0 {vdd/2}
vcore core 0 dc {vdd/2} ac 1
vside_n side_n 0 {vdd/2}
vtrack track 0 0
vhold hold 0 {vdd}
vhold_b hold_b 0 0
vkick kick_drive 0 {vdd}
vboost boost 0 {2*vdd}
vearly_b_hold early_b_hold 0 {vdd}
xcore in in core core core core core core core core core
+ side_n side_n side_n side_n side_n side_n side_n side_n side_n
+ track hold hold_b kick_drive boost early_b_hold vdd 0 sampler_core

.control
set num_threads=1

* Resistances from the operating point
op
let source_ohm = 1m/abs(i(vsource_high))
let plate_ohm = 1m/abs(i(vplate))
echo "source_ohm = $&source_ohm"
echo "plate_ohm = $&plate_ohm"

* Capacitances from the currents at one frequency
ac lin 1 1meg 1meg
let omega = 2*pi*1e6
let dac_ff = abs(imag(i(vtop)))/omega*1e15
let bottom_ff = abs(imag(i(vbottom)))/omega*1e15 - dac_ff
let top_ff = abs(imag(i(vtop_driven)))/omega*1e15 - dac_ff
let core_ff = abs(imag(i(vcore)))/omega*1e15
echo "dac_ff = $&dac_ff"
echo "bottom_ff = $&bottom_ff"
echo "top_ff = $&top_ff"
echo "core_ff = $&core_ff"
.endc
.end

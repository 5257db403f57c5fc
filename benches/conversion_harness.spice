* Conversion testbench harness
.include benches/harness.spice
.option method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6

* Conversion timing, from the clock fall in each period
* The first trial waits 14 ns because sampled may rise up to 10 ns after
* the clock falls at the slow corner, and the bit lines then need time to
* reach VDD.
.param period=100n
.param first_trial=14n
.param bit_time=3.5n
.param strobe_lead=0.3n
.param strobe_width=200p
.param logic_edge=100p
.param conversion_end={first_trial+8*bit_time}
.param replica_delay=1n

* Edges of the driver gates, the DAC rule at its limit
* A rejected bit returns to VDD before the next trial starts, and every
* edge that lifts a top plate is slow against the drivers that hold the
* other bit lines, so no held line is kicked more than 100 mV past a rail.
.param trial_edge=0.5n
.param return_edge=1n
.param return_lead=1.2n
.param final_edge=2n
.param enable_tau=0.5n

* Comparator offset of 1/20 LSB in both converters
* Several cases sit exactly on a code threshold, where the replica would
* resolve its tie on rounding noise. With the offset no decision of the
* replica lies within 0.03 LSB of its threshold at any corner, so the
* sampler's code differs only for an error larger than that.
.param comparator_offset={vdd/5120}

* DAC drivers, passed to the bench by the deck
* driver_unit is the PMOS width per unit capacitor, and the NMOS has half
* of it. This is the weakest driver that the DAC rule allows: it holds a
* line against a moving top plate within the 100 mV margin.
.param driver_unit=250n
.param driver_floor=0.3u

* Run length, one warm-up period then one case a period
.csparam stop_time={(cases+1)*period+5n}
.csparam warm_up={period}

.model replica_switch sw vt=0 vh=0.05 ron=1 roff=1e12

* Binary DAC of one side, the capacitors and parasitics of dac_array
.subckt conversion_dac top b7 b6 b5 b4 b3 b2 b1 b0 bd vss
xc7 top b7 cap_cmim w=18.26u l=18.26u
xc6 top b6 cap_cmim w=12.91u l=12.91u
xc5 top b5 cap_cmim w=9.13u l=9.13u
xc4 top b4 cap_cmim w=6.46u l=6.46u
xc3 top b3 cap_cmim w=4.57u l=4.57u
xc2 top b2 cap_cmim w=3.23u l=3.23u
xc1 top b1 cap_cmim w=2.28u l=2.28u
xc0 top b0 cap_cmim w=1.61u l=1.61u
xcd top bd cap_cmim w=1.61u l=1.61u

* Bottom-plate and comparator parasitics
xpar7 b7 vss cparasitic c=10f
xpar6 b6 vss cparasitic c=5f
xpar5 b5 vss cparasitic c=2.5f
xpar4 b4 vss cparasitic c=1.3f
xpar3 b3 vss cparasitic c=0.6f
xpar2 b2 vss cparasitic c=0.3f
xpar1 b1 vss cparasitic c=0.2f
xpar0 b0 vss cparasitic c=0.1f
xpard bd vss cparasitic c=0.1f
xpartop top vss cparasitic c=20f
.ends conversion_dac

* Bit-line driver with split gates
* Both output devices are off while enable is low, so the line is left to
* the sampler in track. pull and enable are ideal logic from 0 to 1 V,
* and the gates follow them with the logic edges. An eighth of the pull-up
* takes the floating line first, because the full PMOS's gate-drain
* charge pulled the floating lines, and with them the top plate, 45 mV
* down at the slow corner.
.subckt bit_driver line pull enable enable_full vnext vss units=1 unit=250n
.param up_width={max(driver_floor, unit*units)}
.param take_width={max(0.15u, unit*units/8)}
.param down_width={max(driver_floor, unit*units/2)}
btake_gate take_gate vss v=v(vnext)*(1-v(enable)*(1-v(pull)))
bup_gate up_gate vss v=v(vnext)*(1-v(enable_full)*(1-v(pull)))
bdown_gate down_gate vss v=v(vnext)*v(pull)
xtake line take_gate vnext vnext sg13_lv_pmos w={take_width} l=0.13u
xup line up_gate vnext vnext sg13_lv_pmos w={up_width} l=0.13u
xdown line down_gate vss vss sg13_lv_nmos w={down_width} l=0.13u
.ends bit_driver

* Replica bit line, an ideal source
* It follows the input until replica_delay after the clock fall, when
* the replica's top plate is already open, then the SAR logic.
.subckt replica_line line source pull hold vnext vss
bline line vss v=(1-v(hold))*v(source) + v(hold)*v(vnext)*(1-v(pull))
.ends replica_line

* Timing of one bit
* trial rises when the bit is switched as a trial and falls at the end of
* the conversion. decided rises return_lead before the next bit's trial,
* once the bit's own strobe has been taken, and falls in the next track
* phase.
.subckt bit_timing trial decided strobe vss bit=7 edge=100p
.param trial_start={period/2+first_trial+(7-bit)*bit_time}
.param decided_start={trial_start+bit_time-return_lead}
vtrial trial vss pulse(0 1 {trial_start} {trial_edge} {final_edge}
+ {period/2+conversion_end-trial_start-trial_edge} {period})
vdecided decided vss pulse(0 1 {decided_start} {return_edge} {edge}
+ {period+10n-decided_start-return_edge} {period})
vstrobe strobe vss pulse(0 1 {decided_start-strobe_lead} 20p 20p {strobe_width} {period})
.ends bit_timing

* Ideal comparator, its decision held until the next strobe
* The plate difference is held, not its sign, because a sign function
* chatters on a tie at the solver's noise level and stalls the time step.
* Nothing that the decision drives is in use while the strobe is high.
.subckt decision_hold plus minus strobe decision vss
btrack vss held i=v(strobe)*(v(plus)-v(minus)-v(held))
cheld held vss 1p
bdecision decision vss v=u(v(held)-{comparator_offset})
.ends decision_hold

* SAR logic of one bit
* The searching side is the one whose top plate was higher at the sign
* strobe. Its bit goes to vss as a trial and stays there only if that
* plate is still the higher one at the bit's strobe.
.subckt sar_bit plus minus sign trial decided strobe pull_p pull_n vss
xhold plus minus strobe decision vss decision_hold
bkeep keep vss v=v(decision)*v(sign)+(1-v(decision))*(1-v(sign))
bpull_p pull_p vss v=v(sign)*v(trial)*(1-v(decided)*(1-v(keep)))
bpull_n pull_n vss v=(1-v(sign))*v(trial)*(1-v(decided)*(1-v(keep)))
.ends sar_bit

* Sampler converting one sample a period
.subckt conversion_bench clock_source source_p source_n plate_p plate_n sampled vdd vnext vss
+ driver_unit=250n logic_edge=100p
xclock clock_source clock vnext vss bench_inverter
xsource_p source_p in_p vss rppd w=4u l=1.2u
xsource_n source_n in_n vss rppd w=4u l=1.2u

xdut clock in_p in_n
+ dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0 dac_pd
+ dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0 dac_nd
+ plate_p plate_n sampled vdd vss amethyst_sampler

xdac_p plate_p dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0 dac_pd vss conversion_dac
xdac_n plate_n dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0 dac_nd vss conversion_dac

* Shared timing
vsign_strobe sign_strobe vss pulse(0 1 {period/2+first_trial-strobe_lead} 20p 20p {strobe_width} {period})
xtiming7 trial7 decided7 strobe7 vss bit_timing bit=7 edge={logic_edge}
xtiming6 trial6 decided6 strobe6 vss bit_timing bit=6 edge={logic_edge}
xtiming5 trial5 decided5 strobe5 vss bit_timing bit=5 edge={logic_edge}
xtiming4 trial4 decided4 strobe4 vss bit_timing bit=4 edge={logic_edge}
xtiming3 trial3 decided3 strobe3 vss bit_timing bit=3 edge={logic_edge}
xtiming2 trial2 decided2 strobe2 vss bit_timing bit=2 edge={logic_edge}
xtiming1 trial1 decided1 strobe1 vss bit_timing bit=1 edge={logic_edge}
xtiming0 trial0 decided0 strobe0 vss bit_timing bit=0 edge={logic_edge}

* SAR logic of the sampler
xsign plate_p plate_n sign_strobe sign vss decision_hold
xbit7 plate_p plate_n sign trial7 decided7 strobe7 pull_p7 pull_n7 vss sar_bit
xbit6 plate_p plate_n sign trial6 decided6 strobe6 pull_p6 pull_n6 vss sar_bit
xbit5 plate_p plate_n sign trial5 decided5 strobe5 pull_p5 pull_n5 vss sar_bit
xbit4 plate_p plate_n sign trial4 decided4 strobe4 pull_p4 pull_n4 vss sar_bit
xbit3 plate_p plate_n sign trial3 decided3 strobe3 pull_p3 pull_n3 vss sar_bit
xbit2 plate_p plate_n sign trial2 decided2 strobe2 pull_p2 pull_n2 vss sar_bit
xbit1 plate_p plate_n sign trial1 decided1 strobe1 pull_p1 pull_n1 vss sar_bit
xbit0 plate_p plate_n sign trial0 decided0 strobe0 pull_p0 pull_n0 vss sar_bit

* Bit lines driven to VDD once sampled is high
* The enable ramps, because wide drivers that let go in one step put their
* channel charge onto the floating lines and lifted them past VDD.
xsampled sampled sampled_b vnext vss bench_inverter
benable enable_step vss v=min(1, max(0, 3-5*v(sampled_b)/v(vnext)))
renable enable_step enable 1k
cenable enable vss {enable_tau/1k}

* Switch in the full drivers once the lines are at VDD
benable_full enable_full_step vss v=u(v(enable)-0.95)
renable_full enable_full_step enable_full 1k
cenable_full enable_full vss {enable_tau/1k}
xdrive_p7 dac_p7 pull_p7 enable enable_full vnext vss bit_driver units=128 unit={driver_unit}
xdrive_p6 dac_p6 pull_p6 enable enable_full vnext vss bit_driver units=64 unit={driver_unit}
xdrive_p5 dac_p5 pull_p5 enable enable_full vnext vss bit_driver units=32 unit={driver_unit}
xdrive_p4 dac_p4 pull_p4 enable enable_full vnext vss bit_driver units=16 unit={driver_unit}
xdrive_p3 dac_p3 pull_p3 enable enable_full vnext vss bit_driver units=8 unit={driver_unit}
xdrive_p2 dac_p2 pull_p2 enable enable_full vnext vss bit_driver units=4 unit={driver_unit}
xdrive_p1 dac_p1 pull_p1 enable enable_full vnext vss bit_driver units=2 unit={driver_unit}
xdrive_p0 dac_p0 pull_p0 enable enable_full vnext vss bit_driver units=1 unit={driver_unit}
xdrive_pd dac_pd vss enable enable_full vnext vss bit_driver units=1 unit={driver_unit}
xdrive_n7 dac_n7 pull_n7 enable enable_full vnext vss bit_driver units=128 unit={driver_unit}
xdrive_n6 dac_n6 pull_n6 enable enable_full vnext vss bit_driver units=64 unit={driver_unit}
xdrive_n5 dac_n5 pull_n5 enable enable_full vnext vss bit_driver units=32 unit={driver_unit}
xdrive_n4 dac_n4 pull_n4 enable enable_full vnext vss bit_driver units=16 unit={driver_unit}
xdrive_n3 dac_n3 pull_n3 enable enable_full vnext vss bit_driver units=8 unit={driver_unit}
xdrive_n2 dac_n2 pull_n2 enable enable_full vnext vss bit_driver units=4 unit={driver_unit}
xdrive_n1 dac_n1 pull_n1 enable enable_full vnext vss bit_driver units=2 unit={driver_unit}
xdrive_n0 dac_n0 pull_n0 enable enable_full vnext vss bit_driver units=1 unit={driver_unit}
xdrive_nd dac_nd vss enable enable_full vnext vss bit_driver units=1 unit={driver_unit}

* Replica DAC, top plates grounded while the clock is high
ehalf half vss vdd vss 0.5
sreplica_p replica_p vss clock half replica_switch
sreplica_n replica_n vss clock half replica_switch
vreplica_hold replica_hold vss pulse(0 1 {period/2+replica_delay} {logic_edge} {logic_edge}
+ {period/2-logic_edge} {period})
xreplica_dac_p replica_p line_p7 line_p6 line_p5 line_p4 line_p3 line_p2 line_p1 line_p0 line_pd vss
+ conversion_dac
xreplica_dac_n replica_n line_n7 line_n6 line_n5 line_n4 line_n3 line_n2 line_n1 line_n0 line_nd vss
+ conversion_dac

* SAR logic of the replica
xsign_replica replica_p replica_n sign_strobe sign_replica vss decision_hold
xbit7_replica replica_p replica_n sign_replica trial7 decided7 strobe7 replica_pull_p7 replica_pull_n7 vss sar_bit
xbit6_replica replica_p replica_n sign_replica trial6 decided6 strobe6 replica_pull_p6 replica_pull_n6 vss sar_bit
xbit5_replica replica_p replica_n sign_replica trial5 decided5 strobe5 replica_pull_p5 replica_pull_n5 vss sar_bit
xbit4_replica replica_p replica_n sign_replica trial4 decided4 strobe4 replica_pull_p4 replica_pull_n4 vss sar_bit
xbit3_replica replica_p replica_n sign_replica trial3 decided3 strobe3 replica_pull_p3 replica_pull_n3 vss sar_bit
xbit2_replica replica_p replica_n sign_replica trial2 decided2 strobe2 replica_pull_p2 replica_pull_n2 vss sar_bit
xbit1_replica replica_p replica_n sign_replica trial1 decided1 strobe1 replica_pull_p1 replica_pull_n1 vss sar_bit
xbit0_replica replica_p replica_n sign_replica trial0 decided0 strobe0 replica_pull_p0 replica_pull_n0 vss sar_bit

* Replica bit lines
xline_p7 line_p7 source_p replica_pull_p7 replica_hold vnext vss replica_line
xline_p6 line_p6 source_p replica_pull_p6 replica_hold vnext vss replica_line
xline_p5 line_p5 source_p replica_pull_p5 replica_hold vnext vss replica_line
xline_p4 line_p4 source_p replica_pull_p4 replica_hold vnext vss replica_line
xline_p3 line_p3 source_p replica_pull_p3 replica_hold vnext vss replica_line
xline_p2 line_p2 source_p replica_pull_p2 replica_hold vnext vss replica_line
xline_p1 line_p1 source_p replica_pull_p1 replica_hold vnext vss replica_line
xline_p0 line_p0 source_p replica_pull_p0 replica_hold vnext vss replica_line
xline_pd line_pd source_p vss replica_hold vnext vss replica_line
xline_n7 line_n7 source_n replica_pull_n7 replica_hold vnext vss replica_line
xline_n6 line_n6 source_n replica_pull_n6 replica_hold vnext vss replica_line
xline_n5 line_n5 source_n replica_pull_n5 replica_hold vnext vss replica_line
xline_n4 line_n4 source_n replica_pull_n4 replica_hold vnext vss replica_line
xline_n3 line_n3 source_n replica_pull_n3 replica_hold vnext vss replica_line
xline_n2 line_n2 source_n replica_pull_n2 replica_hold vnext vss replica_line
xline_n1 line_n1 source_n replica_pull_n1 replica_hold vnext vss replica_line
xline_n0 line_n0 source_n replica_pull_n0 replica_hold vnext vss replica_line
xline_nd line_nd source_n vss replica_hold vnext vss replica_line
.ends conversion_bench

* Supplies, the next stage on its own
vdd vdd 0 {vdd}
vnext vnext 0 {vdd}

* Clock, high for track
vclock clock_source 0 pulse({vdd} 0 0 100p 100p {period/2-100p} {period})


.control
set num_threads=1
save all
tran 100p $&stop_time 0 200p uic

* Check that sampled was high through every trial after the warm-up
let late = (v(xbench.trial7) gt 0.001) & (v(sampled) lt 0.5*v(vdd)) & (time gt warm_up)
if vecmax(late) gt 0
  echo "error: sampled was low while a conversion ran, so no record is written"
else
  * Write every node for the device check
  set wr_vecnames
  set wr_singlescale
  wrdata stress.txt all

  * Write the conversion record
  let clock = v(xbench.clock)
  let trial = v(xbench.trial7)
  let replica_p = v(xbench.replica_p)
  let replica_n = v(xbench.replica_n)
  let sign = v(xbench.sign)
  let decision7 = v(xbench.xbit7.decision)
  let decision6 = v(xbench.xbit6.decision)
  let decision5 = v(xbench.xbit5.decision)
  let decision4 = v(xbench.xbit4.decision)
  let decision3 = v(xbench.xbit3.decision)
  let decision2 = v(xbench.xbit2.decision)
  let decision1 = v(xbench.xbit1.decision)
  let decision0 = v(xbench.xbit0.decision)
  let replica_sign = v(xbench.sign_replica)
  let replica7 = v(xbench.xbit7_replica.decision)
  let replica6 = v(xbench.xbit6_replica.decision)
  let replica5 = v(xbench.xbit5_replica.decision)
  let replica4 = v(xbench.xbit4_replica.decision)
  let replica3 = v(xbench.xbit3_replica.decision)
  let replica2 = v(xbench.xbit2_replica.decision)
  let replica1 = v(xbench.xbit1_replica.decision)
  let replica0 = v(xbench.xbit0_replica.decision)
  let dac_p7 = v(xbench.dac_p7)
  let dac_p6 = v(xbench.dac_p6)
  let dac_p5 = v(xbench.dac_p5)
  let dac_p4 = v(xbench.dac_p4)
  let dac_p3 = v(xbench.dac_p3)
  let dac_p2 = v(xbench.dac_p2)
  let dac_p1 = v(xbench.dac_p1)
  let dac_p0 = v(xbench.dac_p0)
  let dac_pd = v(xbench.dac_pd)
  let dac_n7 = v(xbench.dac_n7)
  let dac_n6 = v(xbench.dac_n6)
  let dac_n5 = v(xbench.dac_n5)
  let dac_n4 = v(xbench.dac_n4)
  let dac_n3 = v(xbench.dac_n3)
  let dac_n2 = v(xbench.dac_n2)
  let dac_n1 = v(xbench.dac_n1)
  let dac_n0 = v(xbench.dac_n0)
  let dac_nd = v(xbench.dac_nd)
  wrdata conversion.txt vdd clock sampled source_p source_n plate_p plate_n replica_p replica_n trial
  + sign decision7 decision6 decision5 decision4 decision3 decision2 decision1 decision0
  + replica_sign replica7 replica6 replica5 replica4 replica3 replica2 replica1 replica0
  + dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0 dac_pd
  + dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0 dac_nd
end
.endc

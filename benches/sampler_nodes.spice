* Sampler nodes for the stress count
* Every node of every device under xbench.xdut, so that a start-up bench can
* count device voltages without saving all of its long record. The stress
* count stops on a node missing here, so a node added to a cell must be
* added to this list as well.
.save vdd sampled plate_p plate_n
+ xbench.clock xbench.dac_n0 xbench.dac_n1 xbench.dac_n2 xbench.dac_n3 xbench.dac_n4
+ xbench.dac_n5 xbench.dac_n6 xbench.dac_n7 xbench.dac_nd xbench.dac_p0 xbench.dac_p1
+ xbench.dac_p2 xbench.dac_p3 xbench.dac_p4 xbench.dac_p5 xbench.dac_p6 xbench.dac_p7
+ xbench.dac_pd xbench.in_n xbench.in_p
+ xbench.xdut.boost xbench.xdut.early_b xbench.xdut.hold xbench.xdut.hold_b
+ xbench.xdut.kick_drive xbench.xdut.pump_a xbench.xdut.pump_b xbench.xdut.track
+ xbench.xdut.xclock.clock_b xbench.xdut.xclock.early_b_stack xbench.xdut.xclock.early_b_supply xbench.xdut.xclock.early_low
+ xbench.xdut.xclock.hold_copy xbench.xdut.xclock.hold_gate xbench.xdut.xclock.hold_request
+ xbench.xdut.xclock.hold_stack xbench.xdut.xclock.kick_gate xbench.xdut.xclock.kick_drive_top xbench.xdut.xclock.kick_late
+ xbench.xdut.xclock.kick_low xbench.xdut.xclock.pump_a_gate xbench.xdut.xclock.pump_a_low
+ xbench.xdut.xclock.pump_a_stack xbench.xdut.xclock.pump_b_gate xbench.xdut.xclock.pump_b_stack xbench.xdut.xclock.pump_b_low
+ xbench.xdut.xclock.sampled_charge xbench.xdut.xclock.sampled_delay
+ xbench.xdut.xclock.track_timer xbench.xdut.xclock.timer_feed xbench.xdut.xclock.clear_stack xbench.xdut.xclock.idle_stack
+ xbench.xdut.xclock.track_short
+ xbench.xdut.xclock.sampled_ready_b xbench.xdut.xclock.sampled_stack
+ xbench.xdut.xclock.track_delay xbench.xdut.xclock.track_low xbench.xdut.xclock.track_stack
+ xbench.xdut.xpump.boost_b
+ xbench.xdut.xcore.xside_p_boot_bottom xbench.xdut.xcore.xside_p_boot_top
+ xbench.xdut.xcore.xside_p_gate xbench.xdut.xcore.xside_p_kick
+ xbench.xdut.xcore.xside_p_middle xbench.xdut.xcore.xside_p_drop
+ xbench.xdut.xcore.xside_p_drop_b xbench.xdut.xcore.xside_p_early_stack
+ xbench.xdut.xcore.xside_n_boot_bottom xbench.xdut.xcore.xside_n_boot_top
+ xbench.xdut.xcore.xside_n_gate xbench.xdut.xcore.xside_n_kick
+ xbench.xdut.xcore.xside_n_middle xbench.xdut.xcore.xside_n_drop
+ xbench.xdut.xcore.xside_n_drop_b xbench.xdut.xcore.xside_n_early_stack
+ xbench.xdut.xplate_p.plate_gate xbench.xdut.xplate_p.plate_middle xbench.xdut.xplate_p.late_gate
+ xbench.xdut.xplate_n.plate_gate xbench.xdut.xplate_n.plate_middle xbench.xdut.xplate_n.late_gate

* Clock generator

.subckt clock_generator clock track hold hold_b early_b kick_drive pump_a pump_b sampled vdd vss

* Every delay is set by a kit capacitor, so no node is left to the channel
* charge of the next gate. In every series stack the input that changes first
* sits next to the rail, because a stack node left floating at a rail while
* the outer device turns off is kicked past that rail.

* Load the clock input
XCclock clock vss cap_cmim w=3u l=3u ; 14 fF, keeps a sharp external edge from overshooting the rails

* Time the bootstrap rise
* The timer copies P2, so it slows with the main gate when the supply is
* low. On a supply ramp a track can end before the DAC has settled, and
* the DAC then pulls the floating plate below vss as N0 opens. The plates
* therefore stay grounded, and sampled low, through any hold whose track
* ended before the timer ran out. At the slow corner the timer runs out
* about 32 ns after the clock rises.
Xtimer_switch timer_feed clock_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; runs while the clock is high
Xtimer_source track_timer vss timer_feed vdd sg13_lv_pmos w=0.15u l=2u ng=1 ; P2 at a longer length, so Ctimer stays small
XCtimer track_timer vss cap_cmim w=7.3u l=7.3u ; 80 fF, sets the bootstrap time allowed

* Clear the timer
* The timer is cleared as the clock rises, until early_b falls, and through
* any hold in which early_b stayed low. It therefore holds its state through
* a hold that samples. At a low supply hold lags the clock by more than a
* phase, so hold cannot mark the start of track.
Xtimer_clear_n1 track_timer clock clear_stack vss sg13_lv_nmos w=2u l=0.13u ng=2 ; empties Ctimer before early_b falls at fast
Xtimer_clear_n2 clear_stack early_b vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ; empties Ctimer before early_b falls at fast
XCclear_stack clear_stack vss cap_cmim w=2u l=2u ; 6 fF, keeps the clock fall from kicking the stack below vss after a short track
Xtimer_idle_n1 track_timer clock_b idle_stack vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; narrow, early_low falls one stage after clock_b rises
Xtimer_idle_n2 idle_stack early_low vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; narrow, early_low falls one stage after clock_b rises

* Sense the timer
Xtrack_short_p track_short track_timer vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; minimum
Xtrack_short_n track_short track_timer vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum
Xtimer_latch track_timer track_short vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; completes a crossing, so the decision is clean at the clock fall

* Drive early_b
Xearly_b_p0 early_b_supply track_short vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ; on through every track once the timer has run out
Xearly_b_p1 early_b clock early_b_supply vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; sampling edge
Xearly_b_p2 early_b pump_a_low early_b_supply vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; minimum, fights the falling stack
XCearly_b_supply early_b_supply vss cap_cmim w=3u l=3u ; 14 fF, absorbs the kick as the timer is cleared and feeds the sampling edge
Xearly_b_n1 early_b pump_a_low early_b_stack vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ; narrow, lifts pump_a_low little
Xearly_b_n2 early_b_stack clock vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; early_b falls soon after pump_a_low rises
Xearly_b_n3 early_b track_short vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; keeps the plates grounded after a short track
XCearly_b_stack early_b_stack vss cap_cmim w=2u l=2u ; 6 fF, keeps pump_a_low from kicking the stack below vss while early_b is held low

* Sense early_b low
Xearly_low_p early_low early_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; sampled fall path
Xearly_low_n early_low early_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; sampled rise path

* Invert the clock
Xclock_b_p clock_b clock vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; rise not timed, pump_b_low comes later
Xclock_b_n clock_b clock vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pump_a fall path
XCclock_b clock_b vss cap_cmim w=2u l=2u ; 6 fF, keeps the fast clock edge from kicking clock_b past the rails

* Drive pump_b
Xpump_b_gate_p1 pump_b_gate clock vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; soft edge, little pump_b overshoot
Xpump_b_gate_p2 pump_b_gate pump_a_low vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; minimum, gate already high
Xpump_b_gate_n1 pump_b_gate pump_a_low pump_b_stack vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; pump_b rise not timed
Xpump_b_gate_n2 pump_b_stack clock vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; pump_b rise not timed
XCpump_b_stack pump_b_stack vss cap_cmim w=2u l=2u ; 6 fF, keeps pump_a_low from kicking the stack below vss at a low supply
Xpump_b_p pump_b pump_b_gate vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; rise not timed, soft edge into pump_b_low
Xpump_b_n pump_b pump_b_gate vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ; C2 fall well before pump_a rises
XCpump_b pump_b vss cap_cmim w=2.5u l=2.5u ; 10 fF, C2 alone leaves pump_b open to its driver's gate-drain kick

* Sense pump_b low
Xpump_b_low_p pump_b_low pump_b vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ; low threshold, pump_a waits
Xpump_b_low_n pump_b_low pump_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; low threshold, pump_a waits
XCpump_b_low pump_b_low vss cap_cmim w=2.5u l=2.5u ; 10 fF, keeps the pump_b edges from kicking pump_b_low past the rails

* Drive pump_a
Xpump_a_gate_p1 pump_a_gate clock_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; pump_a fall within 0.5 ns
Xpump_a_gate_p2 pump_a_gate pump_b_low vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; minimum, gate already high
Xpump_a_gate_n1 pump_a_gate pump_b_low pump_a_stack vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; narrow, lifts pump_b_low little
Xpump_a_gate_n2 pump_a_stack clock_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pump_a rise start
Xpump_a_p pump_a pump_a_gate vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=2 ; C1 rise, early_b to pump_a near 0.5 ns
Xpump_a_n pump_a pump_a_gate vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ; C1 fall within 0.5 ns

* Sense pump_a low
Xpump_a_low_p pump_a_low pump_a vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; weak, adds dead time
Xpump_a_low_n pump_a_low pump_a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; low threshold, pump_b waits
XCpump_a_low pump_a_low vss cap_cmim w=2u l=2u ; 6 fF, keeps the pump_a edges from kicking pump_a_low past the rails

* Delay the track fall
Xtrack_delay_r pump_a_gate track_delay vss rppd w=0.5u l=70u ; 36 kohm, sets the RC with Ctrack
XCtrack track_delay vss cap_cmim w=4.7u l=4.7u ; 34 fF, sets the delay from pump_a rising to track falling, retune here

* Request hold
Xhold_request_p hold_request track_delay vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; track fall path
Xhold_request_n hold_request track_delay vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; hold fall path

* Drive track
Xtrack_p1 track_stack hold_request vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; rise into Ctrack_load
Xtrack_p2 track kick_late track_stack vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; rise into Ctrack_load
Xtrack_n1 track hold_request vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; timed edge, fall into Ctrack_load
Xtrack_n2 track kick_late vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; holds track low as hold falls beside it in the core
* In the drawn core track runs beside hold, hold_b and boost. At a low supply
* hold_b and boost can fall while the track driver hands over, and without
* this load they pulled track below vss.
XCtrack_load track vss cap_cmim w=2.7u l=2.7u ; 11 fF

* Sense track low
Xtrack_low_p track_low track vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; minimum, charges Chold
Xtrack_low_n track_low track vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum
XChold track_low vss cap_cmim w=2.5u l=2.5u ; 10 fF, holds hold back after track falls

* Drive hold and hold_b
Xhold_gate_p1 hold_gate hold_request vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; hold fall path
Xhold_gate_p2 hold_gate track_low vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; minimum, gate already high
Xhold_gate_n1 hold_gate track_low hold_stack vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; hold rise path
Xhold_gate_n2 hold_stack hold_request vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; hold rise path
XChold_stack hold_stack vss cap_cmim w=2u l=2u ; 6 fF, keeps hold_request from kicking the stack below vss at a low supply
Xhold_p hold hold_gate vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; 15 fF rise
Xhold_n hold hold_gate vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; holds hold low as track falls beside it in the core
Xhold_b_p hold_b hold vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; holds hold_b high as track rises beside it in the core
Xhold_b_n hold_b hold vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; holds hold_b low as track falls beside it in the core

* Delay and drive kick_drive
* The pull-up stays a long device on the C2 load. Its even current lifts kick
* less than a resistor does, whose rise is steepest at the start.
Xhold_copy_p hold_copy hold_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; minimum, P2b lifts kick before kick_drive lets go
Xhold_copy_n hold_copy hold_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum, discharges Ckick
XCkick hold_copy vss cap_cmim w=5u l=5u ; 38 fF, P2b lets go before kick_drive falls
Xkick_gate_p kick_gate hold_copy vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; sharp edge for the kick_drive fall
Xkick_gate_n kick_gate hold_copy vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; kick_drive rise start
XCkick_gate kick_gate vss cap_cmim w=2u l=2u ; 6 fF, keeps a kick_drive fall through Xkick_clear_n from kicking this node below vss
* At a low supply kick_drive is still rising when the next track starts.
* Its pull-up stops as P2b lets go, so the rest of the rise cannot lift
* the released kick above VDD.
Xkick_drive_enable kick_drive_top hold_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; off with P2b
XCkick_drive_top kick_drive_top vss cap_cmim w=3u l=3u ; 13 fF, keeps the kick_gate rise from kicking this node above VDD
Xkick_drive_p kick_drive kick_gate kick_drive_top vdd sg13_lv_pmos w=0.15u l=0.4u ng=1 ; long narrow pull-up, even slow rise into C2
Xkick_drive_n kick_drive kick_gate vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ; 60 fF fall within 200 ps, holds kick_drive against C2
* Hold kick_drive low in track. On a slow supply ramp the delays exceed a
* phase, and a late kick_drive rise in track lifted the floating kick above
* VDD. In normal operation kick_drive is already low whenever track is high.
Xkick_clear_n kick_drive track vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; overcomes the long pull-up

* Sense kick_drive high
Xkick_low_p kick_low kick_drive vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; track rise path
Xkick_low_n kick_low kick_drive vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum
XCkick_low kick_low vss cap_cmim w=2u l=2u ; 6 fF, keeps the fast kick_drive fall from kicking kick_low past the rails
Xkick_late_p kick_late kick_low vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; high threshold, track waits
Xkick_late_n kick_late kick_low vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum, discharges Ctrack_start
XCtrack_start kick_late vss cap_cmim w=3.5u l=3.5u ; 19 fF, track rises after kick_drive falls

* Delay sampled
Xsampled_charge_p sampled_charge hold_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; the resistor sets the delay
Xsampled_charge_n sampled_charge hold_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; the resistor sets the delay
Xsampled_delay_r sampled_charge sampled_delay vss rppd w=0.5u l=80u ; 42 kohm, sets the RC with Csampled
XCsampled sampled_delay vss cap_cmim w=5.5u l=5.5u ; 46 fF, sets the hold to sampled delay
Xsampled_ready_b_p sampled_ready_b sampled_delay vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ; firm against the sampled stack
Xsampled_ready_b_n sampled_ready_b sampled_delay vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ; firm against the sampled stack
XCsampled_ready_b sampled_ready_b vss cap_cmim w=2u l=2u ; 6 fF, keeps the sampled fall from kicking this node below vss

* Drive sampled
* sampled ends only once early_b has grounded the plates, so the DAC holds
* its bottom plates at VDD while the wide plate switches close.
Xsampled_p1 sampled_stack early_low vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; Csampled_out rise within 1 ns at slow
Xsampled_p2 sampled sampled_ready_b sampled_stack vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; Csampled_out rise within 1 ns at slow
XCsampled_stack sampled_stack vss cap_cmim w=1.5u l=1.5u ; 3 fF, keeps the early_low rise from kicking the stack above VDD
Xsampled_n1 sampled early_low vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; falls as soon as the plates are grounded
Xsampled_n2 sampled sampled_ready_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum, sampled already low
* The SAR logic that reads sampled kicks it through its gate-drain
* capacitance when its other inputs switch, faster than any driver answers.
XCsampled_out sampled vss cap_cmim w=4u l=4u ; 25 fF, holds such a kick to a few tens of millivolts

.ends clock_generator

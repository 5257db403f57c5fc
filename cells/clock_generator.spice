* Clock generator

.subckt clock_generator clock track hold hold_b early_b kick_drive pump_a pump_b sampled vdd vss

* Drive early_b
Xearly_b_p1 early_b clock vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; sampling edge, 150 ps rise at slow
Xearly_b_p2 early_b pump_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; minimum, fights the falling stack
Xearly_b_n1 early_b clock early_b_stack vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; wins early in the pump_b rise
Xearly_b_n2 early_b_stack pump_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; wins early in the pump_b rise

* Invert the clock
Xclock_b_p clock_b clock vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; rise not timed, pump_b_low comes later
Xclock_b_n clock_b clock vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pump_a fall path

* Sense pump_b low
Xpump_b_low_p pump_b_low pump_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; low threshold, pump_a waits
Xpump_b_low_n pump_b_low pump_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; low threshold, pump_a waits

* Drive pump_a
Xpump_a_gate_p1 pump_a_gate clock_b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=2 ; pump_a fall within 0.5 ns
Xpump_a_gate_p2 pump_a_gate pump_b_low vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; minimum, gate already high
Xpump_a_gate_n1 pump_a_gate clock_b pump_a_stack vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pump_a rise start
Xpump_a_gate_n2 pump_a_stack pump_b_low vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pump_a rise start
Xpump_a_p pump_a pump_a_gate vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=2 ; 150 fF rise, shortens the hold chain
Xpump_a_n pump_a pump_a_gate vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ; 150 fF fall within 0.5 ns

* Sense pump_a low
Xpump_a_low_p pump_a_low pump_a vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; weak, adds dead time
Xpump_a_low_n pump_a_low pump_a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; low threshold, pump_b waits

* Drive pump_b
Xpump_b_gate_p1 pump_b_gate clock vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=2 ; pump_b fall right after early_b
Xpump_b_gate_p2 pump_b_gate pump_a_low vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; minimum, gate already high
Xpump_b_gate_n1 pump_b_gate clock pump_b_stack vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; pump_b rise not timed
Xpump_b_gate_n2 pump_b_stack pump_a_low vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; pump_b rise not timed
Xpump_b_p pump_b pump_b_gate vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2 ; 150 fF rise, not timed
Xpump_b_n pump_b pump_b_gate vss vss sg13_lv_nmos w=4.5u l=0.13u ng=2 ; 150 fF fall before pump_a rises

* Delay the track fall
* Retune the delay from pump_a rising to track falling with the L of the two forward devices
* (track_delay_n and pump_a_late_p), changed together, roughly 90 ps per 0.1 um at tt.
* The return devices are long as well, so pump_a_late falls well after early_b and early_b
* alone ends the hold request.
Xtrack_delay_n track_delay pump_a vss vss sg13_lv_nmos w=0.15u l=2.05u ng=1 ; sets track delay
Xtrack_delay_p track_delay pump_a vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 ; slow return
Xpump_a_late_p pump_a_late track_delay vdd vdd sg13_lv_pmos w=0.15u l=2.05u ng=1 ; sets track delay
Xpump_a_late_n pump_a_late track_delay vss vss sg13_lv_nmos w=0.15u l=2u ng=1 ; slow return

* Request hold
Xhold_request_b_p1 hold_request_b early_b vdd vdd sg13_lv_pmos w=0.15u l=0.8u ng=1 ; long L, hold falls after early_b
Xhold_request_b_p2 hold_request_b pump_a_late vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; minimum, gate already high
Xhold_request_b_n1 hold_request_b pump_a_late request_stack vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; track fall path
Xhold_request_b_n2 request_stack early_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; track fall path
Xhold_request_p hold_request hold_request_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; track fall path
Xhold_request_n hold_request hold_request_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum

* Drive track
Xtrack_p1 track_stack kick_late vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; 10 fF rise
Xtrack_p2 track hold_request track_stack vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; 10 fF rise
Xtrack_n1 track hold_request vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; 10 fF fall, timed edge
Xtrack_n2 track kick_late vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum, track already low

* Sense kick_drive low
Xkick_low_p kick_low kick_drive vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 ; long L, track rises after kick_drive
Xkick_low_n kick_low kick_drive vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum
Xkick_late_p kick_late kick_low vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; high threshold, track waits
Xkick_late_n kick_late kick_low vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum

* Sense track low
Xtrack_low_p track_low track vdd vdd sg13_lv_pmos w=0.15u l=0.7u ng=1 ; long L, hold non-overlap
Xtrack_low_n track_low track vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum

* Drive hold and hold_b
Xhold_gate_p1 hold_gate hold_request vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; hold fall path
Xhold_gate_p2 hold_gate track_low vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; minimum, gate already high
Xhold_gate_n1 hold_gate track_low hold_stack vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; hold rise path
Xhold_gate_n2 hold_stack hold_request vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; hold rise path
Xhold_p hold hold_gate vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; 15 fF rise
Xhold_n hold hold_gate vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; 15 fF fall
Xhold_b_p hold_b hold vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; 6 fF load
Xhold_b_n hold_b hold vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; 6 fF load

* Delay and drive kick_drive
Xhold_delay_b_p hold_delay_b hold vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ; long L, kick_drive falls after hold_b
Xhold_delay_b_n hold_delay_b hold vss vss sg13_lv_nmos w=0.15u l=2.1u ng=1 ; long L, sets sampled delay
Xhold_delay_p hold_delay hold_delay_b vdd vdd sg13_lv_pmos w=0.15u l=1.13u ng=1 ; long L, sets sampled delay
Xhold_delay_n hold_delay hold_delay_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum, drives one gate
Xkick_gate_p kick_gate hold_delay vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; sharp edge for the kick_drive fall
Xkick_gate_n kick_gate hold_delay vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; sampled rise path
Xkick_drive_p kick_drive kick_gate vdd vdd sg13_lv_pmos w=0.15u l=0.4u ng=1 ; long narrow pull-up, slow rise
Xkick_drive_n kick_drive kick_gate vss vss sg13_lv_nmos w=1.8u l=0.13u ng=2 ; 60 fF fall within 200 ps

* Sense early_b low
* sampled ends only once early_b has grounded the plates, so the DAC holds
* its bottom plates at VDD while the wide plate switches close.
Xearly_low_p early_low early_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; minimum load on the sampling edge
Xearly_low_n early_low early_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum load on the sampling edge

* Drive sampled
Xsampled_p1 sampled_stack kick_gate vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; 20 fF rise
Xsampled_p2 sampled early_low sampled_stack vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; 20 fF rise
Xsampled_n1 sampled early_low vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; falls as soon as the plates are grounded
Xsampled_n2 sampled kick_gate vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum, sampled already low

.ends clock_generator

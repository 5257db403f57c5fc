Design review
=============

The plan was reviewed before any circuit design by reviewers who had
only the requirements and the plan, and a second reading of the plan
added three cases (R1 to R3). Each row gives the failing case, its
severity, the fix, the bench or run that covers it and that run's result
now. Results are from the schematic with estimated wire loads, run by
``signoff run signoff/amethyst.toml`` unless the row names another run.
A row whose result is still open is also listed in ``signoff/pending``.
Rows M1 to M6 come from one review of the behavioural model and the
datasheet against the specification, held once both were written. Rows
21 to 26 come from running the signed-off IP as its ADC runs it, and rows
C1 to C6 from one review of the switching scheme that answers them,
read against the specification and the plan before the benches were
changed. Row E1 comes from running a full-range input step at the
start of hold.
Rows 21 onwards give results on the extracted core. A figure for named
devices on the extracted core was read from the stress bench's records
at each corner (gate-source, gate-drain and drain-source).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 14 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result now
   * - 1
     - P2b gated by track restored the kick node within the gap after
       hold fell, so the kick never happened and N1b dumped a kick node
       at VDD into Cb's bottom plate, lifting the main gate to 1.57 V at
       the fast corner with the input at 0 V.
     - serious
     - P2b is gated by hold_b and C2 is driven by kick_drive, which
       falls only after hold_b has released the kick node.
     - stress, input at 0 V at track start, every corner
     - met: P2 within VDD + 19 mV at every corner (extracted core)
   * - 2
     - A fast rise of C2's plate at hold start, with only P2b holding
       the kick node, lifted it to 1.9 to 2.2 V at the fast corner with
       the input at the top of the range.
     - serious
     - kick_drive rises over at least 12 time constants of P2b on the
       kick node and falls fast.
     - stress, inputs at VDD and at the top of the range
     - met: P2b, N1b and N2 within VDD + 86 mV at every corner
       (extracted core)
   * - 3
     - N0 conducting while the plate still floated at track start took
       the plate to -0.8 V.
     - serious
     - early_b falls first, so the plates are grounded before any main
       switch conducts. Beyond the plan, P2 and the keeper are weak so
       that N0 turns on over a few nanoseconds, because the plate switch
       alone cannot carry the DAC's swing back to the input.
     - stress, VDD-to-0 step between samples; plate minimum
     - met: plate minimum -73, -67 and -78 mV at typical, slow and
       fast (extracted core)
   * - 4
     - A DAC reset driven from the clock pulled the DAC up while the
       plates were still grounded.
     - serious
     - The ``sampled`` output drives the bench's DAC reset, and the port
       table tells the DAC to switch only while it is high.
     - sfdr and pedestal use ``sampled``
     - held
   * - 5
     - N4's gate-source at hold start, input at 0 V, reached 1.45 V at
       the fast corner.
     - serious
     - The pump's capacitor ratio sets boost near 1.9 VDD, and Cb is
       about 20 times the gate load.
     - stress, input at 0 V
     - met: N4 within VDD at every corner (extracted core)
   * - 6
     - An input step at the clock's fall moved the floating plate down
       before N0 opened.
     - serious
     - The input may step from the sampling instant on, and N0 opens
       within 0.71 ns of it (row E1). N4 spreads its step over a
       few nanoseconds.
     - droop (step when sampled rises), droop_edge (step at the
       sampling instant), stress (plate minimum)
     - droop 0.025 mV and droop_edge 1.62 mV at fast; plate
       minimum -78 mV at fast (extracted core)
   * - 7
     - For inputs near VDD, N3b's drain-source margin was about 50 mV
       with N3 and N3b equal.
     - minor
     - N3b is 6 um against N3's 0.2 um / 0.35 um.
     - stress, input at VDD, fast corner
     - met: N3b within VDD + 10 mV at typical, 11 mV at fast
       (extracted core)
   * - 8
     - N3b alone lifts the gate to VDD - Vtn, so a start-up count could
       pass with no bootstrap.
     - minor
     - A track phase conducts only when gate less input reaches
       0.8 VDD, input near VDD.
     - startup, every corner
     - 0 late phases at every corner
   * - 9
     - A deck on the normal clock measured droop over half the required
       hold.
     - minor
     - droop stretches the hold to 120 ns and prints boost's minimum.
     - droop, fast corner
     - 0.025 mV; boost held at 2.39 V (extracted core)
   * - 10
     - The tracking budget forced a leaky plate switch.
     - minor
     - The plate switch is sized with its leakage. The kit's minimum
       length leaks least, so it is 5 um at 0.13 um.
     - resistance, droop
     - 240.8 ohm at slow; droop 0.025 mV (extracted core)
   * - 11
     - N0's own channel charge onto the floating DAC node.
     - minor
     - A 97 fF capacitor on the MSB output steadies the floating DAC.
       The pedestal bench prints the plate minimum.
     - pedestal, 30 mismatch samples
     - sigma 0.138 mV; plate minimum printed (extracted core)
   * - 12
     - The power basis gave 2.5 pJ for a 15 uW target.
     - minor
     - 2.5 pJ is the limit and 1.5 pJ the target.
     - power, typical
     - 19.6 uW (extracted core)
   * - 13
     - No time step, tolerance or run count for the CI budget.
     - minor
     - Every deck sets its own tolerances. ``make tolerance`` reruns the
       SFDR deck at ten times tighter reltol and chgtol.
     - ``make tolerance``; CI wall time
     - 104.22 dB, then 104.20 dB tighter (circuit of the first
       commit, not repeated)
   * - 14
     - The resistance budget used Vth of 0.6 V and the drawn length.
     - minor
     - The first bench replaced the budget. N0 was widened after it.
     - resistance, slow corner
     - 240.8 ohm, ratio 1.48 (extracted core)
   * - R1
     - One main-switch output per side ties every DAC bottom plate
       together, so the SAR cannot switch its bits.
     - serious
     - N0 is split into one segment per bit of an 8-bit binary DAC with
       a dummy unit, each with its own output (dac_p7 to dac_p0 and
       dac_pd). The benches drive each bit separately.
     - every bench
     - fixed
   * - R2
     - With the clock held low through the supply ramp, the pump never
       cycles and Cb charges only to VDD - Vtn.
     - serious
     - A weak PMOS from vdd to boot_top, gated by the main gate and in
       the P2 well, charges Cb whenever the gate is low.
     - startup_held, every corner
     - 0 late phases at every corner
   * - R3
     - A DAC that releases bits at vss pushes them below vss when the
       plate switches close.
     - serious
     - The port table requires every bottom plate back at VDD before
       the clock rises. The stress bench runs a conversion that takes
       the MSB to vss and back.
     - stress, conversion with the MSB at vss
     - met: whole circuit within VDD + 77, 85 and 78 mV at typical,
       slow and fast (extracted core)
   * - R4
     - Hold start overstressed N1 and N2. At the fast corner with the
       input at VDD, boost rose with early_b and N4 dragged boot_top
       from 2.6 V to 1.35 V within 0.3 ns while N1 still tied
       boot_bottom to the input. Cb kicked boot_bottom to 0.95 V and the
       weak P2 let the gate lag near 2.5 V, so N1 and N2 reached 1.48 V
       gate-source.
     - serious
     - N4 is long (1.8 um / 0.5 um), which spreads its current least
       over the corners, and a 200 fF capacitor on boot_bottom holds it
       near vss when the boost falls. P2 stays weak (0.33 um /
       0.85 um).
     - stress, input at VDD, every corner
     - met: N1 and N2 within VDD + 74 mV at every corner (extracted
       core)
   * - R5
     - P2 reached -1.31 V gate-source 3.6 ns into track at typical, and
       N3 1.305 V drain-source 2.3 ns into hold, with the N3/N3b
       midpoint lifted above VDD.
     - serious
     - C2 shrinks to 13 fF, so kick follows boot_bottom once N1b
       closes, and 13 fF on the midpoint takes the keeper's charge as
       hold rises. N3c, gated by kick_drive, holds the gate down when a
       DAC bit falls in hold.
     - stress, every corner
     - met: P2 within VDD + 19 mV, N3 within VDD + 23 mV (extracted
       core)
   * - R6
     - The top plate fell to -125 mV at the fast corner after the
       VDD-to-0 step.
     - serious
     - The keeper is long (0.15 um / 2 um), because through N3b it
       lifted the gate to VDD - Vtn early in track and turned N0 on
       hard. The plate switch's lower device now closes first and opens
       last, so it takes the upper device's channel charge off the
       midpoint. The stress bench prints when N0 opens.
     - stress, plate minimum and open_ns, every corner
     - met: whole circuit within VDD + 77, 85 and 78 mV; N0 opens 0.39,
       0.71 and 0.26 ns after the sampling instant at typical, slow and
       fast (extracted core)
   * - R7
     - The clock generator's long-channel delay nodes were kicked past
       the rails (track_delay from -0.63 V to VDD + 0.6 V at fast).
     - serious
     - Every delay is set by a kit capacitor, or an rppd resistor with
       one, and every stack has the first-changing input at the rail.
       A 25 fF capacitor holds ``sampled`` against the kick of the SAR
       logic that reads it, and kick_drive is held low in track.
     - clock_generator block bench and stress, every corner
     - met: whole circuit within VDD + 85 mV; ``sampled`` 9.8 ns after
       the clock fell at slow (extracted core)
   * - R8
     - The device voltages on the supply ramp were not measured, and the
       pump's first cycle after a ramp with the clock held low put 210
       to 520 mV too much on M1 and M2.
     - serious
     - The start-up benches count the stress from time zero, held by
       the startup_stress and startup_held_stress rows. boost_b swings
       0.68 VDD, M1 and M2 are wider, and diode-connected NMOS devices
       precharge both pump tops. boost_b swings 0.87 VDD, so M1 refills
       C1 in the first track after a held ramp, and a timer keeps the
       plates grounded after a track too short to bootstrap.
     - startup and startup_held, every corner
     - met: 69, 74 and 77 mV running, 69, 74 and 77 mV held, at
       typical, slow and fast (extracted core)
   * - R9
     - The droop bench stepped its input 6 ns after the clock fell,
       whatever ``sampled`` did.
     - minor
     - The step comes 11 ns after the clock falls, and the deck prints
       no figure unless ``sampled`` rose before it. The held voltage is
       read from 20 ns to 120 ns into a 130 ns hold.
     - droop, every corner
     - ``sampled`` 6.1, 9.8 and 4.4 ns after the clock fell at
       typical, slow and fast; droop 0.0006, 0.018 and 0.025 mV
       (extracted core)
   * - 15
     - N4 pulled boot_top down while N1 held boot_bottom at the input
       (the first circuit's R4 case).
     - serious
     - As R4: a long N4 and the weak P2, so boot_bottom stays within
       the margin of N1 and N2, N3b within VDD + 100 mV and N4 within
       VDD.
     - stress, input at VDD, every corner
     - met, as R4
   * - 16
     - A strong P2 cannot be turned off in hold with the input at 0 V.
     - serious
     - P2 stays weak, so the hold state has no static path.
     - stress and power, input at 0 V
     - power 19.6 uW at typical (extracted core)
   * - 17
     - Widening the plate switch costs drive power and puts its own
       charge on the plate.
     - serious
     - The plate switch keeps its size, and the slow gate rise at the
       start of track stays.
     - stress plate minimum; power
     - met, as R6
   * - 18
     - A plain precharge of the pump to VDD makes the held-clock ramp
       worse.
     - serious
     - The precharge uses diode-connected NMOS devices to VDD - Vt.
     - startup_held, stress from time zero
     - met, as R8
   * - 19
     - The plate follows the input until N0 opens, so N0 should open
       within about 3 ns of the sampling instant.
     - serious
     - open_ns is printed by the stress bench. A capacitor drops each
       main gate at the sampling edge (row E1).
     - stress, open_ns and plate minimum, every corner
     - met: 0.39, 0.71 and 0.26 ns at typical, slow and
       fast (extracted core)
   * - 20
     - The droop bench stepped its input whatever ``sampled`` did.
     - minor
     - As R9.
     - droop, every corner
     - as R9
   * - 21
     - Monotonic switching lowers the top plates' common mode by about
       VDD/2, so any input common mode above VDD/2 takes a plate below
       vss and the plate switch conducts. At the fast corner in_p at
       VDD - 50 mV with in_n at VDD/2 converted 12 LSB low (plate
       -295 mV), and both inputs at VDD - 50 mV 44 LSB high (plate
       -538 mV).
     - serious
     - The datasheet prescribes one-sided trial switching, which keeps
       the plates near VDD less the higher input and serves the pairs
       that it states (the 1.6 Vppd range and pseudo-differential use
       among them). Other pairs, most with both inputs above VDD/2, are
       still lost.
     - conversion and conversion_high, every corner
     - met for the served pairs (held difference moved by at most
       0.378 mV, code error at most 1 LSB); open for pairs
       above mid-supply, 262.9 mV at fast, listed in
       ``signoff/pending``
   * - 22
     - Within the 1.6 Vppd range at fast the plates sat near 0 V through
       most of a monotonic conversion, and the held difference moved by
       up to 1.5 mV, while the droop row (plates high) read 0.027 mV.
     - serious
     - One-sided trial switching keeps the non-searching plate at VDD
       less the higher input for the whole conversion. The conversion
       bench reads the held difference before and after each conversion.
     - conversion, every corner (row conversion_held)
     - met: at most 0.378 mV at fast, on the pseudo-differential
       pair at VDD - 50 mV
   * - 23
     - With a 10 um PMOS returning the MSB the held bit lines were kicked
       to 1.67 V and N0_6 saw VDD + 326 mV from gate to drain at fast.
       The datasheet gave no driver rule.
     - serious
     - The datasheet states the driver rule: a minimum strength per unit
       and minimum gate ramps for each kind of move. The conversion
       bench drives every bit line at that limit, the weakest holding
       with the fastest ramps, and checks every device.
     - conversion, device check, every corner (row conversion_stress)
     - met: 88.2 / 85.2 / 75.4 mV at tt, slow and fast; bit
       lines at most 71 mV above VDD. The stress bench keeps the
       PMOS resets of the other rows' DAC.
   * - 24
     - Between the sampling instant and ``sampled`` the floating plate
       dipped to -83 mV at fs and -86 mV at fast with three times the
       bench's source resistance, against the plan's -50 mV bound.
     - minor
     - Not met. The stress bench now prints the floating plate's minimum
       (float_plate_min_v). With the input held the dip is the gate fall
       through N0's overlap and the charge that N4 draws through N1; on
       the full-scale tone the plate also follows the input until N0
       opens. A steadying capacitor of 0.31 pF, the largest that fits
       over the main row, brought the held-input holds within -50 mV but
       left the tone at -59 mV at every corner and cost 1.8 dB of SFDR,
       so it was not kept. N0 now opens within 0.71 ns (row 19),
       and the dip stays, so meeting the bound needs the plates lifted
       at the sampling instant.
     - stress at tt, slow, fast, sf and fs (``make crossings`` adds sf
       and fs)
     - open: -69.0, -62.0 and -78.4 mV at tt, slow and fast, -82.3 mV at sf and -79.4 mV at fs; the stress row's -100 mV bound holds
   * - 25
     - No source- or drain-to-bulk junction was checked. P2's drain sat
       0.35 V above its well at hold start at fast, 0.45 V at fs, and the
       start-up PMOS was 0.14 V forward on a ramp.
     - minor
     - scripts/stress.py prints the worst forward junction of every
       device and well (junction_mv) with its five worst items, in every
       bench that runs it.
     - stress, startup, startup_held, conversion, every corner
     - recorded: stress 102.3, 108.7 and 100.5 mV at tt, slow and fast, startup_held 284.2, 430.9 and 106.7 mV (on the ramp), conversion 114.2, 108.1 and 103.1 mV, each the start-up PMOS against its well
   * - 26
     - The datasheet described the DAC as 256 units of 3.9 fF, while the
       benches build each bit as one square cap_cmim, so the MSB is
       127.5 of 256 units.
     - minor
     - The datasheet lists each bit's cap_cmim, its capacitance and its
       parasitic, and says which DAC drivers each bench uses.
     - datasheet
     - documented
   * - C1
     - The first statement of the served pairs (lower input at most
       VDD/2) missed that a kept MSB makes the next trial overshoot by up
       to VDD/4: 0.655 V and 1.32 V at 1.32 V put the plate at -319 mV,
       and the pair VDD/2 and VDD sits on that edge.
     - serious
     - The datasheet states the deepest trial as VDD/2\ :sup:`m` less the
       lower input and gives two sufficient conditions, with both inputs
       at most VDD - 50 mV. conversion_high adds VDD - 50 mV with
       0.35 VDD, which keeps its MSB.
     - conversion_high, every corner
     - confirmed: that pair put the plate at -133 mV at fast; open
       with the other pairs above mid-supply
   * - C2
     - A rejected bit's return and the next trial on one logic edge is a
       knife edge: a trial 40 ps early took the plate to -311 mV at fast,
       and a return 40 ps early lifted held lines to VDD + 255 mV.
     - serious
     - A rejected bit returns over a 1 ns gate ramp and the next trial
       starts 1.2 ns later, a rule of the datasheet.
     - conversion, every corner
     - met: lowest plate -23.0 mV
   * - C3
     - The final return lifts the searching plate by up to 1.28 V and
       kicked the held bit lines to VDD + 487 mV with 50 ps edges.
     - serious
     - The final return ramps the drivers' gates over 2 ns, and the
       lines are taken and let go with a 0.5 ns time constant.
     - conversion, every corner
     - met: as row 23
   * - C4
     - With the pair VDD/2 and VDD one plate sits at 0 V through the
       whole hold, and the plate switch's leakage at 125 C moves the held
       difference by about 0.22 mV per um of its upper device.
     - serious
     - The served pairs keep both inputs at most VDD - 50 mV.
     - conversion at fast, pair VDD - 50 mV and VDD/2
     - met: 0.378 mV
   * - C5
     - The conversion bench stopped short of the failing cases, with no
       skew, no comparator offset and DC inputs only.
     - minor
     - conversion_high holds the pair of C1. The return lead of 1.2 ns
       removes the skew case. The bench's comparator has an offset of
       1/20 LSB, which breaks exact ties; a 10 mV offset was not run. An
       input step at the rise of ``sampled`` is covered by the droop
       bench, not by the conversion bench.
     - conversion and conversion_high
     - partly covered, as stated
   * - C6
     - Calling the pairs above mid-supply out of reach needs three
       recorded attempts.
     - minor
     - The design notes record three attempts for those pairs.
     - design notes
     - recorded
   * - M1
     - At the fast corner the model's SFDR at 4.84 MHz is 12.2 dB above
       the transistors' (109.91 against 97.71 dB), so the datasheet's
       fast curves are optimistic. The transistors' third harmonic there
       has a part that the model leaves out.
     - serious
     - The datasheet prints the model beside the transistors at every
       corner and tells you to read the fast curves as optimistic by
       that much. The mechanism is not found (see the model's page).
       The specification compares the two at typical only.
     - model bench at slow and fast, outside CI
     - 2.11 dB at typical, where the row is met; 3.09 dB at slow and
       8.46 dB at fast, where the specification sets no row (extracted
       core)
   * - M2
     - The model samples at the clock's falling edge, where the circuit
       samples 0.25 to 0.49 ns later, and it has no start-up rule, so a
       track phase shorter than about 32 ns still samples in the model.
     - minor
     - None in the model. A fixed aperture delay moves no spur of a
       coherent record. The datasheet gives the delay and the start-up
       rule, and the model's page lists both as left out.
     - model testbench, sampled delay check
     - documented
   * - M3
     - The model's pedestal is the nominal one (below 1 nV), so a
       system simulation with the model sees none of the untrimmed
       pedestal of a real part (sigma 0.138 mV at typical).
     - minor
     - None in the model. The datasheet gives the mismatch spread, and
       the model's page lists the pedestal's mismatch as left out.
     - pedestal row over 30 mismatch samples
     - documented
   * - M4
     - The settling time constant in the datasheet is computed from the
       fitted parameters, not read from a transistor step.
     - minor
     - The table labels it as a model fit. The model's testbench checks
       that a step settles with exactly that time constant, and the
       model agrees with the transistors' SFDR within 2.2 dB at typical.
     - model testbench step check; model_agreement row
     - documented
   * - M5
     - ngspice's operating point cannot hold the bootstrap capacitors'
       charge, so a plain ``.noise`` of the track phase runs with the
       main switch nearly off.
     - serious
     - The noise bench holds each bootstrap capacitor at the voltage
       that its own transient leaves late in track and prints no figure
       unless the main gate drive then agrees with the transient's
       within 10 mV.
     - ``make noise``, every corner
     - gate drive within 0.024 mV of the transient; 93.5, 78.8 and
       113.2 uV rms at typical, slow and fast (extracted core)
   * - M6
     - At ss, 1.08 V and 125 C the track resistance reached 344.9 ohm,
       above the 300 ohm that the specification sets at -40 C, and a
       datasheet giving only the three corners would hide it.
     - minor
     - Every main-switch segment is 1.2 times as wide, and the
       datasheet gives the crossings under its ranges.
     - ``make crossings``, slow_hot
     - met: 253.2 ohm at slow_hot, 240.8 ohm at slow (extracted core)
   * - E1
     - A full-range step at the sampling instant reached the floating
       plates before N0 opened.
     - serious
     - A capacitor drops each main gate with the plate gates.
     - droop_edge, every corner
     - met: 1.62 mV at fast (extracted core)
   * - E2
     - Steps in track, a 100 ns supply ramp, a rail-to-rail tone at fast
       and two crossing cases fail where the datasheet set no rule or
       claimed a pass.
     - minor
     - The datasheet names each.
     - copies of the benches, outside CI
     - stated, not mended

Design review
=============

The plan was reviewed before any circuit design by reviewers who had
only the requirements and the plan, and a second reading of the plan
added three cases (R1 to R3). Each row gives the failing case, its
severity, the fix, the bench or run that covers it and that run's result
now. Results are from the schematic with estimated wire loads, run by
``signoff run signoff/amethyst.toml`` unless the row names another run.
A row whose result is still open is also listed in ``signoff/pending``.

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
     - open: P2 gate-source reaches VDD + 110 mV at track start at typical
   * - 2
     - A fast rise of C2's plate at hold start, with only P2b holding
       the kick node, lifted it to 1.9 to 2.2 V at the fast corner with
       the input at the top of the range.
     - serious
     - kick_drive rises over at least 12 time constants of P2b on the
       kick node and falls fast.
     - stress, inputs at VDD and at the top of the range
     - open: core 158 mV over at fast
   * - 3
     - N0 conducting while the plate still floated at track start took
       the plate to -0.8 V.
     - serious
     - early_b falls first, so the plates are grounded before any main
       switch conducts. Beyond the plan, P2 and the keeper are weak so
       that N0 turns on over a few nanoseconds, because the plate switch
       alone cannot carry the DAC's swing back to the input.
     - stress, VDD-to-0 step between samples; plate minimum
     - open: core 158 mV over at fast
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
     - open: core 158 mV over at fast
   * - 6
     - An input step at the clock's fall moved the floating plate down
       before N0 opened.
     - serious
     - The input may change only once ``sampled`` is high. N4 spreads
       its step over a few nanoseconds.
     - droop (step when sampled rises), stress (plate minimum)
     - droop 0.029 mV at fast; stress open
   * - 7
     - For inputs near VDD, N3b's drain-source margin was about 50 mV
       with N3 and N3b equal.
     - minor
     - N3b is 1 um against N3's 0.15 um / 0.5 um.
     - stress, input at VDD, fast corner
     - open: core 158 mV over at fast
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
     - 0.029 mV; boost held at 2.56 V
   * - 10
     - The tracking budget forced a leaky plate switch.
     - minor
     - The plate switch is sized with its leakage. The kit's minimum
       length leaks least, so it is 5 um at 0.13 um.
     - resistance, droop
     - 255.7 ohm at slow; droop 0.029 mV
   * - 11
     - N0's own channel charge onto the floating DAC node.
     - minor
     - N3 discharges the gate slowly, and a 60 fF capacitor on the MSB
       output steadies the floating DAC. The pedestal bench prints the
       plate minimum.
     - pedestal, 30 mismatch samples
     - sigma 0.156 mV; plate minimum printed
   * - 12
     - The power basis gave 2.5 pJ for a 15 uW target.
     - minor
     - 2.5 pJ is the limit and 1.5 pJ the target.
     - power, typical
     - 6.59 uW
   * - 13
     - No time step, tolerance or run count for the CI budget.
     - minor
     - Every deck sets its own tolerances. ``make tolerance`` reruns the
       SFDR deck at ten times tighter reltol and chgtol.
     - ``make tolerance``; CI wall time
     - 104.22 dB, then 104.20 dB tighter
   * - 14
     - The resistance budget used Vth of 0.6 V and the drawn length.
     - minor
     - The first bench replaced the budget. N0 was widened after it.
     - resistance, slow corner
     - 255.7 ohm, ratio 1.40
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
     - open: core 158 mV over at fast

// Amethyst sampler model testbench
`timescale 1ns / 1fs

module amethyst_sampler_tb;

  `include "amethyst_parameters.svh"

  localparam real PERIOD_NS = 100.0;
  localparam real STEP_NS = 0.01;
  localparam real FINE_STEP_NS = 0.001;
  localparam real READ_NS = 45.0;
  localparam real PI = 3.14159265358979323846;
  localparam real DC_TOLERANCE_V = 1.0e-6;
  localparam real STEP_TOLERANCE = 0.02;
  localparam real AMPLITUDE_TOLERANCE = 1.0e-3;
  localparam real PHASE_TOLERANCE_DEG = 0.5;
  localparam int TONE_SAMPLES = 64;
  localparam int TONE_BIN = 3;

  logic clock, fine_clock;
  real in_p, in_n, dac_p, dac_n, fine_p, fine_n;
  logic sampled, fine_sampled;
  int passed, failed;
  logic tone_on;
  real tone_vppd;

  amethyst_sampler #(.STEP_NS(STEP_NS), .HOLD_STEP_NS(STEP_NS)) dut (
    .clock(clock), .in_p(in_p), .in_n(in_n), .dac_p(dac_p), .dac_n(dac_n), .sampled(sampled)
  );

  // Second model on a fine step, tracking only for the step check
  // Its outputs are refreshed every picosecond, so a read between events is
  // not stale against the time constant.
  amethyst_sampler #(.STEP_NS(FINE_STEP_NS)) fine (
    .clock(fine_clock), .in_p(in_p), .in_n(in_n), .dac_p(fine_p), .dac_n(fine_n), .sampled(fine_sampled)
  );

  // Dominant time constant at mid-supply, both sides averaged
  function automatic real time_constant_ns();
    real switch_ohm;
    switch_ohm = (RESISTANCE_P0 + RESISTANCE_N0) / 2.0;
    return ((SOURCE_OHM + switch_ohm) * (DAC_F + BOTTOM_F) + PLATE_OHM * DAC_F) * 1.0e9;
  endfunction

  function automatic logic is_unknown();
    return $isunknown(sampled) || dac_p != dac_p || dac_n != dac_n;
  endfunction

  task automatic check(input string name, input logic ok, input string detail);
    if (is_unknown()) begin
      $display("FAIL %s: unknown output (sampled %b, dac_p %g, dac_n %g)", name, sampled, dac_p, dac_n);
      failed++;
    end else if (ok) begin
      $display("pass %s: %s", name, detail);
      passed++;
    end else begin
      $display("FAIL %s: %s", name, detail);
      failed++;
    end
  endtask

  task automatic set_inputs(input real differential);
    in_p = SUPPLY_V / 2.0 + differential / 2.0;
    in_n = SUPPLY_V / 2.0 - differential / 2.0;
  endtask

  // Clock high for track, falling at 50 ns plus whole periods
  initial begin
    fine_clock = 1'b0;
    clock = 1'b1;
    forever begin
      #(PERIOD_NS / 2) clock = 1'b0;
      #(PERIOD_NS / 2) clock = 1'b1;
    end
  end

  // Tone source, on only for its own check
  initial begin
    tone_on = 1'b0;
    tone_vppd = 0.0;
    forever begin
      #(STEP_NS);
      if (tone_on)
        set_inputs(tone_vppd / 2.0 * $sin(2.0 * PI * TONE_BIN / (PERIOD_NS * TONE_SAMPLES) * ($realtime + STEP_NS / 2.0)));
    end
  end

  initial begin
    real expected, error, held, start_ns, step_v, tau_ns, remaining, predicted;
    real rise_ns, real_part, imaginary_part, amplitude, phase_deg, expected_phase_deg, angle;
    real tone_tau_ns, tone_start_ns, gain, droop_share;
    string detail;

    passed = 0;
    failed = 0;
    $display("model testbench: supply %.3f V, pedestal %.4f mV, droop %.4f ppm/ns, sampled after %.3f ns",
             SUPPLY_V, 1.0e3 * PEDESTAL_V, 1.0e6 * DROOP_PER_NS, SAMPLED_DELAY_NS);

    // Hold a DC input
    set_inputs(0.4);
    #(2 * PERIOD_NS + PERIOD_NS / 2 + READ_NS);
    droop_share = 1.0 - DROOP_PER_NS * READ_NS;
    expected = (0.4 + PEDESTAL_V) * droop_share;
    held = dac_p - dac_n;
    error = held - expected;
    $sformat(detail, "input 0.400000 V, held %.9f V, expected %.9f V with the pedestal and droop, error %.3g V",
             held, expected, error);
    check("dc_held", error < DC_TOLERANCE_V && error > -DC_TOLERANCE_V, detail);
    check("dc_sampled", sampled === 1'b1, $sformatf("sampled %b 45 ns into hold", sampled));

    // Time sampled against the sampling instant
    @(negedge clock) start_ns = $realtime;
    @(posedge sampled) rise_ns = $realtime - start_ns;
    $sformat(detail, "sampled rose %.4f ns after the sampling instant, expected %.4f ns", rise_ns, SAMPLED_DELAY_NS);
    check("sampled_delay", rise_ns > SAMPLED_DELAY_NS - 0.01 && rise_ns < SAMPLED_DELAY_NS + 0.01, detail);
    @(posedge clock) #1;
    check("sampled_falls", sampled === 1'b0, $sformatf("sampled %b in track", sampled));

    // Settle a small step at mid-supply in track
    step_v = 0.01;
    set_inputs(0.0);
    fine_clock = 1'b1;
    #(30.0);
    start_ns = $realtime;
    set_inputs(step_v);
    tau_ns = time_constant_ns();
    for (int multiple = 1; multiple <= 2; multiple++) begin
      #(start_ns + multiple * tau_ns - $realtime);
      if (fine_p != fine_p || fine_n != fine_n) check("step_known", 1'b0, "fine model output unknown");
      remaining = (step_v - (fine_p - fine_n)) / step_v;
      predicted = $exp(-1.0 * multiple);
      $sformat(detail, "%.4f of the step left after %0d x %.4f ns, %.4f expected", remaining, multiple, tau_ns, predicted);
      check($sformatf("step_%0d_tau", multiple),
            remaining > predicted * (1.0 - STEP_TOLERANCE * multiple) && remaining < predicted * (1.0 + STEP_TOLERANCE * multiple),
            detail);
    end
    fine_clock = 1'b0;

    // Sample a tone of known amplitude
    @(posedge clock) tone_start_ns = $realtime;
    tone_vppd = 1.0;
    tone_on = 1'b1;
    #(2 * PERIOD_NS + PERIOD_NS / 2 - 1.0e-3);
    real_part = 0.0;
    imaginary_part = 0.0;
    for (int index = 0; index < TONE_SAMPLES; index++) begin
      #(1.0e-3 + READ_NS);
      if (is_unknown()) check("tone_known", 1'b0, $sformatf("sample %0d", index));
      angle = 2.0 * PI * TONE_BIN * index / TONE_SAMPLES;
      real_part += (dac_p - dac_n) * $cos(angle);
      imaginary_part -= (dac_p - dac_n) * $sin(angle);
      #(PERIOD_NS - READ_NS - 1.0e-3);
    end
    tone_on = 1'b0;
    amplitude = 2.0 * $sqrt(real_part * real_part + imaginary_part * imaginary_part) / TONE_SAMPLES;
    phase_deg = $atan2(imaginary_part, real_part) * 180.0 / PI;

    // First sample at the clock fall of the third period, lagging by the track filter
    tone_tau_ns = time_constant_ns();
    angle = 2.0 * PI * TONE_BIN / (PERIOD_NS * TONE_SAMPLES) * tone_tau_ns;
    gain = (1.0 - DROOP_PER_NS * READ_NS) / $sqrt(1.0 + angle * angle);
    expected_phase_deg = (2.0 * PI * TONE_BIN / (PERIOD_NS * TONE_SAMPLES) * (tone_start_ns + 5 * PERIOD_NS / 2.0) - $atan(angle) - PI / 2.0)
                         * 180.0 / PI;
    expected_phase_deg = expected_phase_deg - 360.0 * $floor((expected_phase_deg + 180.0) / 360.0);
    $sformat(detail, "amplitude %.6f V, expected %.6f V", amplitude, tone_vppd / 2.0 * gain);
    check("tone_amplitude", amplitude > tone_vppd / 2.0 * gain * (1.0 - AMPLITUDE_TOLERANCE)
                            && amplitude < tone_vppd / 2.0 * gain * (1.0 + AMPLITUDE_TOLERANCE), detail);
    error = phase_deg - expected_phase_deg;
    error = error - 360.0 * $floor((error + 180.0) / 360.0);
    $sformat(detail, "phase %.4f deg, expected %.4f deg", phase_deg, expected_phase_deg);
    check("tone_phase", error < PHASE_TOLERANCE_DEG && error > -PHASE_TOLERANCE_DEG, detail);

    // Lose the clock
    @(posedge clock) #10;
    clock = 1'bx;
    #1;
    if (is_unknown()) begin
      $display("pass clock_unknown: outputs unknown while the clock is");
      passed++;
    end else begin
      $display("FAIL clock_unknown: outputs known with the clock at x");
      failed++;
    end

    $display("model testbench: %0d passed, %0d failed", passed, failed);
    if (failed) $fatal(1, "model testbench failed");
    $finish;
  end

endmodule

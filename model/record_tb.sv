// Coherent sample record of the model
`timescale 1ns / 1fs

module record_tb;

  `include "amethyst_parameters.svh"

  localparam real PERIOD_NS = 100.0;
  parameter real STEP_NS = 0.01;
  localparam real READ_NS = 45.0;
  localparam real PI = 3.14159265358979323846;

  int samples = 64;
  int tone_bin = 31;
  int settling = 2;
  real swing_vppd = 1.6;
  string record = "sfdr_samples.txt";

  logic clock;
  real in_p, in_n, dac_p, dac_n;
  logic sampled;
  real frequency_hz, amplitude;
  int file, bad;

  amethyst_sampler #(.STEP_NS(STEP_NS)) dut (
    .clock(clock), .in_p(in_p), .in_n(in_n), .dac_p(dac_p), .dac_n(dac_n), .sampled(sampled)
  );

  // Clock high for track, falling at 50 ns plus whole periods
  initial begin
    clock = 1'b1;
    forever begin
      #(PERIOD_NS / 2) clock = 1'b0;
      #(PERIOD_NS / 2) clock = 1'b1;
    end
  end

  // Differential tone around mid-supply
  // Each value is the tone at the middle of its step, so the held steps add
  // no delay. The model ignores its inputs in hold, so the tone is updated
  // only while the clock is high.
  initial begin
    void'($value$plusargs("samples=%d", samples));
    void'($value$plusargs("bin=%d", tone_bin));
    void'($value$plusargs("vppd=%f", swing_vppd));
    void'($value$plusargs("record=%s", record));
    frequency_hz = tone_bin * 1.0e9 / PERIOD_NS / samples;
    amplitude = swing_vppd / 4.0;
    $display("record_tb: %0d samples, tone on bin %0d (%.6f MHz), %.4f Vppd, supply %.3f V",
             samples, tone_bin, frequency_hz / 1.0e6, swing_vppd, SUPPLY_V);
    forever begin
      in_p = SUPPLY_V / 2.0 + amplitude * $sin(2.0 * PI * frequency_hz * ($realtime + STEP_NS / 2.0) * 1.0e-9);
      in_n = SUPPLY_V - in_p;
      #(STEP_NS);
      if (clock !== 1'b1) @(posedge clock);
    end
  end

  // Read each sample late in its hold
  initial begin
    bad = 0;
    file = $fopen(record, "w");
    if (file == 0) $fatal(1, "record_tb: cannot open %s", record);
    $fdisplay(file, "index value");
    #(settling * PERIOD_NS + PERIOD_NS / 2.0 + READ_NS);
    for (int index = 0; index < samples; index++) begin
      if (sampled !== 1'b1 || dac_p != dac_p || dac_n != dac_n) begin
        $display("record_tb: error: sample %0d unknown (sampled %b, dac_p %g, dac_n %g)", index, sampled, dac_p, dac_n);
        bad++;
      end
      $fdisplay(file, "%0d %.15e", index, dac_p - dac_n);
      if (index % 512 == 511) $display("record_tb: %0d samples", index + 1);
      #(PERIOD_NS);
    end
    $fclose(file);
    if (bad) $fatal(1, "record_tb: %0d unknown samples", bad);
    $display("record_tb: record written to %s", record);
    $finish;
  end

endmodule

// Amethyst sampler behavioural model
`timescale 1ns / 1fs

module amethyst_sampler #(
  parameter real STEP_NS = 0.01,
  parameter real HOLD_STEP_NS = 1.0
) (
  input  logic clock,
  input  real  in_p,
  input  real  in_n,
  output real  dac_p,
  output real  dac_n,
  output logic sampled
);

  `include "amethyst_parameters.svh"

  localparam real NS = 1.0e-9;

  // Track state of each side (DAC bit lines and top plate)
  real bottom_p, top_p, bottom_n, top_n;

  // Input as last seen, held until the next event
  real source_p, source_n;

  // Hold state
  real held_p, held_n, hold_start_ns;
  real last_ns;
  logic tracking;
  logic unknown;

  // Main switch resistance of each side
  // The fit holds over the resistance table's range only, so the voltage is
  // clamped there to avoid extrapolating the polynomial.
  function automatic real table_voltage(input real volts);
    if (volts < RESISTANCE_LOW_V) return RESISTANCE_LOW_V - RESISTANCE_MIDDLE_V;
    if (volts > RESISTANCE_HIGH_V) return RESISTANCE_HIGH_V - RESISTANCE_MIDDLE_V;
    return volts - RESISTANCE_MIDDLE_V;
  endfunction

  function automatic real switch_p_ohm(input real volts);
    real x;
    x = table_voltage(volts);
    return RESISTANCE_P0 + x * (RESISTANCE_P1 + x * (RESISTANCE_P2 + x * (RESISTANCE_P3 + x * RESISTANCE_P4)));
  endfunction

  function automatic real switch_n_ohm(input real volts);
    real x;
    x = table_voltage(volts);
    return RESISTANCE_N0 + x * (RESISTANCE_N1 + x * (RESISTANCE_N2 + x * (RESISTANCE_N3 + x * RESISTANCE_N4)));
  endfunction

  // Settle one side for a time with its input held
  // The source, main switch and bit-line load form node b, the DAC couples
  // it to the top plate t, and the plate switch grounds t:
  //   (Cb + Cd) db/dt - Cd dt/dt = (u - b) / (Rs + R(b))
  //   (Ct + Cd) dt/dt - Cd db/dt = -t / Rplate
  // R is taken at the start of the step and the linear pair is solved exactly,
  // so the fast pole of the plate switch stays stable at any step.
  task automatic settle(inout real bottom, inout real top, input real source, input real seconds,
                        input real switch_ohm);
    real capacitance_det, source_siemens, plate_siemens;
    real a11, a12, a21, a22, trace, determinant, root, pole_fast, pole_slow;
    real decay_fast, decay_slow, identity_part, matrix_part, offset_bottom, offset_top;

    capacitance_det = BOTTOM_F * TOP_F + DAC_F * (BOTTOM_F + TOP_F);
    source_siemens = 1.0 / (SOURCE_OHM + switch_ohm);
    plate_siemens = 1.0 / PLATE_OHM;
    a11 = -(TOP_F + DAC_F) * source_siemens / capacitance_det;
    a12 = -DAC_F * plate_siemens / capacitance_det;
    a21 = -DAC_F * source_siemens / capacitance_det;
    a22 = -(BOTTOM_F + DAC_F) * plate_siemens / capacitance_det;

    // Poles of the pair
    trace = a11 + a22;
    determinant = a11 * a22 - a12 * a21;
    root = $sqrt(trace * trace / 4.0 - determinant);
    pole_slow = trace / 2.0 + root;
    pole_fast = trace / 2.0 - root;

    // Matrix exponential by the Cayley-Hamilton form
    decay_slow = $exp(pole_slow * seconds);
    decay_fast = $exp(pole_fast * seconds);
    identity_part = (pole_slow * decay_fast - pole_fast * decay_slow) / (pole_slow - pole_fast);
    matrix_part = (decay_slow - decay_fast) / (pole_slow - pole_fast);

    // Relax towards b = u, t = 0
    offset_bottom = bottom - source;
    offset_top = top;
    bottom = source + identity_part * offset_bottom + matrix_part * (a11 * offset_bottom + a12 * offset_top);
    top = identity_part * offset_top + matrix_part * (a21 * offset_bottom + a22 * offset_top);
  endtask

  // Bring both sides up to the present time
  task automatic advance(input real now_ns);
    real span_ns, piece_ns;
    int pieces;

    span_ns = now_ns - last_ns;
    if (tracking === 1'b1 && span_ns > 0.0) begin
      pieces = $rtoi($ceil(span_ns / STEP_NS - 1.0e-9));
      if (pieces < 1) pieces = 1;
      piece_ns = span_ns / pieces;
      repeat (pieces) begin
        settle(bottom_p, top_p, source_p, piece_ns * NS, switch_p_ohm(bottom_p));
        settle(bottom_n, top_n, source_n, piece_ns * NS, switch_n_ohm(bottom_n));
      end
    end
    last_ns = now_ns;
    show(now_ns);
  endtask

  // Drive the outputs
  task automatic show(input real now_ns);
    real middle, droop_share;

    if (unknown) begin
      dac_p = 0.0 / 0.0;
      dac_n = 0.0 / 0.0;
    end else if (tracking) begin
      dac_p = bottom_p - top_p;
      dac_n = bottom_n - top_n;
    end else begin
      middle = (held_p + held_n) / 2.0;
      droop_share = 1.0 - DROOP_PER_NS * (now_ns - hold_start_ns);
      dac_p = middle + (held_p - middle) * droop_share;
      dac_n = middle + (held_n - middle) * droop_share;
    end
  endtask

  // Check the parameters
  initial begin
    if (!(SOURCE_OHM > 0.0 && PLATE_OHM > 0.0 && DAC_F > 0.0 && BOTTOM_F > 0.0 && TOP_F > 0.0))
      $fatal(1, "amethyst_sampler: source, plate or DAC parameter not positive");
    if (!(switch_p_ohm(RESISTANCE_LOW_V) > 0.0 && switch_p_ohm(RESISTANCE_HIGH_V) > 0.0 &&
          switch_n_ohm(RESISTANCE_LOW_V) > 0.0 && switch_n_ohm(RESISTANCE_HIGH_V) > 0.0))
      $fatal(1, "amethyst_sampler: main switch resistance not positive over the table");
    if (PEDESTAL_V != PEDESTAL_V || DROOP_PER_NS != DROOP_PER_NS || !(SAMPLED_DELAY_NS > 0.0))
      $fatal(1, "amethyst_sampler: pedestal, droop or sampled delay unusable");
  end

  // Start from rest
  initial begin
    bottom_p = 0.0;
    top_p = 0.0;
    bottom_n = 0.0;
    top_n = 0.0;
    held_p = 0.0;
    held_n = 0.0;
    hold_start_ns = 0.0;
    source_p = 0.0;
    source_n = 0.0;
    last_ns = 0.0;
    tracking = 1'b0;
    unknown = 1'b1;
    sampled = 1'bx;
    dac_p = 0.0 / 0.0;
    dac_n = 0.0 / 0.0;
  end

  // Follow the inputs
  always @(in_p, in_n) begin
    advance($realtime);
    source_p = in_p;
    source_n = in_n;
  end

  // Refresh the outputs between events
  // Only the droop moves in hold, so a coarser refresh serves there.
  always begin
    if (tracking === 1'b1) #(STEP_NS);
    else #(HOLD_STEP_NS);
    advance($realtime);
  end

  // Start track
  // The DAC bit lines come back from VDD and the plate switch has grounded
  // the top plate before the main switch conducts.
  always @(posedge clock) begin
    advance($realtime);
    if (clock === 1'b1) begin
      unknown = 1'b0;
      tracking = 1'b1;
      bottom_p = SUPPLY_V;
      bottom_n = SUPPLY_V;
      top_p = 0.0;
      top_n = 0.0;
      sampled = 1'b0;
      show($realtime);
    end
  end

  // Sample as the plate switch opens
  // The DAC charge is held from here on, whatever the bit lines do later.
  always @(negedge clock) begin
    advance($realtime);
    if (clock === 1'b0 && !unknown) begin
      tracking = 1'b0;
      held_p = bottom_p - top_p + PEDESTAL_V / 2.0;
      held_n = bottom_n - top_n - PEDESTAL_V / 2.0;
      hold_start_ns = $realtime;
      show($realtime);
    end
  end

  // Raise sampled once both main switches are off
  // A hold that ends before the delay, or a later one that has started, raises
  // nothing.
  always @(negedge clock) begin : announce
    real fall_ns;
    fall_ns = $realtime;
    #(SAMPLED_DELAY_NS);
    if (tracking === 1'b0 && !unknown && hold_start_ns == fall_ns) sampled = 1'b1;
  end

  // Lose the state on an unknown clock
  always @(clock) begin
    if ($isunknown(clock)) begin
      unknown = 1'b1;
      tracking = 1'bx;
      sampled = 1'bx;
      show($realtime);
    end
  end

endmodule

// ============================================================================
// tb_model.sv   cyclic_ctrl on the ideal analog model, ramp and sine
// ============================================================================

`timescale 1ns/1ps

module tb_model;

  import input_wave::*;

  localparam real PERIOD_NS     = 100.0;
  localparam real CONVERSION_NS = 1000.0;
  localparam real VREF_V        = 0.5;
  localparam real LSB_V         = 1.0 / 256.0;

  // The release at 237 ns is seen at the falling edge at 300 ns, and the rising
  // edges at 350, 450 and 550 ns start cycles 8, 9 and 0 of the first
  // conversion, which is valid. Its sampling edge is therefore at 650 ns.
  localparam real RELEASE_NS      = 237.0;
  localparam real FIRST_SAMPLE_NS = 650.0;

  // Ramp of three samples a code, a sixth of an LSB or more from every code
  // edge, overdriving both ends by 8 LSB.
  localparam int  RAMP_POINTS = 3 * (256 + 16) + 1;
  localparam real RAMP_START  = (-8.0 - 128.25 + 1.0 / 6.0) * LSB_V;
  localparam real RAMP_STOP   = RAMP_START + (RAMP_POINTS - 1) * LSB_V / 3.0;

  // coherent sine near 480 kHz
  localparam int  SINE_POINTS    = 1024;
  localparam int  SINE_CYCLES    = 491;
  localparam real SINE_AMPLITUDE = 0.49;

  localparam int  TOTAL = RAMP_POINTS + SINE_POINTS;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       dec_hi;
  logic       dec_lo;
  logic [6:0] levels;
  logic [7:0] dout;
  logic       valid;
  real        sample_v;
  int         samples;
  real        no_table [1];

  cyclic_ctrl dut (.clk, .rst_n, .dec_hi, .dec_lo, .levels, .dout, .valid);

  adc_model #(.TABLE_SIZE(1)) analog (
    .clk, .levels, .dec_hi, .dec_lo, .sample_v, .samples,
    .gain_a(2.0), .gain_b(2.0), .dac_weight_a(1.0), .dac_weight_b(1.0), .constant_a_v(0.0), .constant_b_v(0.0),
    .input_offset_v(0.0), .vref_v(VREF_V), .th_hi_v(VREF_V / 4.0), .th_lo_v(-VREF_V / 4.0),
    .comparator_noise_v(0.0), .sampled_noise_v(0.0), .residue_noise_v(0.0), .seed(1),
    .tau_vin_v(no_table), .tau_ns(no_table), .tau_points(0)
  );

  always #(PERIOD_NS / 2.0) clk = ~clk;

  int failures = 0;
  int reported = 0;

  task automatic fail(input string what);
    failures++;
    if (reported < 20) begin
      reported++;
      $display("FAIL at %.1f ns: %s", $realtime, what);
    end
  endtask

  // ---------------------------------------------------------------------------
  // Reference transfer
  // ---------------------------------------------------------------------------

  function automatic int ideal_code(input real vin);
    int code;
    code = $rtoi($floor(128.0 * vin / VREF_V + 128.25));
    if (code < 0)
      code = 0;
    if (code > 255)
      code = 255;
    return code;
  endfunction

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------

  // The sine takes over 20 ns after the ramp's last sampling edge, well ahead
  // of the next tracking stretch.
  initial begin
    time_base(FIRST_SAMPLE_NS, CONVERSION_NS);
    use_ramp(RAMP_START, RAMP_STOP, RAMP_POINTS);
    #(RELEASE_NS) rst_n = 1'b1;
    wait (samples == RAMP_POINTS);
    #20;
    time_base(FIRST_SAMPLE_NS + RAMP_POINTS * CONVERSION_NS, CONVERSION_NS);
    use_sine(SINE_AMPLITUDE, 0.0, SINE_CYCLES, SINE_POINTS);
  end

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------

  int  conversions = 0;
  int  hits [256];
  real pending_v[$];

  always @(samples) begin
    if ($realtime - (FIRST_SAMPLE_NS + (samples - 1) * CONVERSION_NS) > 0.001 ||
        $realtime - (FIRST_SAMPLE_NS + (samples - 1) * CONVERSION_NS) < -0.001)
      fail($sformatf("sampling edge %0d off the time base", samples));
    pending_v.push_back(sample_v);
  end

  // DOUT is read at the rising edge inside the VALID pulse, where exactly one
  // sample waits.
  always @(posedge clk)
    if (valid === 1'b1) begin
      int  want;
      real v;

      if (pending_v.size() != 1)
        fail($sformatf("VALID with %0d samples waiting", pending_v.size()));
      if (pending_v.size() > 0) begin
        while (pending_v.size() > 1)
          void'(pending_v.pop_front());
        v    = pending_v.pop_front();
        want = ideal_code(v);
        if (dout !== 8'(want))
          fail($sformatf("conversion %0d: VIN %.6f V, dout %0d, expected %0d", conversions, v, dout, want));
        if (conversions < RAMP_POINTS && !$isunknown(dout))
          hits[dout]++;
      end
      conversions++;
    end

  initial begin
    wait (conversions == TOTAL);

    // every code twice or more on the ramp
    for (int code = 0; code < 256; code++)
      if (hits[code] < 2)
        fail($sformatf("code %0d came %0d times on the ramp", code, hits[code]));

    $display("model_conversions = %0d", conversions);
    $display("model_failures = %0d", failures);
    $finish(0);
  end

  // Conversions that never come count as failures.
  initial begin
    #(FIRST_SAMPLE_NS + (TOTAL + 1) * CONVERSION_NS);
    fail($sformatf("%0d of %0d conversions came", conversions, TOTAL));
    $display("model_conversions = %0d", conversions);
    $display("model_failures = %0d", failures + TOTAL - conversions);
    $finish(0);
  end

endmodule

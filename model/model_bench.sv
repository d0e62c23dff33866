// ============================================================================
// model_bench.sv   cyclic_ctrl on the analog model, driven by plusargs
// ============================================================================

`timescale 1ns/1ps

module model_bench;

  import input_wave::*;

  localparam int  TABLE_SIZE    = 64;
  localparam real PERIOD_NS     = 100.0;
  localparam real CONVERSION_NS = 1000.0;

  // The release at 237 ns is seen at the falling edge at 300 ns, and the rising
  // edges at 350, 450 and 550 ns start cycles 8, 9 and 0 of the first
  // conversion, which is valid. Its sampling edge is therefore at 650 ns.
  localparam real RELEASE_NS      = 237.0;
  localparam real FIRST_SAMPLE_NS = 650.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       dec_hi;
  logic       dec_lo;
  logic [6:0] levels;
  logic [7:0] dout;
  logic       valid;
  real        sample_v;
  int         samples;

  // ideal unless a plusarg says otherwise
  real gain_a             = 2.0;
  real gain_b             = 2.0;
  real dac_weight_a       = 1.0;
  real dac_weight_b       = 1.0;
  real constant_a_v       = 0.0;
  real constant_b_v       = 0.0;
  real input_offset_v     = 0.0;
  real vref_v             = 0.5;
  real th_hi_v            = 0.125;
  real th_lo_v            = -0.125;
  real comparator_noise_v = 0.0;
  real sampled_noise_v    = 0.0;
  real residue_noise_v    = 0.0;
  int  seed               = 1;
  real tau_vin_v [TABLE_SIZE];
  real tau_ns [TABLE_SIZE];
  int  tau_points         = 0;

  cyclic_ctrl logic_core (.clk, .rst_n, .dec_hi, .dec_lo, .levels, .dout, .valid);

  adc_model #(.TABLE_SIZE(TABLE_SIZE)) analog (
    .clk, .levels, .dec_hi, .dec_lo, .sample_v, .samples,
    .gain_a, .gain_b, .dac_weight_a, .dac_weight_b, .constant_a_v, .constant_b_v, .input_offset_v, .vref_v,
    .th_hi_v, .th_lo_v, .comparator_noise_v, .sampled_noise_v, .residue_noise_v, .seed,
    .tau_vin_v, .tau_ns, .tau_points
  );

  always #(PERIOD_NS / 2.0) clk = ~clk;

  // ---------------------------------------------------------------------------
  // Plusargs and files
  // ---------------------------------------------------------------------------

  function automatic real real_arg(input string name, input real fallback);
    real value;
    if ($value$plusargs({name, "=%f"}, value))
      return value;
    return fallback;
  endfunction

  function automatic real required_real(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value))
      $fatal(1, "plusarg +%s is missing", name);
    return value;
  endfunction

  function automatic int int_arg(input string name);
    int value;
    if (!$value$plusargs({name, "=%d"}, value))
      $fatal(1, "plusarg +%s is missing", name);
    return value;
  endfunction

  function automatic string string_arg(input string name);
    string value;
    if (!$value$plusargs({name, "=%s"}, value))
      $fatal(1, "plusarg +%s is missing", name);
    return value;
  endfunction

  task automatic read_parameters();
    gain_a             = real_arg("gain_a", gain_a);
    gain_b             = real_arg("gain_b", gain_b);
    dac_weight_a       = real_arg("dac_weight_a", dac_weight_a);
    dac_weight_b       = real_arg("dac_weight_b", dac_weight_b);
    constant_a_v       = real_arg("constant_a_v", constant_a_v);
    constant_b_v       = real_arg("constant_b_v", constant_b_v);
    input_offset_v     = real_arg("input_offset_v", input_offset_v);
    vref_v             = real_arg("vref_v", vref_v);
    th_hi_v            = real_arg("th_hi_v", th_hi_v);
    th_lo_v            = real_arg("th_lo_v", th_lo_v);
    comparator_noise_v = real_arg("comparator_noise_v", comparator_noise_v);
    sampled_noise_v    = real_arg("sampled_noise_v", sampled_noise_v);
    residue_noise_v    = real_arg("residue_noise_v", residue_noise_v);
    if (!$value$plusargs("seed=%d", seed))
      seed = 1;
  endtask

  // Lines of VIN (V) and tau (s), VIN increasing
  task automatic read_tau_table(input string path);
    int  file;
    int  items;
    real vin;
    real tau_s;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open the tau table %s", path);
    forever begin
      items = $fscanf(file, "%f %f\n", vin, tau_s);
      if (items == -1)
        break;
      if (items != 2)
        $fatal(1, "%s: line %0d is not two numbers", path, tau_points + 1);
      if (tau_points == TABLE_SIZE)
        $fatal(1, "%s: more than %0d points", path, TABLE_SIZE);
      if (tau_s <= 0.0)
        $fatal(1, "%s: tau %g s is not positive", path, tau_s);
      if (tau_points > 0 && vin <= tau_vin_v[tau_points - 1])
        $fatal(1, "%s: VIN does not increase at line %0d", path, tau_points + 1);
      tau_vin_v[tau_points] = vin;
      tau_ns[tau_points]    = tau_s * 1.0e9;
      tau_points++;
    end
    $fclose(file);
    if (tau_points == 0)
      $fatal(1, "%s holds no points", path);
  endtask

  // one level (V) a line
  task automatic read_levels(input string path, output int count);
    int  file;
    int  items;
    real level;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open the level list %s", path);
    count = 0;
    use_dc();
    forever begin
      items = $fscanf(file, "%f\n", level);
      if (items == -1)
        break;
      if (items != 1)
        $fatal(1, "%s: line %0d is not a number", path, count + 1);
      add_level(level);
      count++;
    end
    $fclose(file);
    if (count == 0)
      $fatal(1, "%s holds no levels", path);
  endtask

  // ---------------------------------------------------------------------------
  // Conversions
  // ---------------------------------------------------------------------------

  int  wanted;
  int  conversions = 0;
  int  results;
  real pending_v[$];

  // Each sampling edge must fall on the waveform's time base.
  always @(samples) begin
    if ($realtime - (FIRST_SAMPLE_NS + (samples - 1) * CONVERSION_NS) > 0.001 ||
        $realtime - (FIRST_SAMPLE_NS + (samples - 1) * CONVERSION_NS) < -0.001)
      $fatal(1, "sampling edge %0d at %.3f ns, expected %.3f ns", samples, $realtime,
             FIRST_SAMPLE_NS + (samples - 1) * CONVERSION_NS);
    pending_v.push_back(sample_v);
  end

  // VALID is high from the falling edge in cycle 8 to the next, so the rising
  // edge between them reads DOUT. Exactly one sample is then waiting.
  always @(posedge clk)
    if (valid === 1'b1) begin
      if (pending_v.size() != 1)
        $fatal(1, "VALID at %.1f ns with %0d samples waiting", $realtime, pending_v.size());
      $fdisplay(results, "%0d %.16e %0d", conversions, pending_v.pop_front(), dout);
      conversions++;
      if (conversions == wanted) begin
        $fclose(results);
        $display("conversions = %0d", conversions);
        $finish(0);
      end
    end

  initial begin
    string form_name;

    read_parameters();
    if ($test$plusargs("tau="))
      read_tau_table(string_arg("tau"));

    time_base(FIRST_SAMPLE_NS, CONVERSION_NS);
    form_name = string_arg("wave");
    if (form_name == "dc") begin
      read_levels(string_arg("levels"), wanted);
    end else if (form_name == "ramp") begin
      wanted = int_arg("count");
      if (wanted < 2)
        $fatal(1, "a ramp needs two conversions or more, not %0d", wanted);
      use_ramp(required_real("start_v"), required_real("stop_v"), wanted);
    end else if (form_name == "sine") begin
      wanted = int_arg("points");
      if (wanted < 1)
        $fatal(1, "a sine needs one conversion or more, not %0d", wanted);
      use_sine(required_real("amplitude_v"), required_real("offset_v"), int_arg("cycles"), wanted);
    end else begin
      $fatal(1, "unknown waveform +wave=%s (dc, ramp or sine)", form_name);
    end

    results = $fopen(string_arg("out"), "w");
    if (results == 0)
      $fatal(1, "cannot write the results");
    $fdisplay(results, "conversion sample_v dout");

    #(RELEASE_NS) rst_n = 1'b1;

    // about a conversion's grace, then the run has failed
    #(FIRST_SAMPLE_NS - RELEASE_NS + (wanted + 1) * CONVERSION_NS);
    $fatal(1, "%0d of %0d conversions done", conversions, wanted);
  end

endmodule

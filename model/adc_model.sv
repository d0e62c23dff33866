// ============================================================================
// adc_model.sv   Real-number model of the converter's analog part
// ============================================================================

`timescale 1ns/1ps

module adc_model #(
  parameter int TABLE_SIZE = 64
) (
  input  logic       clk,
  input  logic [6:0] levels,
  output logic       dec_hi,
  output logic       dec_lo,
  output real        sample_v,        // tracked VIN at the last sampling edge
  output int         samples,

  input  real        gain_a,
  input  real        gain_b,
  input  real        dac_weight_a,
  input  real        dac_weight_b,
  input  real        constant_a_v,
  input  real        constant_b_v,
  input  real        input_offset_v,
  input  real        vref_v,
  input  real        th_hi_v,
  input  real        th_lo_v,
  input  real        comparator_noise_v,
  input  real        sampled_noise_v,
  input  real        residue_noise_v,
  input  int         seed,
  input  real        tau_vin_v [TABLE_SIZE],
  input  real        tau_ns [TABLE_SIZE],
  input  int         tau_points
);

  import input_wave::vin_at;

  // bits of levels
  localparam int TRK_A_VIN = 0;
  localparam int TRK_A_VO  = 1;
  localparam int AMP_A     = 2;
  localparam int TRK_B_VO  = 3;
  localparam int AMP_B     = 4;
  localparam int RESET     = 5;
  localparam int MUX_VIN   = 6;

  input_sampler #(.TABLE_SIZE(TABLE_SIZE)) sampler (.tau_vin_v, .tau_ns, .tau_points);

  residue_bank bank_a (.gain(gain_a), .dac_weight(dac_weight_a), .constant_v(constant_a_v), .vref_v);
  residue_bank bank_b (.gain(gain_b), .dac_weight(dac_weight_b), .constant_v(constant_b_v), .vref_v);

  comparator_model comparator_hi (.threshold_v(th_hi_v), .out(dec_hi));
  comparator_model comparator_lo (.threshold_v(th_lo_v), .out(dec_lo));

  // ---------------------------------------------------------------------------
  // Noise
  // ---------------------------------------------------------------------------

  // Every draw comes from one seeded generator in a fixed order, so a seed
  // repeats its codes. $dist_normal returns integers, hence the scale.
  localparam int UNIT = 1000000;

  int state;
  bit seeded = 1'b0;

  function automatic real normal(input real sigma_v);
    if (!seeded) begin
      state  = seed;
      seeded = 1'b1;
    end
    return sigma_v * $dist_normal(state, 0, UNIT) / UNIT;
  endfunction

  // ---------------------------------------------------------------------------
  // Rising edge
  // ---------------------------------------------------------------------------

  // The logic moves levels at the falling edge. The configuration taken at
  // one rising edge ends at the next, where levels gives the one that starts.
  logic [6:0] configuration = '0;
  real        vo = 0.0;
  real        window_start_ns = 0.0;

  initial samples = 0;

  always @(posedge clk) begin
    logic [6:0] ending;
    real        u;
    bit         above_hi;
    bit         above_lo;
    int         decision;

    ending        = configuration;
    configuration = levels;

    // tracking window
    if (configuration[TRK_A_VIN] && !ending[TRK_A_VIN])
      window_start_ns = $realtime;

    // Sampling. Bank A keeps tracking while the next configuration tracks
    // too, so only the edge that ends the window takes V(0).
    if (ending[TRK_A_VIN] && !configuration[TRK_A_VIN]) begin
      sample_v = sampler.tracked(window_start_ns, $realtime);
      bank_a.hold(sample_v - input_offset_v + normal(sampled_noise_v), 1'b1);
      samples++;
    end
    if (ending[TRK_A_VO])
      bank_a.hold(vo, 1'b0);
    if (ending[TRK_B_VO])
      bank_b.hold(vo, 1'b0);

    // decisions
    u = ending[MUX_VIN] ? vin_at($realtime) : vo;
    comparator_hi.latch(u, normal(comparator_noise_v), above_hi);
    comparator_lo.latch(u, normal(comparator_noise_v), above_lo);
    decision = above_hi ? 1 : above_lo ? 0 : -1;         // as cyclic_ctrl reads them

    // residue
    if (configuration[AMP_A])
      vo = bank_a.residue(decision) + normal(residue_noise_v);
    if (configuration[AMP_B])
      vo = bank_b.residue(decision) + normal(residue_noise_v);
    if (configuration[RESET])
      vo = 0.0;
  end

endmodule

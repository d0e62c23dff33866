// ============================================================================
// residue_bank.sv   One capacitor bank: held sample and its residue
// ============================================================================

`timescale 1ns/1ps

module residue_bank (
  input real gain,
  input real dac_weight,      // 1 when the DAC step follows the gain exactly
  input real constant_v,
  input real vref_v
);

  real held_v     = 0.0;
  bit  from_input = 1'b0;

  task automatic hold(input real v, input bit input_sample);
    held_v     = v;
    from_input = input_sample;
  endtask

  // The DAC charge passes through the same closed loop as the held sample,
  // so the DAC step follows the gain:  r' = G (held - w D VREF / 2) + c.
  // The first residue leaves out the bank's constant, because the input
  // offset already carries it.
  function automatic real residue(input int decision);
    real constant;
    constant = from_input ? 0.0 : constant_v;
    return gain * (held_v - dac_weight * decision * vref_v / 2.0) + constant;
  endfunction

endmodule

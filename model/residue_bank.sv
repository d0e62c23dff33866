// ============================================================================
// residue_bank.sv   One capacitor bank: held sample and its residue
// ============================================================================

`timescale 1ns/1ps

module residue_bank (
  input real gain,
  input real cubic,           // 1/V^2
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
  // so the bank amplifies z = held - D VREF / 2 and its DAC step follows the
  // gain:  r' = G z + c3 z^3 + c.
  // The first residue leaves out the bank's constant, because the input
  // offset already carries it.
  function automatic real residue(input int decision);
    real constant;
    real z;
    constant = from_input ? 0.0 : constant_v;
    z        = held_v - decision * vref_v / 2.0;
    return gain * z + cubic * z * z * z + constant;
  endfunction

endmodule

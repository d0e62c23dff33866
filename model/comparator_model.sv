// ============================================================================
// comparator_model.sv   Latched comparator with input-referred noise
// ============================================================================

`timescale 1ns/1ps

module comparator_model (
  input  real  threshold_v,
  output logic out
);

  localparam real DELAY_NS = 2.0;

  initial out = 1'b0;

  // The output follows about 2 ns after the edge and holds until the next latch.
  task automatic latch(input real u, input real noise_v, output bit above);
    above = u > threshold_v + noise_v;
    out <= #DELAY_NS above;
  endtask

endmodule

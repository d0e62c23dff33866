// ============================================================================
// input_sampler.sv   Bank A tracking VIN with a voltage-dependent lag
// ============================================================================

`timescale 1ns/1ps

module input_sampler #(
  parameter int TABLE_SIZE = 64
) (
  input real tau_vin_v [TABLE_SIZE],
  input real tau_ns [TABLE_SIZE],
  input int  tau_points
);

  import input_wave::vin_at;
  import input_wave::steady;

  localparam real STEP_NS    = 0.2;
  localparam real STRETCH_NS = 40.0;
  localparam real SETTLED    = 10.0;       // stretch in time constants, when longer
  localparam real FAR_V      = 1.0e30;

  // ---------------------------------------------------------------------------
  // tau(v)
  // ---------------------------------------------------------------------------

  // Segment s gives tau = base_ns[s] + slope[s] * v from lower_v[s] up to
  // upper_v[s]. The first and last segments are flat and hold tau beyond the
  // ends of the table. The search starts from the last segment used, because
  // v moves little from one step to the next, and this keeps a step cheap in
  // Icarus. The table is taken once, at the first sampling edge.
  real lower_v [TABLE_SIZE + 1];
  real upper_v [TABLE_SIZE + 1];
  real base_ns [TABLE_SIZE + 1];
  real slope [TABLE_SIZE + 1];
  real longest_ns;
  int  segment;
  bit  built = 1'b0;

  function void build();
    lower_v[0]  = -FAR_V;
    upper_v[0]  = tau_vin_v[0];
    base_ns[0]  = tau_ns[0];
    slope[0]    = 0.0;
    longest_ns  = tau_ns[0];
    for (int i = 1; i < tau_points; i++) begin
      lower_v[i] = tau_vin_v[i - 1];
      upper_v[i] = tau_vin_v[i];
      slope[i]   = (tau_ns[i] - tau_ns[i - 1]) / (tau_vin_v[i] - tau_vin_v[i - 1]);
      base_ns[i] = tau_ns[i - 1] - slope[i] * tau_vin_v[i - 1];
      if (tau_ns[i] > longest_ns)
        longest_ns = tau_ns[i];
    end
    lower_v[tau_points] = tau_vin_v[tau_points - 1];
    upper_v[tau_points] = FAR_V;
    base_ns[tau_points] = tau_ns[tau_points - 1];
    slope[tau_points]   = 0.0;
    segment = 0;
    built   = 1'b1;
  endfunction

  function real tau_at(input real v);
    while (v < lower_v[segment])
      segment = segment - 1;
    while (v >= upper_v[segment])
      segment = segment + 1;
    tau_at = base_ns[segment] + slope[segment] * v;
  endfunction

  // ---------------------------------------------------------------------------
  // Tracking
  // ---------------------------------------------------------------------------

  // Tracked voltage at the edge that ends the window. dv/dt = (VIN - v) / tau(v)
  // is stepped exactly for VIN held at the middle of each step, from v = VIN at
  // the start of the last stretch, the earlier part of the window being settled.
  real stretch_ns;
  int  steps;
  real t_ns;
  real v;
  real u;

  function real tracked(input real window_start_ns, input real edge_ns);
    if (tau_points == 0)
      return vin_at(edge_ns);
    if (!built)
      build();

    stretch_ns = SETTLED * longest_ns;
    if (stretch_ns < STRETCH_NS)
      stretch_ns = STRETCH_NS;
    if (stretch_ns > edge_ns - window_start_ns)
      stretch_ns = edge_ns - window_start_ns;
    steps = $rtoi(stretch_ns / STEP_NS + 1.0e-6);
    t_ns  = edge_ns - steps * STEP_NS;

    // a held VIN leaves v = VIN, whatever tau is
    if (steady(t_ns, edge_ns))
      return vin_at(edge_ns);

    v = vin_at(t_ns);
    repeat (steps) begin
      u    = vin_at(t_ns + STEP_NS / 2.0);
      v    = u + (v - u) * $exp(-STEP_NS / tau_at(v));
      t_ns = t_ns + STEP_NS;
    end
    return v;
  endfunction

endmodule

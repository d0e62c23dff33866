// ============================================================================
// input_wave.sv   Differential input VIN as a function of time
// ============================================================================

`timescale 1ns/1ps

// The testbench picks the waveform, and the model reads VIN through vin_at.
// The sampler integrates its lag backwards from each sampling edge, which a
// net that holds only the present value could not serve.
package input_wave;

  typedef enum {DC, RAMP, SINE} form_t;

  localparam real PI = 3.14159265358979;

  // Time base: sampling edge k of the bench is at first_ns + k * period_ns.
  form_t form      = DC;
  real   first_ns  = 0.0;
  real   period_ns = 1000.0;
  real   change_ns = 20.0;         // a DC level moves this long after its sampling edge

  real   levels_v[$];
  real   start_v, stop_v, span_ns;
  real   offset_v, amplitude_v, omega;     // rad/ns

  task automatic time_base(input real first, input real period);
    first_ns  = first;
    period_ns = period;
  endtask

  task automatic use_dc();
    form = DC;
    levels_v.delete();
  endtask

  task automatic add_level(input real level_v);
    levels_v.push_back(level_v);
  endtask

  // start_v at the first sampling edge, stop_v at the last of count edges
  task automatic use_ramp(input real start, input real stop, input int count);
    form    = RAMP;
    start_v = start;
    stop_v  = stop;
    span_ns = (count - 1) * period_ns;
  endtask

  // coherent: cycles periods in points conversions
  task automatic use_sine(input real amplitude, input real offset, input int cycles, input int points);
    form        = SINE;
    amplitude_v = amplitude;
    offset_v    = offset;
    omega       = 2.0 * PI * cycles / (points * period_ns);
  endtask

  function automatic int level_index(input real t_ns);
    int index;
    index = $rtoi($floor((t_ns - first_ns - change_ns) / period_ns)) + 1;
    if (index < 0)
      index = 0;
    if (index > levels_v.size() - 1)
      index = levels_v.size() - 1;
    return index;
  endfunction

  function real vin_at(input real t_ns);
    case (form)
      RAMP:    return start_v + (stop_v - start_v) * (t_ns - first_ns) / span_ns;
      SINE:    return offset_v + amplitude_v * $sin(omega * (t_ns - first_ns));
      default: return levels_v[level_index(t_ns)];
    endcase
  endfunction

  // VIN stays put from t_from_ns to t_to_ns
  function automatic bit steady(input real t_from_ns, input real t_to_ns);
    int first;
    int last;
    if (form != DC)
      return 1'b0;
    first = level_index(t_from_ns);
    last  = level_index(t_to_ns);
    return first == last;
  endfunction

endpackage

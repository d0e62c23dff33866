// ============================================================================
// tb_cyclic_ctrl.sv   Self-checking testbench of cyclic_ctrl
// ============================================================================

`timescale 1ns/1ps

module tb_cyclic_ctrl;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       dec_hi = 1'b0;
  logic       dec_lo = 1'b1;
  logic [6:0] levels;
  logic [7:0] dout;
  logic       valid;

  cyclic_ctrl dut (.*);

  always #50 clk = ~clk;

  // ---------------------------------------------------------------------------
  // Reference model
  // ---------------------------------------------------------------------------

  // Decisions D1 to D8 of every conversion, one after the other.
  int decisions[$];

  int failures = 0;
  int reported = 0;

  // Asserted cycles of each level bit, one mask bit per cycle number.
  //                                     cycle 9876543210
  localparam logic [9:0] IDLE_CYCLES = 10'b1100000001;
  localparam logic [9:0] ODD_CYCLES  = 10'b0010101010;
  localparam logic [9:0] EVEN_CYCLES = 10'b0001010100;

  function automatic logic [6:0] expected_levels(input int number);
    logic [6:0] bits;
    bits[0] = IDLE_CYCLES[number];
    bits[1] = EVEN_CYCLES[number];
    bits[2] = ODD_CYCLES[number];
    bits[3] = ODD_CYCLES[number];
    bits[4] = EVEN_CYCLES[number];
    bits[5] = IDLE_CYCLES[number];
    bits[6] = IDLE_CYCLES[number];
    return bits;
  endfunction

  // DOUT = clamp(floor(S + 128), 0, 255), evaluated in real arithmetic.
  // d[i] is decisions[first + i - 1].
  function automatic int expected_code(input int first);
    real s;
    int  code;
    s = decisions[first + 7] / 2.0;
    for (int i = 1; i <= 7; i++)
      s += decisions[first + i - 1] * (2.0 ** (7 - i));
    code = $rtoi($floor(s + 128.0));
    if (code < 0)   code = 0;
    if (code > 255) code = 255;
    return code;
  endfunction

  task automatic fail(input string what);
    failures++;
    if (reported < 20) begin
      reported++;
      $display("FAIL at %0t ns: %s", $time, what);
    end
  endtask

  task automatic check(input int number, input string when, input logic [6:0] want_levels,
                       input logic want_valid, input int want_dout);
    if (levels !== want_levels)
      fail($sformatf("cycle %0d %s: levels %b, expected %b", number, when, levels, want_levels));
    if (valid !== want_valid)
      fail($sformatf("cycle %0d %s: valid %b, expected %b", number, when, valid, want_valid));
    if (dout !== 8'(want_dout))
      fail($sformatf("cycle %0d %s: dout %0d (%b), expected %0d", number, when, dout, dout, want_dout));
  endtask

  // ---------------------------------------------------------------------------
  // Comparator model
  // ---------------------------------------------------------------------------

  // The latch outputs are unknown from 0.3 ns to 2.5 ns after each rising
  // edge, so a capture anywhere near the rising edge shows up as X.
  task automatic drive_decision(input int d, input bit forbidden);
    #0.3;
    dec_hi = 1'bx;
    dec_lo = 1'bx;
    #2.2;
    if (d > 0) begin
      dec_hi = 1'b1;
      dec_lo = !forbidden;
    end else begin
      dec_hi = 1'b0;
      dec_lo = (d == 0);
    end
  endtask

  // ---------------------------------------------------------------------------
  // Decision sequences
  // ---------------------------------------------------------------------------

  task automatic add_sequence(input int d1, d2, d3, d4, d5, d6, d7, d8);
    decisions.push_back(d1); decisions.push_back(d2);
    decisions.push_back(d3); decisions.push_back(d4);
    decisions.push_back(d5); decisions.push_back(d6);
    decisions.push_back(d7); decisions.push_back(d8);
  endtask

  task automatic build_sequences(input int count);
    // end codes and mid-scale
    add_sequence( 1,  1,  1,  1,  1,  1,  1,  1);
    add_sequence(-1, -1, -1, -1, -1, -1, -1, -1);
    add_sequence( 0,  0,  0,  0,  0,  0,  0,  0);
    add_sequence( 1,  1,  1,  1,  1,  1,  1,  0);
    add_sequence(-1, -1, -1, -1, -1, -1, -1,  0);
    add_sequence( 0,  0,  0,  0,  0,  0,  0, -1);
    add_sequence( 0,  0,  0,  0,  0,  0,  0,  1);

    // first decision undone by the rest, and alternating signs
    add_sequence( 1, -1, -1, -1, -1, -1, -1, -1);
    add_sequence(-1,  1,  1,  1,  1,  1,  1,  1);
    add_sequence( 1, -1,  1, -1,  1, -1,  1, -1);
    add_sequence(-1,  1, -1,  1, -1,  1, -1,  1);

    // one weight at a time
    for (int sign = -1; sign <= 1; sign += 2)
      for (int k = 1; k <= 8; k++)
        for (int i = 1; i <= 8; i++)
          decisions.push_back(i == k ? sign : 0);

    // random
    for (int n = 0; n < 8 * count; n++)
      decisions.push_back(int'($urandom_range(2)) - 1);
  endtask

  // ---------------------------------------------------------------------------
  // Stimulus and checks
  // ---------------------------------------------------------------------------

  initial begin
    int    random_count;
    string vcd_file;
    int    number;
    int    index;
    int    d[1:8];
    int    code;
    int    last_code;
    bit    started;
    bit    forbidden;
    bit    deciding;
    int    conversions;

    if (!$value$plusargs("random=%d", random_count))
      random_count = 2000;
    build_sequences(random_count);
    if ($value$plusargs("vcd=%s", vcd_file)) begin
      $dumpfile(vcd_file);
      $dumpvars(0, dut);
    end

    // Release away from both clock edges. The first cycle 8 starts at the
    // first rising edge after the first falling edge that follows.
    #237 rst_n = 1'b1;
    @(negedge clk);
    @(posedge clk);

    number    = 8;
    index     = -1;
    last_code = 0;
    started   = 1'b0;
    code      = 0;

    conversions = decisions.size() / 8;
    while (index < conversions) begin
      if (number == 1) begin
        index++;
        if (index == conversions)
          break;
        for (int i = 1; i <= 8; i++)
          d[i] = decisions[8 * index + i - 1];
        code    = expected_code(8 * index);
        started = 1'b1;
      end
      deciding  = started && number >= 1 && number <= 8;
      forbidden = deciding && d[number] > 0 && ($urandom_range(9) == 0);

      fork
        if (deciding)
          drive_decision(d[number], forbidden);
        else
          drive_decision(int'($urandom_range(2)) - 1, 1'b0);
        begin
          #25  check(number, "early", expected_levels(number),
                     number == 9 && started, last_code);
          #50;
          if (number == 8 && started)
            last_code = code;
          check(number, "late", expected_levels((number + 1) % 10),
                number == 8 && started, last_code);
        end
      join
      @(posedge clk);
      number = (number + 1) % 10;
    end

    $display("sequence_conversions = %0d", conversions);
    $display("sequence_failures = %0d", failures);
    $finish(0);
  end

endmodule

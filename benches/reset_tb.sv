// reset_tb: gf_backend's reset from an unknown state in Icarus Verilog (4-state; row
// reset_unknowns). Run by benches/logic.py (iverilog -g2012).
//
// Every register of the back end starts at X (Icarus' initial value; the RTL gives none).
// Five instances, each with its own stimulus (CLK period 4 ns):
//   a  PD X -> 1 at 1 ns; CLK X until 6 ns, then running; T X until 10 ns, then a new word
//      each cycle with some bits X or Z; PD falls 1.3 ns after a rising edge at 61.3 ns, T
//      known from 56.5 ns.
//   b  PD 0 from the start: the clock runs (from 4 ns) and T is known, but the counter and
//      READY stay X with no reset; PD 0 -> 1 at 21.7 ns (clock low); falls at 82.5 ns.
//   c  PD Z -> 1 at 1 ns; CLK stopped low and T all X while PD is high, until 30 ns, when the
//      clock starts (PD still high) and T toggles with X bits; PD falls at 61.5 ns.
//   d  PD X -> 1 at 1 ns for 1 ns only (the datasheet's shortest PD pulse, from the unknown
//      state); CLK running from 3 ns; T known.
//   e  PD X -> 1 at 1 ns with CLK X throughout PD (never toggling) and T toggling with X
//      bits; CLK and T known from 40 ns, PD falls at 49.2 ns.
// From 50 ps after PD's first rise to the end (120 ns), every 250 ps, each instance's five
// output bits d[3:0] and ready are checked: an X or Z bit counts one unknown (a bit-sample).
// While PD is high a known 1 counts one mismatch (the outputs must read 0). After PD's fall
// T is known, so D and READY stay known (READY 0 until the wake count ends).
//
// Output (stdout, 'name = value'): reset_unknowns, reset_mismatches, reset_checks (bit-samples
// checked), reset_start_unknowns (output bits X or Z at 0.5 ns, before any PD edge: all 25
// when the start is unknown), reset_instances, reset_tb_done = 1 as the last line.
`timescale 1ps / 1ps
`default_nettype none

module reset_tb;

  localparam int N = 5;
  localparam int STEP_PS = 250;
  localparam int END_PS = 120000;

  logic        clk [N];
  logic        pd  [N];
  logic [15:1] t   [N];
  wire  [3:0]  d   [N];
  wire         ready [N];

  for (genvar i = 0; i < N; i++) begin : g_dut
    gf_backend dut (.clk(clk[i]), .pd(pd[i]), .t(t[i]), .d(d[i]), .ready(ready[i]));
  end

  // A word with bits X or Z where mask is 1 (Z where the word bit is 1, X where 0).
  function automatic logic [15:1] blur(input logic [15:1] w, input logic [15:1] mask);
    logic [15:1] r;
    for (int k = 1; k <= 15; k++) r[k] = mask[k] ? (w[k] ? 1'bz : 1'bx) : w[k];
    return r;
  endfunction

  // Clock of instance i: rising at start_ps + 4 ns x n, falling 2 ns later; before start_ps it
  // keeps whatever the instance's stimulus gave it (X, or 0 for a stopped clock).
  task automatic clock(input int i, input int start_ps);
    if (start_ps < $time) $fatal(1, "bench: clock %0d starts in the past", i);
    #(start_ps - $time);
    forever begin
      clk[i] = 1'b1;
      #2000 clk[i] = 1'b0;
      #2000;
    end
  endtask

  // T of instance i: a new word 500 ps after each 4 ns boundary from first_ps; bits blurred
  // until known_ps.
  task automatic words(input int i, input int first_ps, input int known_ps);
    if (first_ps < $time) $fatal(1, "bench: words %0d start in the past", i);
    #(first_ps - $time);
    forever begin
      t[i] = ($time < known_ps) ? blur(15'($urandom), 15'($urandom)) : 15'($urandom);
      #4000;
    end
  endtask

  // ---------------------------------------------------------------- stimulus
  initial begin : a
    #1000 pd[0] = 1'b1;
    fork
      clock(0, 6000);
      words(0, 10500, 56500);
      #60300 pd[0] = 1'b0;  // 61.3 ns: 1.3 ns after the rising edge at 60 ns
    join_none
  end

  initial begin : b
    pd[1] = 1'b0;
    fork
      clock(1, 4000);
      words(1, 500, 0);
      begin #21700 pd[1] = 1'b1; #60800 pd[1] = 1'b0; end
    join_none
  end

  initial begin : c
    pd[2] = 1'bz;
    clk[2] = 1'b0;
    t[2] = 'x;
    #1000 pd[2] = 1'b1;
    fork
      clock(2, 30000);
      words(2, 30500, 58500);
      #60500 pd[2] = 1'b0;
    join_none
  end

  initial begin : dd
    fork
      clock(3, 3000);
      words(3, 500, 0);
      begin #1000 pd[3] = 1'b1; #1000 pd[3] = 1'b0; end
    join_none
  end

  initial begin : e
    #1000 pd[4] = 1'b1;
    fork
      clock(4, 40000);
      words(4, 2500, 40500);
      #48200 pd[4] = 1'b0;
    join_none
  end

  // ---------------------------------------------------------------- checks
  int  unknowns = 0, mismatches = 0, checks = 0, printed = 0;
  bit  armed [N];   // PD has risen on instance i

  for (genvar i = 0; i < N; i++) begin : g_arm
    always @(posedge pd[i]) armed[i] = 1;
  end

  // The start is unknown: at 0.5 ns, before any PD edge, every output bit should read X.
  int start_unknowns = 0;
  initial begin
    #500;
    for (int i = 0; i < N; i++) begin
      logic [4:0] o;
      o = {ready[i], d[i]};
      for (int b = 0; b < 5; b++) if (o[b] !== 1'b0 && o[b] !== 1'b1) start_unknowns++;
    end
  end

  initial begin
    #1050;
    while ($time <= END_PS) begin
      for (int i = 0; i < N; i++) if (armed[i]) begin
        logic [4:0] o;
        o = {ready[i], d[i]};
        for (int b = 0; b < 5; b++) begin
          checks++;
          if (o[b] !== 1'b0 && o[b] !== 1'b1) begin
            unknowns++;
            if (printed++ < 20)
              $display("UNKNOWN %0d ps instance %0d: {ready, d} = %b, pd = %b", $time, i, o, pd[i]);
          end else if (pd[i] === 1'b1 && o[b] === 1'b1) begin
            mismatches++;
            if (printed++ < 20)
              $display("NONZERO %0d ps instance %0d under PD: {ready, d} = %b", $time, i, o);
          end
        end
      end
      #STEP_PS;
    end
    for (int i = 0; i < N; i++) if (!armed[i]) $fatal(1, "bench: PD never rose on instance %0d", i);
    $display("reset_unknowns = %0d", unknowns);
    $display("reset_mismatches = %0d", mismatches);
    $display("reset_checks = %0d", checks);
    $display("reset_start_unknowns = %0d", start_unknowns);
    $display("reset_instances = %0d", N);
    $display("reset_tb_done = 1");
    $finish;
  end

endmodule

`default_nettype wire

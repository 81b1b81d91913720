// logic_tb: self-checking logic bench of gf_backend (rows logic_failures and ready_clocks).
// Run by benches/logic.py (Icarus Verilog, -g2012); the window parameters come from there.
//
// Stimulus (CLK period 4 ns, 50 % duty; rising edges at 4 ns x n; T is X from 0.1 ns to 1.2 ns
// after a rising edge, where the core's outputs may be changing, then holds the cycle's word
// until 0.1 ns past the next rising edge):
//   words   every 15-bit thermometer word, twice: once in reflected Gray order (each step flips
//           one bit, so every word is reached by a one-bit move) and once in an odd-multiplier
//           permutation (i x 20021 + 7919 mod 2^15: steps of many bits). Words whose code was
//           not compared at D with PD low (those under a PD sequence) are applied again at the
//           end; words_checked counts the words compared (all 32768, matched or not).
//   pd      PD sequences inserted mid-stream: PD rising and falling at various phases (clock
//           high, clock low, 50 ps from either edge, 1 ps before a rising edge), 1 ns pulses
//           inside one half cycle and across either edge, PD held for 1 to 100 cycles, the clock
//           stopped low under PD, PD released with the clock stopped, PD again during the wake
//           count (before READY) and just after READY's rise. No PD pulse is shorter than 1 ns,
//           the datasheet's minimum: the reset flop's RESET_B minimum pulse width is 0.85 ns at
//           0.52 ns slews (sg13g2_dfrbpq_1, slow and fast libraries alike). No PD edge falls on a
//           CLK edge (a zero-delay race; the window keeps PD's fall off the rising edges).
//   sweep   PD's fall swept over the whole cycle outside the synchroniser's window (from
//           WIN_AFTER_PS after a rising edge to WIN_BEFORE_PS before the next) in steps of
//           PHASE_STEP_PS; for each phase the rising edges from PD's fall to READY's rise.
//           At zero delay the RTL counts the same at every phase off the edge itself; the
//           window is the silicon's (benches/logic.py), left out so that the sweep's figures
//           are the datasheet's claim.
//
// Reference model (written apart from the RTL): the expected code comes from ref_code(), which
// undoes single bubbles by flipping every bit that differs from both neighbours and counts
// ones(T) + lone zeros - lone ones; the expected outputs follow the bench's own record of the
// stimulus: D takes the code of the word held at the previous CLK falling edge (0 for the first
// falling edge after PD falls, the capture register having been cleared); READY is high once
// WAKE rising edges have passed since PD fell; both are 0 from PD's rise while PD is high.
//
// Checks (each compares D and READY, as 4-state values, with the model; a mismatch of either
// counts one failure): 1 ns and 3 ns after every rising edge time (clock running or not), and
// 50 ps after every PD rise.
//
// Output (stdout, 'name = value'): failures, checks, words_checked, pd_sequences, pd_phases,
// ready_clocks_least, ready_clocks_greatest, ready_never (phases whose READY did not rise within
// WAIT_EDGES edges; such a phase counts WAIT_EDGES + 1), seq_ready_least/greatest (the same over
// the PD sequences' wakes, WAKE + 5 for a READY that did not rise in the WAKE + 4 cycles each
// runs), and logic_tb_done = 1 as the last line.
`timescale 1ps / 1ps
`default_nettype none

module logic_tb #(
    parameter int WIN_BEFORE_PS = 1400,  // window before a rising edge (benches/logic.py)
    parameter int WIN_AFTER_PS  = 1000,  // window after a rising edge
    parameter int PHASE_STEP_PS = 1,     // PD fall phase step of the sweep
    parameter int WAKE          = 24,    // the specification's count: rising edges to READY
    parameter int WAIT_EDGES    = 64,    // a wake with no READY by then counts as WAIT_EDGES + 1
    parameter int MAX_PRINT     = 20     // mismatches described in the log
);

  localparam int TCLK_PS = 4000;
  localparam int NWORDS  = 1 << 15;

  logic        clk = 1'b0;
  logic        pd  = 1'b0;
  logic [15:1] t   = '0;
  wire  [3:0]  d;
  wire         ready;

  gf_backend dut (.clk(clk), .pd(pd), .t(t), .d(d), .ready(ready));

  // ---------------------------------------------------------------- reference
  // Single bubble: a bit that differs from both neighbours (T0 = 1, T16 = 0 at the ends).
  function automatic int ref_code(input logic [15:1] w);
    int ones, lone0, lone1;
    logic below, above;
    ones = 0; lone0 = 0; lone1 = 0;
    for (int k = 1; k <= 15; k++) begin
      below = (k == 1)  ? 1'b1 : w[k-1];
      above = (k == 15) ? 1'b0 : w[k+1];
      ones += w[k];
      if (below == above && w[k] != below) begin
        if (w[k]) lone1++;
        else      lone0++;
      end
    end
    return ones + lone0 - lone1;
  endfunction

  function automatic logic [15:1] clean_word(input int k);  // k ones from T1 up
    return 15'((32'd1 << k) - 1);
  endfunction

  // The reference against the specification's own cases: a clean word of k ones is code k, and
  // one flipped bit with both neighbours on its own side of the 1-0 edge (T_j, j < k - 1 or
  // j > k + 2) is undone; nearer the edge a flip moves the edge or makes a double bubble.
  task automatic self_test_reference();
    logic [15:1] w;
    for (int k = 0; k <= 15; k++) begin
      if (ref_code(clean_word(k)) != k) $fatal(1, "reference: clean word %0d gives %0d", k, ref_code(clean_word(k)));
      for (int j = 1; j <= 15; j++) begin
        if (j >= k - 1 && j <= k + 2) continue;
        w = clean_word(k);
        w[j] = ~w[j];
        if (ref_code(w) != k) $fatal(1, "reference: word %0d with T%0d flipped gives %0d", k, j, ref_code(w));
      end
    end
  endtask

  // ---------------------------------------------------------------- model of the outputs
  logic [3:0]  exp_d;
  logic        exp_ready;
  logic [15:1] held_word;      // word at the last falling edge with PD low
  bit          held_valid;     // a falling edge with PD low has passed since PD fell
  logic [15:1] exp_word;       // the word whose code exp_d is
  bit          exp_from_word;
  int          edges;          // rising edges since PD fell

  initial begin
    exp_d = 'x; exp_ready = 'x; held_valid = 0; exp_from_word = 0; edges = 0;
  end

  always @(posedge pd) begin
    exp_d = 4'd0; exp_ready = 1'b0; held_valid = 0; exp_from_word = 0; edges = 0;
  end

  always @(negedge clk) if (pd === 1'b0) begin
    exp_d         = held_valid ? 4'(ref_code(held_word)) : 4'd0;
    exp_word      = held_word;
    exp_from_word = held_valid;
    held_word     = t;
    held_valid    = 1;
  end

  always @(posedge clk) if (pd === 1'b0) begin
    edges++;
    exp_ready = (edges >= WAKE);
  end

  // ---------------------------------------------------------------- checks
  int unsigned failures = 0, checks = 0, printed = 0;
  bit          compared [NWORDS];  // the word's code has been compared at D with PD low

  task automatic check(input string where);
    checks++;
    if (d !== exp_d) begin
      failures++;
      if (printed++ < MAX_PRINT)
        $display("MISMATCH %0t ps %s: d=%b expected %0d (word %b, from word %0d)",
                 $time, where, d, exp_d, exp_word, exp_from_word);
    end
    if (ready !== exp_ready) begin
      failures++;
      if (printed++ < MAX_PRINT)
        $display("MISMATCH %0t ps %s: ready=%b expected %b (%0d edges since PD fell)",
                 $time, where, ready, exp_ready, edges);
    end
    if (exp_from_word && pd === 1'b0) compared[exp_word] = 1;  // compared (a mismatch counted)
  endtask

  always @(posedge pd) begin
    #50;
    check("50 ps after PD rose");
  end

  // Edges from PD's fall to READY's rise, measured at READY's rise (the bench's count).
  int last_ready_edges = -1;
  always @(posedge ready) last_ready_edges = edges;

  // ---------------------------------------------------------------- stimulus
  // One cycle from a rising edge time: CLK high (if running); T unknown (X) from 0.1 ns to 1.2 ns,
  // while the comparators' outputs may be changing, then the cycle's word; a check at 1 ns;
  // CLK low at 2 ns; a check at 3 ns.
  task automatic cyc(input logic [15:1] w, input bit clock_on = 1);
    if (clock_on) clk = 1'b1;
    #100  t = 'x;
    #900  check("1 ns after a rising edge");
    #200  t = w;
    #800  clk = 1'b0;
    #1000 check("3 ns after a rising edge");
    #1000;
  endtask

  // PD events, applied in time order by one process (a fork per event would share the
  // calling task's frame in Icarus). pd_at(offset_ps, v): PD to v offset_ps after now (the
  // start of the cycle about to run; the offset may reach into later cycles).
  longint pd_when [$];
  logic   pd_what [$];
  longint pd_last = 0;
  int     pd_rises_planned = 0, pd_rises_seen = 0;
  event   pd_new;

  task automatic pd_at(input int offset_ps, input logic v);
    longint at;
    at = $time + offset_ps;
    if (at < pd_last) $fatal(1, "bench: PD events out of order (%0d ps after %0d ps)", at, pd_last);
    pd_last = at;
    pd_when.push_back(at);
    pd_what.push_back(v);
    if (v) pd_rises_planned++;
    -> pd_new;
  endtask

  initial forever begin
    if (pd_when.size() == 0) @(pd_new);
    if (pd_when[0] > $time) #(pd_when[0] - $time);
    pd = pd_what[0];
    pd_when.delete(0);
    pd_what.delete(0);
  end

  always @(posedge pd) pd_rises_seen++;

  // Word source: the two passes in turn, then random words.
  int cursor = 0;
  function automatic logic [15:1] word_at(input int i);
    if (i < NWORDS)      return 15'(i ^ (i >> 1));                       // Gray
    if (i < 2 * NWORDS)  return 15'(((i - NWORDS) * 20021 + 7919) % NWORDS);  // permutation
    return 15'($urandom);
  endfunction
  task automatic run(input int n, input bit clock_on = 1);
    repeat (n) begin
      cyc(word_at(cursor), clock_on);
      cursor++;
    end
  endtask

  // ---------------------------------------------------------------- PD sequences
  int pd_sequences = 0;
  int seq_least = 1 << 30, seq_greatest = -1;

  // After a sequence's wake (WAKE + 4 cycles from PD's fall): its count, WAKE + 5 if READY
  // did not rise.
  task automatic note_wake();
    int n;
    n = (last_ready_edges >= 0) ? last_ready_edges : WAKE + 5;
    if (n < seq_least)    seq_least    = n;
    if (n > seq_greatest) seq_greatest = n;
  endtask

  // PD rises at rise_ps in this cycle, falls at fall_ps in the cycle hold cycles later (hold = 0:
  // the same cycle), with the clock stopped low for the cycles [stop_from, stop_to) counted from
  // the rising one; then the wake runs WAKE + 4 cycles.
  task automatic pd_seq(input int rise_ps, input int hold, input int fall_ps,
                        input int stop_from = -1, input int stop_to = -1);
    pd_sequences++;
    pd_at(rise_ps, 1'b1);
    for (int c = 0; c <= hold; c++) begin
      if (c == hold) begin
        last_ready_edges = -1;
        pd_at(fall_ps, 1'b0);
      end
      run(1, !(c >= stop_from && c < stop_to));
    end
    for (int c = hold + 1; c < stop_to; c++) run(1, 0);  // clock still stopped after the fall
    run(WAKE + 4);
    note_wake();
  endtask

  // PD falls at fall_ps, rises again after again_edges rising edges at again_ps past that edge
  // (inside the wake or just after READY), held one cycle, then a full wake.
  task automatic pd_again(input int fall_ps, input int again_edges, input int again_ps);
    pd_sequences++;
    pd_at(1500, 1'b1);
    run(1);
    pd_at(fall_ps, 1'b0);
    run(again_edges);        // the fall's cycle and the cycles of edges 1 .. again_edges - 1
    pd_at(again_ps, 1'b1);   // again_ps after edge again_edges (this cycle's rising edge)
    run(2);
    last_ready_edges = -1;
    pd_at(fall_ps, 1'b0);
    run(WAKE + 4);
    note_wake();
  endtask

  int seq_no = 0;
  task automatic next_sequence();
    case (seq_no % 20)
      0:  pd_seq(700, 5, 2600);          // rise clock high, fall clock low
      1:  pd_seq(2400, 1, 3900);         // fall 100 ps before a rising edge
      2:  pd_seq(500, 0, 1500);          // 1 ns pulse, clock high
      3:  pd_seq(1500, 0, 2500);         // 1 ns pulse across a falling edge
      4:  pd_seq(3500, 1, 500);          // 1 ns pulse across a rising edge
      5:  pd_seq(100, 3, 100);           // 100 ps after rising edges
      6:  pd_seq(3950, 2, 3950);         // 50 ps before rising edges
      7:  pd_seq(2050, 2, 2050);         // 50 ps after falling edges
      8:  pd_seq(1950, 2, 1950);         // 50 ps before falling edges
      9:  pd_seq(500, 100, 3000);        // long sleep
      10: pd_seq(2500, 12, 1000, 2, 10); // clock stopped low under PD, restarts under PD
      11: pd_seq(3100, 6, 2200, 1, 9);   // PD falls with the clock stopped; it restarts later
      12: pd_again(1300, 10, 1000);      // PD again during the wake count
      13: pd_again(2700, 23, 1000);      // PD again one edge before READY would rise
      14: pd_again(300, 24, 100);        // PD again 100 ps after READY rose
      15: pd_again(3300, 1, 500);        // PD again after the first edge (sync1 only)
      16: pd_again(3300, 2, 2500);       // PD again after the second edge (sync2)
      17: pd_seq(1050, 0, 2050);         // 1 ns pulse, falls 50 ps after a falling edge
      18: pd_seq(2999, 0, 3999);         // 1 ns pulse, falls 1 ps before a rising edge
      19: pd_seq(2700, 3, 3500, 0, 4);   // clock stopped from PD's rise to its fall
    endcase
    seq_no++;
  endtask

  // ---------------------------------------------------------------- PD phase sweep
  int pd_phases = 0, least = 1 << 30, greatest = -1, ready_never = 0;

  task automatic sweep_phase(input int phase_ps);
    int n;
    pd_at(1500, 1'b1);
    run(1);
    last_ready_edges = -1;
    pd_at(phase_ps, 1'b0);
    run(1);
    n = 0;
    while (last_ready_edges < 0 && n < WAIT_EDGES) begin
      run(1);
      n++;
    end
    run(1);  // READY stays up
    pd_phases++;
    n = (last_ready_edges < 0) ? WAIT_EDGES + 1 : last_ready_edges;
    if (last_ready_edges < 0) ready_never++;
    if (n < least)    least    = n;
    if (n > greatest) greatest = n;
  endtask

  // ---------------------------------------------------------------- program
  int words_checked;
  initial begin
    self_test_reference();
    // Power-up: PD high from before the first edge (asserted as an event), clock running, T
    // toggling, released at 1.3 ns in the fifth cycle.
    #1000 pd = 1'b1;
    pd_rises_planned++;
    #3000;  // first rising edge at 4 ns
    pd_sequences++;
    run(4);
    last_ready_edges = -1;
    pd_at(1300, 1'b0);
    run(WAKE + 4);
    note_wake();

    // Both passes with a PD sequence every 1600 words, two rounds of the sequence list.
    while (cursor < 2 * NWORDS) begin
      run(1);
      if (cursor % 1600 == 800) next_sequence();
    end

    // Words not yet compared (applied under PD sequences), one more time.
    run(2);
    for (int w = 0; w < NWORDS; w++) if (!compared[w]) cyc(15'(w));
    run(3);

    // PD phase sweep over the cycle outside [edge - WIN_BEFORE_PS, edge + WIN_AFTER_PS].
    for (int p = WIN_AFTER_PS + PHASE_STEP_PS; p < TCLK_PS - WIN_BEFORE_PS; p += PHASE_STEP_PS)
      sweep_phase(p);

    if (pd_rises_seen != pd_rises_planned)
      $fatal(1, "bench: %0d PD rises planned, %0d seen", pd_rises_planned, pd_rises_seen);
    words_checked = 0;
    for (int w = 0; w < NWORDS; w++) words_checked += compared[w];
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $display("words_checked = %0d", words_checked);
    $display("pd_sequences = %0d", pd_sequences);
    $display("pd_phases = %0d", pd_phases);
    $display("ready_clocks_least = %0d", least);
    $display("ready_clocks_greatest = %0d", greatest);
    $display("ready_never = %0d", ready_never);
    $display("seq_ready_least = %0d", seq_least);
    $display("seq_ready_greatest = %0d", seq_greatest);
    $display("logic_tb_done = 1");
    $finish;
  end

endmodule

`default_nettype wire

// power_tb: the routed gf_backend (6_final.v, the kit's cell models, delays from the typical corner's SDF) fed
// the power row's own input, for the switching activity of the typical power report (flow/power_typ.tcl).
//
// Input: the sine bench's -0.5 dBFS sine, 0.3776 V peak differential at 63/128 of 250 MS/s (123.05 MHz, near
// fs/2), through an ideal 4-bit quantiser (transitions at (k - 8) x 50 mV): T(n) is Vd at rising edge n, applied
// TCQ after that edge (a comparator's CLK-to-T delay, inside the SDC's 0.1 to 1.2 ns). Near fs/2 the sine
// all but inverts from one sample to the next, so T flips between mirrored codes: 9.6 of the 15 bits change
// each clock (0.64 a bit; T8 0.98, T1 and T15 0.23); of sines inside the input range, only the full-scale 0.4 V
// one gives more (0.67 a bit: some 0.02 mW more). With the cells' delays, the encoder's glitches count too.
// PD falls 50 ps before rising edge 1, as on the benches; the VCD covers N_CONV conversions from edge 40.
//
// Checks (the run fails on any): READY rises on rising edge 24 after PD's fall, and D holds the ideal code of
// sample n from the falling edge after rising edge n + 1 (read at rising edge n + 2) for every sample.
`timescale 1ns / 1ps
`default_nettype none

module gf_backend_power_tb;
  localparam real TCLK   = 4.0;
  localparam real TCQ    = 0.5;                       // comparators' CLK rise to T change (ns)
  localparam real AMP    = 0.4 * 0.9440608762859234;  // 0.4 V x 10^(-0.5/20): -0.5 dBFS peak (V)
  localparam real FIN    = 63.0 / 128.0 / TCLK;       // cycles per ns
  localparam real PI     = 3.141592653589793;
  localparam int  N_CONV = 1024;                      // conversions in the VCD
  localparam int  EDGE0  = 40;                        // first dumped rising edge (READY is up by 24)
  localparam int  N_EDGE = EDGE0 + N_CONV;     // the VCD spans N_CONV clocks

  logic        clk = 1'b0;
  logic        pd  = 1'b1;
  logic [15:1] t   = '0;
  wire  [3:0]  d;
  wire         ready;

  gf_backend dut (.clk(clk), .pd(pd), .t(t), .d(d), .ready(ready));

  initial begin
`ifdef GF_SDF
    $sdf_annotate(`GF_SDF, dut);
`endif
  end

  function automatic int code_of(input int n);  // ideal code of the sample on rising edge n
    real vd;
    int  c;
    vd = AMP * $sin(2.0 * PI * FIN * (n * TCLK) + 0.3);
    c  = 0;
    for (int k = 1; k <= 15; k++) if (vd > (k - 8) * 0.05) c++;
    return c;
  endfunction

  function automatic logic [15:1] thermometer(input int c);
    logic [15:1] w;
    for (int k = 1; k <= 15; k++) w[k] = (k <= c);
    return w;
  endfunction

  int edge_n = 0;       // rising edges since PD fell
  int ready_edge = -1;  // the edge after which READY was first seen high
  int errors = 0;
  int toggles = 0;      // T bits changed in the dumped conversions

  // Rising edge n at n x TCLK (n >= 1), falling edges in between.
  initial begin
    #(TCLK / 2.0);
    forever begin
      #(TCLK / 2.0) clk = 1'b1;
      #(TCLK / 2.0) clk = 1'b0;
    end
  end

  initial begin
    #(TCLK - 0.05) pd = 1'b0;  // 50 ps before rising edge 1
  end

  always @(posedge clk) begin
    edge_n <= edge_n + 1;
  end

  always @(posedge clk) begin : p_stimulus
    int n;
    logic [15:1] w;  // the next T word (bits counted one by one: Icarus 13's $countones of an XOR is wrong)
    n = edge_n + 1;  // this edge's number
    // D read in the middle of its window: the code of sample n - 2.
    if (n >= 3 && ready_edge > 0 && d !== 4'(code_of(n - 2))) begin
      if (errors < 10) $display("power_tb: edge %0d: d = %0d, expected %0d", n, d, code_of(n - 2));
      errors++;
    end
    if (n == EDGE0) begin
      $dumpfile(`GF_VCD);
      $dumpvars(0, dut);
    end
    if (n == N_EDGE) begin
      $dumpflush;
      if (ready_edge != 24) begin
        $display("power_tb: READY rose after edge %0d, expected 24", ready_edge);
        errors++;
      end
      $display("power_tb: T toggles per bit per clock = %.4f", real'(toggles) / (15.0 * N_CONV));
      $display("power_tb: %0d conversions dumped, %0d errors", N_CONV, errors);
      if (errors != 0) $fatal(1, "power_tb: the routed netlist does not convert");
      $finish;
    end
    #(TCQ);
    w = thermometer(code_of(n));
    if (n >= EDGE0 && n < EDGE0 + N_CONV) for (int k = 1; k <= 15; k++) toggles += (t[k] != w[k]);
    t = w;
  end

  // READY changes after a rising edge; seen at the falling edge that follows, edge_n is that rising edge's number.
  always @(negedge clk) if (ready === 1'b1 && ready_edge < 0) ready_edge = edge_n;
endmodule

`default_nettype wire

// gf_backend: Gimlet-Flash digital back end (thermometer in, binary out, wake counter).
// Captures T[15:1] on CLK falling, corrects single bubbles (3-input majority), encodes
// to binary (registered into D on the next CLK falling); READY rises WAKE_CLOCKS rising
// CLK edges after PD falls. Budget <= 1 mW at 250 MS/s; assumes T valid <= 1.2 ns after
// CLK rises (ss_cold) and a clock insertion delay < 1 ns (architecture.md, section 3).
//
// Timing (CLK period 4 ns, rising edge = the comparators' sampling edge n):
//   T(n) valid <= 1.2 ns after rising edge n -> captured in t_q on falling edge n (2 ns)
//   -> corrected and encoded -> registered into D on falling edge n+1. D holds the sample
//   of rising edge n from 6 ns to 10 ns after that edge.
//
// Power-down: PD is asynchronous and active high. While PD is high every flop is held in
// reset (asynchronously): D = 0, READY = 0, the capture register reads 0.
// Release: the data flops (t_q, D) leave reset as soon as PD falls and run freely, so D may
// carry codes before READY rises; READY flags them valid (the first flagged code was
// sampled two rising edges before READY's rise). Only the READY path is synchronised.
//
// Wake count: PD's release is synchronised by two flops on CLK rising (sync1, sync2); the
// counter then counts WAKE_CLOCKS-2 more edges, so READY rises right after the
// WAKE_CLOCKS-th rising edge counted from PD's fall (edge 1 = first rising edge after it).
// Window (for the datasheet): if PD falls within sync1's recovery time before a rising
// edge (or its removal time after it), sync1 may miss that edge or go metastable; sync2
// absorbs the metastability and the count becomes WAKE_CLOCKS or WAKE_CLOCKS+1, never
// fewer. Outside [edge - t_rec - skew, edge + t_rem + skew] the count is exactly
// WAKE_CLOCKS; t_rec/t_rem are those of the reset flop chosen by synthesis
// (sg13g2_dfrbp_1), skew is the PD-to-CLK insertion skew inside the macro. In the RTL
// co-simulation the window is only the bridges' delay difference (see the report).
//
// Synthesis: sg13g2_stdcell has positive-edge flops only; the falling-edge flops map to
// them behind a clock inverter. No latches (every always_comb assigns every output).
`timescale 1ns / 1ps
`default_nettype none

module gf_backend #(
    parameter int unsigned WAKE_CLOCKS = 24  // rising CLK edges from PD's fall to READY
) (
    input  wire logic        clk,
    input  wire logic        pd,     // asynchronous, active high
    input  wire logic [15:1] t,      // thermometer, t[k] = 1 when Vd > T_k
    output logic      [3:0]  d,      // binary code, 0 = most negative input
    output logic             ready   // D valid
);

  // Two edges of synchroniser plus at least one counted edge.
  if (WAKE_CLOCKS < 3) begin : g_bad_wake_clocks
    $error("gf_backend: WAKE_CLOCKS must be at least 3");
  end

  // Counter terminal value: sync2 is first high at edge 3, the counter holds j at edge 3+j,
  // so READY is set on edge 3 + (WAKE_CLOCKS - 3) = WAKE_CLOCKS.
  localparam int unsigned LAST = WAKE_CLOCKS - 3;
  localparam int unsigned CW   = (LAST > 0) ? $clog2(LAST + 1) : 1;

  // ---------------------------------------------------------------- data path
  logic [15:1] t_q;    // thermometer captured on CLK falling
  logic [15:1] t_c;    // bubble-corrected thermometer
  logic [16:0] t_ext;  // t_q with the fixed ends t[0] = 1, t[16] = 0
  logic [3:0]  code;   // binary code of t_c

  always_ff @(negedge clk or posedge pd) begin : p_capture
    if (pd) t_q <= '0;
    else    t_q <= t;
  end

  // Single-bubble correction: tc[k] = maj(t[k-1], t[k], t[k+1]).
  always_comb begin : p_bubble
    t_ext = {1'b0, t_q, 1'b1};
    for (int k = 1; k <= 15; k++) begin
      t_c[k] = (t_ext[k-1] & t_ext[k]) | (t_ext[k] & t_ext[k+1]) | (t_ext[k-1] & t_ext[k+1]);
    end
  end

  // Encoder: the number of ones in t_c. Equals the thermometer code for a clean word; for
  // a word the majority could not clean (two adjacent bubbles) the error stays within the
  // number of bubbles, where a one-hot ROM encoder could be off by up to 8 codes.
  always_comb begin : p_encode
    code = '0;
    for (int k = 1; k <= 15; k++) begin
      code = code + {3'b000, t_c[k]};
    end
  end

  always_ff @(negedge clk or posedge pd) begin : p_dout
    if (pd) d <= '0;
    else    d <= code;
  end

  // ---------------------------------------------------------------- wake counter
  logic          sync1, sync2;  // PD-release synchroniser
  logic [CW-1:0] count;         // edges counted after sync2 went high

  always_ff @(posedge clk or posedge pd) begin : p_sync
    if (pd) begin
      sync1 <= 1'b0;
      sync2 <= 1'b0;
    end else begin
      sync1 <= 1'b1;
      sync2 <= sync1;
    end
  end

  always_ff @(posedge clk or posedge pd) begin : p_count
    if (pd) begin
      count <= '0;
      ready <= 1'b0;
    end else if (sync2 && !ready) begin
      if (count == CW'(LAST)) ready <= 1'b1;
      else                    count <= count + 1'b1;
    end
  end

endmodule

`default_nettype wire

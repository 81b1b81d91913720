// gf_backend_cosim: gf_backend behind one input and one output vector, for ngspice d_cosim.
// vlnggen (ngspice's Verilator script) orders ports by its own rule, so the wrapper has one
// vector each way; d_cosim maps its bit lists MSB first:
//   d_in  [din16 din15 din14 .. din0] = [PD CLK T15 .. T1]
//   d_out [dout4 dout3 .. dout0]      = [READY D3 D2 D1 D0]
`timescale 1ns / 1ps
`default_nettype none

module gf_backend_cosim (
    input  wire logic [16:0] din,   // {pd, clk, t[15:1]}
    output logic      [4:0]  dout   // {ready, d[3:0]}
);

  gf_backend #(.WAKE_CLOCKS(24)) u_backend (
      .clk  (din[15]),
      .pd   (din[16]),
      .t    (din[14:0]),
      .d    (dout[3:0]),
      .ready(dout[4])
  );

endmodule

`default_nettype wire

// Single-vector wrapper of sar_ctrl for ngspice's d_cosim.
`timescale 1ns/1ps

module sar_ctrl_cosim (
  input  logic [13:0] din,      // {clk, rst_n, tm, q, dtest[9:0]}
  output logic [38:0] dout_all  // {up[12:0], dn[12:0], smp, cclk, eoc, dout[9:0]}
);

  logic [12:0] up;
  logic [12:0] dn;
  logic        smp;
  logic        cclk;
  logic        eoc;
  logic [9:0]  dout;

  sar_ctrl control (
    .clk   (din[13]),
    .rst_n (din[12]),
    .tm    (din[11]),
    .q     (din[10]),
    .dtest (din[9:0]),
    .up    (up),
    .dn    (dn),
    .smp   (smp),
    .cclk  (cclk),
    .eoc   (eoc),
    .dout  (dout)
  );

  assign dout_all = {up, dn, smp, cclk, eoc, dout};

endmodule

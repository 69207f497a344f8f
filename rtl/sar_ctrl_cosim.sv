// Wrapper of sar_ctrl for ngspice's d_cosim, with one input vector and two output vectors.
`timescale 1ns/1ps

module sar_ctrl_cosim (
  input  logic [13:0] din,    // {clk, rst_n, tm, q, dtest[9:0]}
  output logic [25:0] drive,  // {up[12:0], dn[12:0]}
  output logic [12:0] pins    // {smp, cclk, eoc, dout[9:0]}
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

  // Two output vectors: the Icarus bridge of d_cosim stalls on a vector wider than 32 bits.
  assign drive = {up, dn};
  assign pins  = {smp, cclk, eoc, dout};

`ifdef DUMP_VCD
  // Activity for OpenSTA's power report, written in the run folder.
  initial begin
    $dumpfile("sar_ctrl.vcd");
    $dumpvars(0, control);
  end
`endif

endmodule

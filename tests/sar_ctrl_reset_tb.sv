// Reset test of sar_ctrl: from the simulator's unknown start, no output may be unknown once reset is applied.
`timescale 1ns/1ps

module sar_ctrl_reset_tb;

  localparam real PERIOD_NS    = 1.0e3 / 0.96;
  localparam real HIGH_NS      = 0.45 * PERIOD_NS;
  localparam real LOW_NS       = PERIOD_NS - HIGH_NS;
  localparam real DECISION_NS  = 200.0;
  localparam int  FRAME        = 12;
  localparam int  RESET_CYCLES = 4;
  localparam int  OUTPUTS      = 39;

  logic        clk = 1'b0;
  logic        rst_n;                // unknown until reset is applied
  logic        tm    = 1'b0;
  logic        q;                    // unknown until the first decision
  logic [9:0]  dtest = 10'd700;
  logic [12:0] up;
  logic [12:0] dn;
  logic        smp;
  logic        cclk;
  logic        eoc;
  logic [9:0]  dout;

  sar_ctrl dut (
    .clk   (clk),
    .rst_n (rst_n),
    .tm    (tm),
    .q     (q),
    .dtest (dtest),
    .up    (up),
    .dn    (dn),
    .smp   (smp),
    .cclk  (cclk),
    .eoc   (eoc),
    .dout  (dout)
  );

  always begin
    #(LOW_NS)  clk = 1'b1;
    #(HIGH_NS) clk = 1'b0;
  end

  // Comparator stand-in with a fixed pattern of decisions
  int decisions = 0;

  always @(posedge cclk) if (cclk === 1'b1) begin
    q <= #(DECISION_NS) (decisions % 3 == 1) ^ (decisions % 7 == 2);
    decisions++;
  end

  // UNKNOWN OUTPUT BITS
  logic [OUTPUTS-1:0] outputs;
  logic [OUTPUTS-1:0] unknown = '0;
  bit                 watching = 1'b0;
  int                 samples = 0;

  assign outputs = {up, dn, smp, cclk, eoc, dout};

  task automatic note_unknown;
    if (!watching) return;
    samples++;
    for (int bit_index = 0; bit_index < OUTPUTS; bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
        unknown[bit_index] = 1'b1;
  endtask

  function automatic string output_name(input int bit_index);
    if (bit_index < 10)      output_name = $sformatf("dout[%0d]", bit_index);
    else if (bit_index == 10) output_name = "eoc";
    else if (bit_index == 11) output_name = "cclk";
    else if (bit_index == 12) output_name = "smp";
    else if (bit_index < 26) output_name = $sformatf("dn[%0d]", bit_index - 13);
    else                     output_name = $sformatf("up[%0d]", bit_index - 26);
  endfunction

  always @(posedge clk) begin
    #(HIGH_NS / 2.0);
    note_unknown();
  end

  always @(negedge clk) begin
    #(LOW_NS / 2.0);
    note_unknown();
  end

  // SEQUENCE
  // Watching starts after the first rising edge in reset, since the comparator-clock gate is
  // reset synchronously so that reset never cuts a pulse short.
  initial begin
    int count;

    #(LOW_NS / 2.0) rst_n = 1'b0;
    @(posedge clk);
    watching = 1'b1;
    repeat (RESET_CYCLES - 1) @(posedge clk);
    #(HIGH_NS / 3.0) rst_n = 1'b1;

    repeat (3 * FRAME) @(posedge clk);
    #(HIGH_NS / 3.0) tm = 1'b1;
    repeat (3 * FRAME) @(posedge clk);
    #(HIGH_NS / 3.0) tm = 1'b0;
    repeat (2 * FRAME) @(posedge clk);
    watching = 1'b0;

    count = 0;
    for (int bit_index = 0; bit_index < OUTPUTS; bit_index++)
      if (unknown[bit_index]) begin
        count++;
        $display("unknown after reset: %s", output_name(bit_index));
      end
    $display("sar_ctrl_reset_tb: samples = %0d unknown_outputs = %0d", samples, count);
    $display("sar_ctrl_reset_tb: finished");
    $finish;
  end

endmodule

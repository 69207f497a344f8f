// Conversion control and test mode of the donut-sar SAR ADC.
module sar_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        tm,
  input  logic        q,
  input  logic [9:0]  dtest,
  output logic [12:0] up,
  output logic [12:0] dn,
  output logic        smp,
  output logic        cclk,
  output logic        eoc,
  output logic [9:0]  dout
);

  localparam logic [3:0] LAST_CYCLE = 4'd11;

  // Segments j < level, as a 7-bit mask
  function automatic logic [6:0] below(input logic [2:0] level);
    for (int j = 0; j < 7; j++)
      below[j] = (3'(j) < level);
  endfunction

  // RESET SYNCHRONISER
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // FRAME COUNTER
  logic [3:0] cycle;       // cycle of the frame, 0 to 11
  logic [3:0] cycle_next;

  assign cycle_next = (cycle == LAST_CYCLE) ? 4'd0 : cycle + 4'd1;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) cycle <= 4'd0;
    else          cycle <= cycle_next;

  // SAMPLING
  // smp is held high in reset so the sampler tracks, and the first frame after
  // release starts at cycle 1.
  logic sample_window;     // cycles 0 and 1
  logic sample_end;        // falling edge of cycle 1

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) sample_window <= 1'b1;
    else          sample_window <= (cycle_next <= 4'd1);

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) sample_end <= 1'b0;
    else          sample_end <= (cycle == 4'd1);

  assign smp = sample_window & ~sample_end;

  // COMPARATOR CLOCK
  // The gate register changes only on the rising edge, so only while clk is
  // high, and its reset is synchronous so that rst_n never cuts a pulse short.
  logic decide;

  /* verilator lint_off SYNCASYNCNET */
  always_ff @(posedge clk)
    decide <= reset_n && (cycle_next >= 4'd2);
  /* verilator lint_on SYNCASYNCNET */

  assign cclk = ~clk & decide;

  // TEST-MODE CODE
  logic [9:0]  test_code;
  logic        test_negative;
  logic [8:0]  test_magnitude;
  logic [6:0]  test_segments;

  assign test_code      = (dtest == 10'd0) ? 10'd1 : dtest;
  assign test_negative  = ~test_code[9];
  assign test_magnitude = test_negative ? 9'(10'd512 - test_code) : test_code[8:0];
  assign test_segments  = below(test_magnitude[8:6]);

  // RESULT READ BACK FROM THE DAC
  // Every element of a normal frame has moved by its decision at cycle 11, so
  // the result is decoded from the DAC registers rather than stored twice.
  logic       test_frame;  // tm taken at cycle 0
  logic [2:0] thermometer;
  logic [9:1] result;

  assign thermometer[2] = dn[9];
  assign thermometer[1] = thermometer[2] ? dn[11] : dn[7];
  assign thermometer[0] = dn[6 + {thermometer[2:1], 1'b0}];
  assign result         = {thermometer, dn[5:0]};

  // FRAME
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      test_frame <= 1'b0;
      eoc        <= 1'b0;
      dout       <= 10'd0;
      up         <= 13'd0;
      dn         <= 13'd0;
    end else begin
      eoc <= (cycle_next == 4'd0);

      case (cycle_next)
        // decision 0 and the frame's result
        4'd0: begin
          dout       <= test_frame ? {9'd0, q} : {result, q};
          test_frame <= tm;
          up         <= 13'd0;
          dn         <= 13'd0;
        end

        4'd1: ;

        4'd2: if (test_frame) begin
          up <= test_negative  ? {test_segments, test_magnitude[5:0]} : 13'd0;
          dn <= !test_negative ? {test_segments, test_magnitude[5:0]} : 13'd0;
        end

        // decisions 9 to 1, each followed by one DAC step
        default: if (test_frame) begin
          dout <= {9'd0, q};
        end else begin
          case (cycle_next)
            4'd3: begin
              dn[12:6] <= below({q, 2'b00});
              up[12:6] <= ~below({q, 2'b11});
            end
            4'd4: begin
              dn[12:6] <= below({thermometer[2], q, 1'b0});
              up[12:6] <= ~below({thermometer[2], q, 1'b1});
            end
            4'd5: begin
              dn[12:6] <= below({thermometer[2:1], q});
              up[12:6] <= ~below({thermometer[2:1], q});
            end
            default: begin
              dn[11 - cycle_next] <= q;
              up[11 - cycle_next] <= ~q;
            end
          endcase
        end
      endcase
    end

endmodule

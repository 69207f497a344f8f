// Self-checking testbench of sar_ctrl, converting through a charge model of the arrays.
`timescale 1ns/1ps

module sar_ctrl_tb;

  // CLOCK AND MODEL
  localparam real PERIOD_NS   = 1.0e3 / 0.96;
  localparam real HIGH_NS     = 0.45 * PERIOD_NS;
  localparam real LOW_NS      = PERIOD_NS - HIGH_NS;
  localparam real DECISION_NS = 200.0;           // cclk rising to q
  localparam real VREF        = 1.5;
  localparam real VCM         = 0.75;
  localparam real LSB         = 2.0 * VREF / 1024.0;
  localparam real UNITS       = 512.0;           // 511 switched units and the dummy
  localparam real NOISE_LSB   = 1.0;             // comparator noise in test frames, peak
  localparam real VOLT_TOLERANCE = 1.0e-9;
  localparam real TIME_TOLERANCE = 0.01;
  localparam int  FRAME        = 12;
  localparam int  DECISIONS    = 10;
  localparam int  ALIGN_CYCLES = 2 * FRAME;
  localparam int  CYCLE_LIMIT  = 60000;
  localparam int  SHOWN_FAILURES = 40;

  localparam int SWEEP  = 0;
  localparam int RANDOM = 1;
  localparam int TEST   = 2;
  localparam int TOGGLE = 3;

  logic        clk   = 1'b0;
  logic        rst_n = 1'b0;
  logic        tm    = 1'b0;
  logic        q     = 1'b0;
  logic [9:0]  dtest = 10'd512;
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

  // RESULTS
  int checks   = 0;
  int failures = 0;

  // Frame position as seen by the testbench, anchored at the first sampling instant after reset
  bit  aligned     = 1'b0;
  int  cycle       = 0;
  bit  first_frame = 1'b0;
  bit  test_frame  = 1'b0;
  int  frames      = 0;              // frames closed since the start
  int  results     = 0;              // frames closed since the last reset
  int  total_cycles = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= SHOWN_FAILURES)
        $display("FAIL at %0.3f us, frame %0d cycle %0d: %s", $realtime / 1.0e3, frames, cycle, what);
    end
  endtask

  task automatic finish_run;
    $display("sar_ctrl_tb: checks = %0d failures = %0d", checks, failures);
    $display("sar_ctrl_tb: finished");
    $finish;
  endtask

  // RANDOM DRAWS
  integer seed = 7;

  function automatic real uniform;
    uniform = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
  endfunction

  function automatic int pick(input int low, input int high);
    pick = low + $rtoi(uniform() * (high - low + 1));
  endfunction

  // ARRAYS AND COMPARATOR
  real vinp = VCM;
  real vinn = VCM;
  real charge_p = 0.0;               // top-plate charge, units times volts
  real charge_n = 0.0;
  real sampled  = 0.0;               // differential input at the sampling instant

  function automatic real weight(input int element);
    weight = (element < 6) ? (1 << element) : 64;
  endfunction

  // The N side takes up and dn swapped, and both or neither leave the element at VCM.
  function automatic real bottom(input bit n_side, input int element);
    logic to_vref;
    logic to_ground;
    to_vref   = n_side ? dn[element] : up[element];
    to_ground = n_side ? up[element] : dn[element];
    if (to_vref === 1'b1 && to_ground === 1'b0)      bottom = VREF;
    else if (to_ground === 1'b1 && to_vref === 1'b0) bottom = 0.0;
    else                                             bottom = VCM;
  endfunction

  function automatic real bottom_charge(input bit n_side);
    bottom_charge = VCM;             // dummy unit
    for (int element = 0; element < 13; element++)
      bottom_charge += weight(element) * bottom(n_side, element);
  endfunction

  function automatic real top(input bit n_side);
    if (smp !== 1'b0)
      top = n_side ? vinn : vinp;
    else
      top = ((n_side ? charge_n : charge_p) + bottom_charge(n_side)) / UNITS;
  endfunction

  function automatic logic [9:0] ideal_code(input real vdiff);
    int code;
    code = 512 + $rtoi($floor(vdiff / LSB));
    if (code < 0)    code = 0;
    if (code > 1023) code = 1023;
    ideal_code = code[9:0];
  endfunction

  function automatic int held_code;
    held_code = dtest;
    if (held_code == 0) held_code = 1;
  endfunction

  // Inputs sit at least 0.001 LSB from a code boundary, so the model never decides a tie.
  task automatic apply_input(input int position);
    real vdiff;
    real common;
    vdiff  = (position + 0.001 + 0.998 * uniform()) * LSB;
    common = VCM + 0.05 * (2.0 * uniform() - 1.0);
    vinp   = common + vdiff / 2.0;
    vinn   = common - vdiff / 2.0;
  endtask

  // FRAME BOOKKEEPING
  logic [9:0] expected_dout;
  bit         dout_known = 1'b0;
  int         test_code  = 512;
  logic       decision   = 1'b0;
  int         cclk_rises;
  int         smp_rises;
  int         smp_falls;
  int         eoc_rises;
  int         departures [0:6];
  int         level [0:12];          // P-side level of each element: 1 VREF, 0 VCM, -1 ground

  task automatic open_frame;
    cclk_rises = 0;
    smp_rises  = 0;
    smp_falls  = 0;
    eoc_rises  = 0;
    for (int segment = 0; segment < 7; segment++)
      departures[segment] = 0;
  endtask

  task automatic close_frame;
    check(cclk_rises == DECISIONS,
          $sformatf("%0d comparator clocks in the frame, expected %0d", cclk_rises, DECISIONS));
    check(smp_falls == 1, $sformatf("%0d sampling instants in the frame", smp_falls));
    check(smp_rises == (first_frame ? 0 : 1), $sformatf("smp rose %0d times in the frame", smp_rises));
    check(eoc_rises == (first_frame ? 0 : 1), $sformatf("EOC rose %0d times in the frame", eoc_rises));
    for (int segment = 0; segment < 7; segment++)
      check(departures[segment] <= 1,
            $sformatf("segment e%0d left VCM %0d times", segment + 6, departures[segment]));

    expected_dout = test_frame ? {9'd0, decision} : ideal_code(sampled);
    dout_known    = 1'b1;
    frames++;
    results++;
  endtask

  always @(posedge clk) begin
    total_cycles++;
    if (total_cycles > CYCLE_LIMIT) begin
      check(1'b0, "cycle limit reached");
      finish_run();
    end

    if (aligned) begin
      cycle = (cycle + 1) % FRAME;
      if (cycle == 0) begin
        close_frame();
        first_frame = 1'b0;
        test_frame  = tm;
        open_frame();
      end else if (cycle == 2 && test_frame) begin
        test_code = held_code();
      end else if (cycle >= 3 && test_frame) begin
        expected_dout = {9'd0, decision};
      end
    end
  end

  // The frame that follows a reset is a conversion, whatever TM.
  task automatic align;
    aligned     = 1'b1;
    cycle       = 1;
    first_frame = 1'b1;
    test_frame  = 1'b0;
    results     = 0;
    open_frame();
  endtask

  always @(negedge smp) begin
    charge_p = UNITS * vinp - bottom_charge(1'b0);
    charge_n = UNITS * vinn - bottom_charge(1'b1);
    sampled  = vinp - vinn;
    if (!aligned && rst_n === 1'b1) begin
      check(clk === 1'b0, "first sampling instant after reset is off a falling clock edge");
      align();
    end else if (aligned) begin
      check(cycle == 1 && clk === 1'b0, "sampling instant off the falling edge of cycle 1");
    end
    if (aligned)
      smp_falls++;
  end

  always @(posedge smp) if (aligned) smp_rises++;
  always @(posedge eoc) if (aligned) eoc_rises++;

  // RESET
  int reset_edges = 0;               // rising clock edges since reset was asserted

  always @(negedge rst_n) begin
    aligned     = 1'b0;
    dout_known  = 1'b0;
    reset_edges = 0;
  end

  always @(posedge clk) if (rst_n === 1'b0) reset_edges++;

  // COMPARATOR
  realtime cclk_rise_time = 0;
  bit      cclk_pulse     = 1'b0;

  always @(posedge cclk) if (cclk === 1'b1) begin
    real residue;
    real held;
    real noise;

    cclk_rise_time = $realtime;
    cclk_pulse     = 1'b1;
    residue        = top(1'b0) - top(1'b1);
    noise          = 0.0;

    if (rst_n === 1'b0) begin
      check(reset_edges == 0, "comparator clock started after a clock edge in reset");
    end else if (!aligned) begin
      check(1'b0, "comparator clock outside a frame");
    end else begin
      cclk_rises++;
      check(smp === 1'b0, "decision during sampling");
      if (test_frame) begin
        held = sampled - (test_code - 512) * LSB;
        check(residue - held < VOLT_TOLERANCE && held - residue < VOLT_TOLERANCE,
              $sformatf("DAC off DTEST %0d: residue %0.6f V, expected %0.6f V", test_code,
                        residue, held));
        noise = NOISE_LSB * LSB * (2.0 * uniform() - 1.0);
      end
    end

    decision = (residue + noise > 0.0);
    q <= #(DECISION_NS) decision;
  end

  always @(negedge cclk) if (cclk_pulse) begin
    cclk_pulse = 1'b0;
    check($realtime - cclk_rise_time > LOW_NS - TIME_TOLERANCE &&
          $realtime - cclk_rise_time < LOW_NS + TIME_TOLERANCE,
          $sformatf("comparator clock pulse of %0.3f ns, expected %0.3f ns",
                    $realtime - cclk_rise_time, LOW_NS));
  end

  // STIMULUS
  int scenario   = SWEEP;
  int sweep_code = -4;
  int test_index = 0;
  int test_codes [0:109];

  task automatic stimulate(input bit high);
    if (scenario == TOGGLE) begin
      if (uniform() < 0.2) tm = ~tm;
      if (uniform() < 0.1) dtest = pick(0, 1023);
    end

    if (high && cycle == 0) begin
      if (scenario == TEST)
        dtest = test_codes[(test_index++ / 3) % 110];
      if (scenario == SWEEP)
        apply_input(sweep_code++ - 512);
      else if (test_frame && uniform() < 0.7)
        apply_input(held_code() - 512 + pick(-2, 1));
      else
        apply_input(pick(-8, 1031) - 512);
    end

    // A new input once the sample is held, which the conversion must not see
    if (!high && cycle == 1)
      apply_input(pick(-8, 1031) - 512);
  endtask

  // PHASE CHECKS
  event sample_done;
  bit   sample_high;

  task automatic sample(input bit high);
    sample_high = high;

    for (int element = 0; element < 13; element++) begin
      int now;
      now = (up[element] === 1'b1 && dn[element] !== 1'b1) ? 1 :
            (dn[element] === 1'b1 && up[element] !== 1'b1) ? -1 : 0;
      if (aligned && element >= 6 && now != 0 && now != level[element])
        departures[element - 6]++;
      level[element] = now;
    end

    if (aligned) begin
      check((^{up, dn, smp, cclk, eoc, dout}) !== 1'bx,
            $sformatf("unknown output: up %b dn %b smp %b cclk %b EOC %b DOUT %b",
                      up, dn, smp, cclk, eoc, dout));
      check(smp === (cycle == 0 || (cycle == 1 && high)),
            $sformatf("smp %b in the %s phase", smp, high ? "high" : "low"));
      check(cclk === (!high && cycle >= 2),
            $sformatf("cclk %b in the %s phase", cclk, high ? "high" : "low"));
      check(eoc === (cycle == 0 && results > 0), $sformatf("EOC %b", eoc));
      if (cycle <= 1)
        check(up === 13'd0 && dn === 13'd0,
              $sformatf("elements off VCM while sampling: up %b dn %b", up, dn));
      if (dout_known)
        check(dout === expected_dout,
              $sformatf("DOUT %0d, expected %0d", dout, expected_dout));
      stimulate(high);
    end

    -> sample_done;
  endtask

  always @(posedge clk) begin
    #(HIGH_NS / 2.0);
    sample(1'b1);
  end

  always @(negedge clk) begin
    #(LOW_NS / 2.0);
    sample(1'b0);
  end

  // SEQUENCE
  task automatic run_frames(input int count);
    int target;
    target = frames + count;
    while (frames < target) @(sample_done);
  endtask

  task automatic wait_aligned;
    int waited;
    waited = 0;
    while (!aligned && waited < 2 * ALIGN_CYCLES) begin
      @(sample_done);
      waited++;
    end
    if (!aligned) begin
      check(1'b0, "no sampling instant after reset release");
      finish_run();
    end
  endtask

  task automatic wait_phase(input int at_cycle, input bit high);
    do @(sample_done); while (!(aligned && cycle == at_cycle && sample_high == high));
  endtask

  task automatic reset_and_release(input int hold_cycles);
    rst_n = 1'b0;
    repeat (hold_cycles) @(posedge clk);
    #(HIGH_NS / 3.0) rst_n = 1'b1;
    wait_aligned();
  endtask

  initial begin
    test_codes[0] = 0;
    test_codes[1] = 512;
    test_codes[2] = 1023;
    test_codes[3] = 1;
    test_codes[4] = 511;
    test_codes[5] = 513;
    test_codes[6] = 1022;
    test_codes[7] = 448;
    test_codes[8] = 575;
    test_codes[9] = 64;
    for (int index = 10; index < 110; index++)
      test_codes[index] = pick(0, 1023);

    apply_input(0);
    repeat (3) @(posedge clk);
    #(HIGH_NS / 3.0) rst_n = 1'b1;
    wait_aligned();

    // every code and both clipped ends
    scenario = SWEEP;
    run_frames(1032);

    scenario = RANDOM;
    run_frames(500);

    scenario = TEST;
    tm = 1'b1;
    run_frames(3 * 110 + 2);

    // TM and DTEST change at random points of the frame
    scenario = TOGGLE;
    run_frames(600);

    // reset in each phase of each cycle, with TM low and high
    scenario = RANDOM;
    for (int at_cycle = 0; at_cycle < FRAME; at_cycle++)
      for (int high = 0; high < 2; high++) begin
        tm = (at_cycle + high) % 3 == 0;
        run_frames(1);
        wait_phase(at_cycle, high);
        #(0.8 * uniform() * (high ? HIGH_NS : LOW_NS) / 2.0);
        reset_and_release(1 + (at_cycle + high) % 4);
        run_frames(3);
      end

    scenario = TOGGLE;
    run_frames(100);

    finish_run();
  end

endmodule

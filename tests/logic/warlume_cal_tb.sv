`timescale 1ns/1ps

module warlume_cal_tb;

  localparam int HALF_PERIOD = 500;
  localparam int SETTLE = 150;
  localparam int HISTORY = 64;
  localparam int DONE_EDGE = 48;

  logic       clk;
  logic       rst_n;
  logic       en;
  logic       det;
  logic       test_mode;
  logic       test_force;
  logic [5:0] test_code;
  logic       bias_en;
  logic       cal;
  logic       hold;
  logic       pol;
  logic [4:0] mag;
  logic       half;
  logic       hpol;
  logic       done;
  logic [5:0] code;

  int failures = 0;
  int checker_failures = 0;
  bit checker_mode = 0;
  bit x_armed = 0;

  warlume_cal dut (
      .clk(clk),
      .rst_n(rst_n),
      .en(en),
      .det(det),
      .test_mode(test_mode),
      .test_force(test_force),
      .test_code(test_code),
      .bias_en(bias_en),
      .cal(cal),
      .hold(hold),
      .pol(pol),
      .mag(mag),
      .half(half),
      .hpol(hpol),
      .done(done),
      .code(code)
  );

  // behavioural amplifier, offset and trim in LSB, positive pulls cmp high
  real  offset = 0.0;
  real  trim;
  logic cmp_target;
  logic cmp = 1'b0;

  always @(offset or pol or mag or half or hpol) begin
    trim = (pol ? -1.0 : 1.0) * mag + (half ? (hpol ? -0.5 : 0.5) : 0.0);
    cmp_target = (offset + trim) > 0.0;
  end

  always @(cmp_target)
    cmp <= #(SETTLE) cmp_target;

  // flip detector, the nand2 of the top
  assign #1 det = ~(cmp & cal);

  // clock, unknown until the first reset check
  initial begin
    clk = 1'bx;
    #10 clk = 1'b0;
    forever #(HALF_PERIOD) clk = ~clk;
  end

  // edge numbering, edge 0 is the first rising edge with en and rst_n high
  int edge_index = -1;

  always @(posedge clk)
    edge_index <= (en === 1'b1 && rst_n === 1'b1) ? edge_index + 1 : -1;

  // output state after each edge, read half a period later
  logic       bias_history[HISTORY];
  logic       cal_history[HISTORY];
  logic       hold_history[HISTORY];
  logic       pol_history[HISTORY];
  logic [4:0] mag_history[HISTORY];
  logic       half_history[HISTORY];
  logic       done_history[HISTORY];

  always @(negedge clk) begin
    if (edge_index >= 0 && edge_index < HISTORY) begin
      bias_history[edge_index] = bias_en;
      cal_history[edge_index] = cal;
      hold_history[edge_index] = hold;
      pol_history[edge_index] = pol;
      mag_history[edge_index] = mag;
      half_history[edge_index] = half;
      done_history[edge_index] = done;
    end
  end

  // unknown outputs
  wire [22:0] outputs = {bias_en, cal, hold, pol, mag, half, hpol, done, code};

  always @(outputs) begin
    if (x_armed && $isunknown(outputs)) begin
      failures++;
      $display("FAIL %0t ns: unknown output %b", $time, outputs);
    end
  end

  task automatic check(input string what, input logic [31:0] got, input logic [31:0] want);
    if (got !== want) begin
      if (checker_mode) begin
        checker_failures++;
        $display("checker test, mismatch reported as it must be: %s: got %0d, expected %0d",
                 what, got, want);
      end else begin
        failures++;
        $display("FAIL %s: got %0d, expected %0d", what, got, want);
      end
    end
  endtask

  task automatic check_real(input string what, input real got, input real want);
    if (got > want + 1e-9 || got < want - 1e-9) begin
      failures++;
      $display("FAIL %s: got %f, expected %f", what, got, want);
    end
  endtask

  task automatic check_reset_state(input string what);
    check({what, " hold"}, hold, 1);
    check({what, " bias_en"}, bias_en, 0);
    check({what, " cal"}, cal, 0);
    check({what, " done"}, done, 0);
    check({what, " code"}, code, 0);
    check({what, " half"}, half, 0);
    check({what, " hpol"}, hpol, 0);
  endtask

  // schedule of one run, checked edge by edge
  function automatic int expected_mag(input int edge_number, input int flip_code);
    int applied;
    applied = (edge_number <= 10) ? 0 : edge_number - 10;
    if (applied > 31)
      applied = 31;
    if (flip_code >= 0 && edge_number >= flip_code + 12)
      return flip_code;
    return applied;
  endfunction

  task automatic check_schedule(input string what, input logic want_pol, input int flip_code);
    for (int e = 0; e <= DONE_EDGE + 1; e++) begin
      string at;
      at = $sformatf("%s after edge %0d", what, e);
      check({at, " bias_en"}, bias_history[e], e >= 2);
      check({at, " hold"}, hold_history[e], (e < 2) || (e >= 9 && e < 44));
      check({at, " cal"}, cal_history[e], e >= 9 && e < 44);
      check({at, " pol"}, pol_history[e], (e >= 10) ? want_pol : 1'b0);
      check({at, " mag"}, mag_history[e], expected_mag(e, flip_code));
      check({at, " half"}, half_history[e], e >= 43);
      check({at, " done"}, done_history[e], e >= DONE_EDGE);
    end
  endtask

  task automatic enable_at_mid_cycle;
    @(negedge clk);
    #137 en = 1'b1;
  endtask

  // one calibration from en rising, the offset may move once after the sign decision
  task automatic calibrate(input string what, input real decision_offset, input real search_offset,
                           input logic want_pol, input int want_mag, input logic want_hpol,
                           input int flip_code);
    real residual;

    @(negedge clk);
    en = 1'b0;
    offset = decision_offset;
    repeat (3) @(negedge clk);
    check_reset_state({what, " before enable"});

    enable_at_mid_cycle();
    wait (edge_index == 10);
    @(negedge clk);
    offset = search_offset;
    wait (edge_index == DONE_EDGE + 2);
    @(negedge clk);

    check_schedule(what, want_pol, flip_code);
    check({what, " pol"}, pol, want_pol);
    check({what, " mag"}, mag, want_mag);
    check({what, " half"}, half, 1);
    check({what, " hpol"}, hpol, want_hpol);
    check({what, " code"}, code, {want_pol, want_mag[4:0]});

    residual = search_offset + trim;
    if (flip_code >= 0) begin
      if (residual > 0.5 || residual < -0.5) begin
        failures++;
        $display("FAIL %s: residual %f LSB", what, residual);
      end
    end else begin
      check_real({what, " residual"}, residual,
                 search_offset > 0.0 ? search_offset - 31.5 : search_offset + 31.5);
    end
  endtask

  initial begin
    string what;

    // power-up with every input unknown and rst_n low
    rst_n = 1'bx;
    en = 1'bx;
    test_mode = 1'bx;
    test_force = 1'bx;
    test_code = 6'bxxxxxx;
    force det = 1'bx;
    #1 rst_n = 1'b0;
    #1 x_armed = 1;
    if ($isunknown(outputs)) begin
      failures++;
      $display("FAIL unknown output in reset with unknown inputs: %b", outputs);
    end
    check_reset_state("reset with unknown inputs");
    repeat (3) @(negedge clk);
    if ($isunknown(outputs)) begin
      failures++;
      $display("FAIL unknown output in reset with a running clock: %b", outputs);
    end
    check_reset_state("reset with a running clock");

    // en already high when rst_n is released
    release det;
    en = 1'b1;
    test_mode = 1'b0;
    test_force = 1'b0;
    test_code = 6'd0;
    offset = 15.5;
    repeat (3) @(negedge clk);
    check_reset_state("en high, rst_n low");
    #250 rst_n = 1'b1;
    wait (edge_index == DONE_EDGE + 2);
    @(negedge clk);
    check_schedule("power-up with en high", 1'b1, 16);
    check("power-up with en high code", code, {1'b1, 5'd16});

    // first flipping code is held, both signs
    calibrate("flip at 0, positive", 0.25, -0.25, 1'b1, 0, 1'b0, 0);
    calibrate("flip at 0, negative", -0.25, 0.25, 1'b0, 0, 1'b1, 0);
    calibrate("flip at 1, positive", 0.5, 0.5, 1'b1, 1, 1'b0, 1);
    calibrate("flip at 1, negative", -0.5, -0.5, 1'b0, 1, 1'b1, 1);
    calibrate("flip at 15, positive", 14.5, 14.5, 1'b1, 15, 1'b0, 15);
    calibrate("flip at 15, negative", -14.5, -14.5, 1'b0, 15, 1'b1, 15);
    calibrate("flip at 16, positive", 15.5, 15.5, 1'b1, 16, 1'b0, 16);
    calibrate("flip at 16, negative", -15.5, -15.5, 1'b0, 16, 1'b1, 16);
    calibrate("flip at 16 near the edge, positive", 15.9, 15.9, 1'b1, 16, 1'b0, 16);
    calibrate("flip at 31, positive", 30.5, 30.5, 1'b1, 31, 1'b0, 31);
    calibrate("flip at 31, negative", -30.5, -30.5, 1'b0, 31, 1'b1, 31);

    // no flip, half step in the held direction
    calibrate("no flip, positive", 31.75, 31.75, 1'b1, 31, 1'b1, -1);
    calibrate("no flip, negative", -31.75, -31.75, 1'b0, 31, 1'b0, -1);
    calibrate("far out of range, positive", 40.0, 40.0, 1'b1, 31, 1'b1, -1);
    calibrate("far out of range, negative", -40.0, -40.0, 1'b0, 31, 1'b0, -1);

    // en falling mid-sequence resets at once
    @(negedge clk);
    en = 1'b0;
    offset = -15.5;
    repeat (2) @(negedge clk);
    enable_at_mid_cycle();
    wait (edge_index == 20);
    #300 en = 1'b0;
    #2 check_reset_state("en falling at edge 20");
    repeat (2) @(negedge clk);
    check_reset_state("en low after edge 20");
    enable_at_mid_cycle();
    wait (edge_index == DONE_EDGE + 2);
    @(negedge clk);
    check_schedule("calibration after en fell", 1'b0, 16);
    check("calibration after en fell code", code, {1'b0, 5'd16});

    // rst_n falling mid-sequence and after done
    @(negedge clk);
    en = 1'b0;
    @(negedge clk);
    enable_at_mid_cycle();
    wait (edge_index == 30);
    #300 rst_n = 1'b0;
    #2 check_reset_state("rst_n falling at edge 30");
    repeat (2) @(negedge clk);
    #250 rst_n = 1'b1;
    wait (edge_index == DONE_EDGE + 2);
    @(negedge clk);
    check_schedule("calibration after rst_n fell", 1'b0, 16);
    #300 rst_n = 1'b0;
    #2 check_reset_state("rst_n falling after done");
    @(negedge clk);
    #250 rst_n = 1'b1;

    // force, release, calibrated code returns
    calibrate("before force", 15.5, 15.5, 1'b1, 16, 1'b0, 16);
    test_mode = 1'b1;
    test_code = {1'b0, 5'd21};
    repeat (3) @(negedge clk);
    check("test_mode alone code", code, {1'b1, 5'd16});
    test_force = 1'b1;
    repeat (3) @(negedge clk);
    check("forced code", code, {1'b0, 5'd21});
    check("forced pol", pol, 0);
    check("forced mag", mag, 21);
    check("forced half", half, 0);
    check("forced done", done, 1);
    test_code = {1'b1, 5'd5};
    repeat (3) @(negedge clk);
    check("forced code changed", code, {1'b1, 5'd5});
    test_force = 1'b0;
    repeat (3) @(negedge clk);
    check("released code", code, {1'b1, 5'd16});
    check("released half", half, 1);
    check("released hpol", hpol, 0);
    test_force = 1'b1;
    repeat (3) @(negedge clk);
    check("forced again code", code, {1'b1, 5'd5});
    test_mode = 1'b0;
    repeat (3) @(negedge clk);
    check("test_mode low code", code, {1'b1, 5'd16});
    check("test_mode low half", half, 1);
    test_force = 1'b0;

    // the checker must report a wrong expectation, outside the failure count
    checker_mode = 1;
    calibrate("deliberately wrong expectation", 15.5, 15.5, 1'b1, 17, 1'b0, 16);
    checker_mode = 0;
    if (checker_failures == 0) begin
      failures++;
      $display("FAIL checker missed a wrong expected code");
    end else begin
      $display("checker reported %0d deliberate mismatches (not counted)", checker_failures);
    end

    $display("failures = %0d", failures);
    if (failures != 0)
      $fatal(1, "logic bench failed");
    $finish;
  end

  // watchdog, counted in clock edges
  initial begin
    repeat (4000) @(posedge clk);
    $display("FAIL watchdog: the bench did not finish within 4000 clock edges");
    $display("failures = %0d", failures + 1);
    $fatal(1, "logic bench did not finish");
  end

endmodule

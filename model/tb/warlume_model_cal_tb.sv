`timescale 1ns/1ps

// calibration of the channel model with pwm high (vdim at the 200 mV reference), once
// (+mode=cal) or over raw offsets across the whole trim range (+mode=sweep +points=N);
// +raw=NAME takes the raw offset from another entry of the parameter file
module warlume_model_cal_tb;
  import warlume_model_params::value;

  localparam real CLOCK_NS = 1000.0;
  localparam int DONE_LIMIT = 80;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       en = 1'b0;
  logic       pwm = 1'b1;
  logic       test_mode = 1'b0;
  logic       test_force = 1'b0;
  logic [5:0] test_code = 6'd0;
  logic       done;
  logic [5:0] code;
  real        vdim;
  real        sense;
  real        offset;

  warlume_channel_model #(.STEP_NS(100.0)) dut (
      .clk(clk),
      .rst_n(rst_n),
      .en(en),
      .pwm(pwm),
      .test_mode(test_mode),
      .test_force(test_force),
      .test_code(test_code),
      .done(done),
      .code(code),
      .vdim(vdim),
      .sense(sense),
      .offset(offset)
  );

  always #(CLOCK_NS / 2.0) clk = ~clk;

  function automatic int signed_code(input logic [5:0] value);
    return value[5] ? -int'(value[4:0]) : int'(value[4:0]);
  endfunction

  // one calibration from en low; returns the time from en to done in us
  task automatic calibrate(output real cal_time_us);
    real start_ns;
    int cycles;
    en = 1'b0;
    #(2.0 * CLOCK_NS);
    @(negedge clk);
    en = 1'b1;
    start_ns = $realtime;
    cycles = 0;
    // done is read just after each edge, once the edge has updated it
    while (done !== 1'b1 && cycles < DONE_LIMIT) begin
      @(posedge clk);
      #1;
      cycles++;
    end
    if (done !== 1'b1)
      $fatal(1, "model: done never rose");
    cal_time_us = ($realtime - 1.0 - start_ns) / 1000.0;
    #(5.0 * CLOCK_NS);
  endtask

  initial begin
    string mode;
    int points;
    real cal_time_us;
    real low, high, raw, residual, worst, worst_at;

    if (!$value$plusargs("mode=%s", mode))
      mode = "cal";
    #(3.0 * CLOCK_NS);
    rst_n = 1'b1;
    dut.filter.settle(1.0);

    if (mode == "cal") begin
      int forced;
      calibrate(cal_time_us);
      $display("residual_mv = %.6f", offset * 1e3);
      $display("raw_offset_mv = %.6f", dut.amplifier.raw * 1e3);
      $display("code = %0d", signed_code(code));
      $display("cal_time_us = %.3f", cal_time_us);
      $display("sense_mv = %.6f", sense * 1e3);
      $display("vdim_mv = %.6f", vdim * 1e3);

      // a code forced through test mode, as the cal bench forces one after calibration
      if ($value$plusargs("forced=%d", forced)) begin
        test_code = {forced < 0, 5'(forced < 0 ? -forced : forced)};
        test_mode = 1'b1;
        test_force = 1'b1;
        #(5.0 * CLOCK_NS);
        $display("forced_code = %0d", signed_code(code));
        $display("forced_offset_mv = %.6f", offset * 1e3);
      end
    end else if (mode == "sweep") begin
      if (!$value$plusargs("points=%d", points) || points < 2)
        $fatal(1, "model: sweep needs +points=N, N at least 2");

      // the trim range: the full-scale code on each side
      low = -dut.amplifier.trim_at(1'b0, 31, 1'b0, 1'b0);
      high = -dut.amplifier.trim_at(1'b1, 31, 1'b0, 1'b0);
      worst = -1.0;
      worst_at = 0.0;
      for (int point = 0; point < points; point++) begin
        raw = low + (high - low) * point / (points - 1);
        dut.amplifier.set_raw(raw);
        calibrate(cal_time_us);
        residual = offset < 0.0 ? -offset : offset;
        if (residual > worst) begin
          worst = residual;
          worst_at = raw;
        end
      end
      $display("sweep_low_mv = %.6f", low * 1e3);
      $display("sweep_high_mv = %.6f", high * 1e3);
      $display("sweep_points = %0d", points);
      $display("residual_mv = %.6f", worst * 1e3);
      $display("worst_raw_offset_mv = %.6f", worst_at * 1e3);
    end else begin
      $fatal(1, "model: unknown mode %s", mode);
    end
    $finish;
  end

endmodule

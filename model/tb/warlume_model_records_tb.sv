`timescale 1ns/1ps

// records of the channel model too long for the transistor benches:
//   +mode=ripple +frequency_hz=F +duty=D    the filter's and the sense voltage's ripple in
//                                           the periodic state, after calibration
//   +mode=power +duty=D                     the sense voltage's settling from power-up with
//                                           the filter at zero
//   +mode=step                              the settling after a duty step from 5 to 100 %
//   +mode=supply +frequency_hz=F +duty=D    the sense voltage's mean over each pwm period from
//                                           a supply ramp from zero, with the filter at zero
// +csv=FILE writes the sense voltage and vdim every 10 us
module warlume_model_records_tb;

  localparam real CLOCK_NS = 1000.0;
  localparam real RIPPLE_RUN_NS = 12e6;
  localparam real SETTLE_RUN_NS = 30e6;
  localparam real STEP_AT_NS = 2e6;
  localparam real CSV_NS = 10e3;
  localparam real RAMP_NS = 20e3;
  localparam int  RAMP_STEPS = 200;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       en = 1'b0;
  logic       pwm = 1'b0;
  logic       test_mode = 1'b0;
  logic       test_force = 1'b0;
  logic [5:0] test_code = 6'd0;
  logic       done;
  logic [5:0] code;
  real        vdim;
  real        sense;
  real        offset;

  real        duty = 0.5;
  real        period_ns = 50e3;
  int         csv = 0;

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

  // pwm from the duty in force, edges at whole nanoseconds. It waits until the mode has set its
  // duty and period, because at time zero it could otherwise run its first period on the defaults.
  bit pwm_running = 0;

  always begin
    wait (pwm_running);
    if (duty >= 1.0) begin
      pwm = 1'b1;
      #(period_ns);
    end else if (duty <= 0.0) begin
      pwm = 1'b0;
      #(period_ns);
    end else begin
      pwm = 1'b1;
      #($rtoi(duty * period_ns));
      pwm = 1'b0;
      #(period_ns - $rtoi(duty * period_ns));
    end
  end

  always begin
    #(CSV_NS);
    if (csv != 0)
      $fdisplay(csv, "%.3f,%.9f,%.9f", $realtime / 1e6, vdim, sense);
  end

  function automatic real absolute(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // time after start at which the sense voltage last left a band about its final value,
  // from samples every 100 ns; the caller runs past the settling
  real settle_start_ns;
  real final_sense;
  real last_out_wide;
  real last_out_narrow;
  bit  tracking = 0;

  always begin
    #(100.0);
    if (tracking && absolute(sense - final_sense) > 1e-3)
      last_out_wide = $realtime;
    if (tracking && absolute(sense - final_sense) > 0.1e-3)
      last_out_narrow = $realtime;
  end

  // mean of the sense voltage over each pwm period from time zero, sampled halfway between the
  // model's steps, and the end of the last period whose mean lay outside each band about the target
  real target_sense;
  real period_sum = 0.0;
  int  period_samples = 0;
  real period_mean;
  real last_out_1mv = 0.0;
  real last_out_half_mv = 0.0;
  bit  averaging = 0;

  initial begin
    #(50.0);
    forever begin
      if (averaging) begin
        period_sum += sense;
        period_samples++;
        if (period_samples == $rtoi(period_ns / 100.0)) begin
          period_mean = period_sum / period_samples;
          if (absolute(period_mean - target_sense) > 1e-3)
            last_out_1mv = $realtime + 50.0;
          if (absolute(period_mean - target_sense) > 0.5e-3)
            last_out_half_mv = $realtime + 50.0;
          period_sum = 0.0;
          period_samples = 0;
        end
      end
      #(100.0);
    end
  end

  initial begin
    string mode;
    string csv_name;
    real frequency;
    real reference;
    real vdd_final;
    real vdim_ramped;
    real low_vdim, high_vdim, low_sense, high_sense, sum_vdim, sum_sense;
    int samples;

    if (!$value$plusargs("mode=%s", mode))
      $fatal(1, "records: no +mode=");
    if ($value$plusargs("csv=%s", csv_name)) begin
      csv = $fopen(csv_name, "w");
      if (csv == 0)
        $fatal(1, "records: cannot write %s", csv_name);
      $fdisplay(csv, "time_ms,vdim_v,sense_v");
    end
    if ($value$plusargs("duty=%f", duty) && (duty < 0.0 || duty > 1.0))
      $fatal(1, "records: duty out of range");
    if ($value$plusargs("frequency_hz=%f", frequency)) begin
      if (frequency <= 0.0)
        $fatal(1, "records: frequency out of range");
      period_ns = 1e9 / frequency;
    end
    reference = warlume_model_params::value("vref_v");

    if (mode == "ripple") begin
      if (frequency <= 0.0)
        $fatal(1, "records: ripple needs +frequency_hz=");
      dut.filter.settle(duty);
      pwm_running = 1;
      #(2.0 * CLOCK_NS);
      rst_n = 1'b1;
      en = 1'b1;
      #(RIPPLE_RUN_NS - period_ns);

      // the last period, from a rising pwm edge
      @(posedge pwm);
      low_vdim = vdim;
      high_vdim = vdim;
      low_sense = sense;
      high_sense = sense;
      sum_vdim = 0.0;
      sum_sense = 0.0;
      samples = 0;
      repeat ($rtoi(period_ns / 10.0)) begin
        #(10.0);
        low_vdim = vdim < low_vdim ? vdim : low_vdim;
        high_vdim = vdim > high_vdim ? vdim : high_vdim;
        low_sense = sense < low_sense ? sense : low_sense;
        high_sense = sense > high_sense ? sense : high_sense;
        sum_vdim += vdim;
        sum_sense += sense;
        samples++;
      end
      if (done !== 1'b1)
        $fatal(1, "records: the channel never finished calibrating");
      $display("vdim_ripple_uv = %.4f", (high_vdim - low_vdim) * 1e6);
      $display("sense_ripple_uv = %.4f", (high_sense - low_sense) * 1e6);
      $display("vdim_mean_error_uv = %.4f", (sum_vdim / samples - duty * reference) * 1e6);
      $display("sense_mean_error_uv = %.4f", (sum_sense / samples - duty * reference) * 1e6);
      $display("offset_uv = %.4f", offset * 1e6);
    end else if (mode == "power" || mode == "step") begin
      if (mode == "step") begin
        duty = 0.05;
        dut.filter.settle(duty);
      end
      pwm_running = 1;
      #(1.0 * CLOCK_NS);
      rst_n = 1'b1;
      en = 1'b1;
      settle_start_ns = $realtime;
      if (mode == "step") begin
        #(STEP_AT_NS - $realtime);
        duty = 1.0;
        settle_start_ns = $realtime;
      end
      last_out_wide = settle_start_ns;
      last_out_narrow = settle_start_ns;
      final_sense = duty * reference + offset;
      tracking = 1;

      // the target moves with the offset once calibration is done
      wait (done === 1'b1);
      final_sense = duty * reference + offset;
      #(SETTLE_RUN_NS - ($realtime - settle_start_ns));
      if (absolute(sense - duty * reference - offset) > 0.2e-3)
        $fatal(1, "records: the sense voltage ends %.3f mV from its target", (sense - duty * reference - offset) * 1e3);
      $display("settle_1mv_ms = %.4f", (last_out_wide - settle_start_ns) / 1e6);
      $display("settle_100uv_ms = %.4f", (last_out_narrow - settle_start_ns) / 1e6);
      $display("final_sense_mv = %.5f", sense * 1e3);
      $display("target_mv = %.5f", (duty * reference + offset) * 1e3);
    end else if (mode == "supply") begin
      if (frequency <= 0.0)
        $fatal(1, "records: supply needs +frequency_hz=");
      if ($rtoi(period_ns) % 100 != 0)
        $fatal(1, "records: the pwm period must be a whole number of 100 ns samples");
      target_sense = duty * reference;
      averaging = 1;
      pwm_running = 1;

      // the ramp as steps of the supply, then enable at its end
      vdd_final = warlume_model_params::value("vdd_v");
      for (int step = 1; step <= RAMP_STEPS; step++) begin
        #(RAMP_NS / RAMP_STEPS);
        dut.filter.supply(vdd_final * step / RAMP_STEPS);
      end
      vdim_ramped = vdim;
      rst_n = 1'b1;
      en = 1'b1;
      #(SETTLE_RUN_NS - $realtime);

      if (done !== 1'b1)
        $fatal(1, "records: the channel never finished calibrating");
      if (last_out_half_mv > SETTLE_RUN_NS - 2.0 * period_ns)
        $fatal(1, "records: the period mean is still %.3f mV from D x reference at the end",
               (period_mean - target_sense) * 1e3);
      $display("vdim_ramped_mv = %.5f", vdim_ramped * 1e3);
      $display("settle_1mv_ms = %.4f", last_out_1mv / 1e6);
      $display("settle_500uv_ms = %.4f", last_out_half_mv / 1e6);
      $display("final_mean_error_uv = %.4f", (period_mean - target_sense) * 1e6);
    end else begin
      $fatal(1, "records: unknown mode %s", mode);
    end
    if (csv != 0)
      $fclose(csv);
    $finish;
  end

endmodule

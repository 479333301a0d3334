`timescale 1ns/1ps

module warlume_logic_tb;
  import warlume_model_params::value;

  localparam real HALF_PERIOD_NS = 500.0;
  localparam real PERIOD_NS = 1000.0;
  localparam int CAL_EDGE = 9;
  localparam int SIGN_EDGE = 10;
  localparam int DONE_EDGE = 48;

  // a case must decide at least this long before or after the edge that samples it,
  // so the model's 10 ns evaluation grid and the output's own travel cannot move it
  localparam real TIMING_MARGIN_NS = 150.0;
  localparam real RESIDUAL_MARGIN_V = 50e-6;
  localparam real OFFSET_TOLERANCE_V = 1e-6;
  localparam real FAR_OUT_V = 25e-3;
  localparam int STOP_US = 7;
  localparam int WATCHDOG_US = 5000;
  localparam int EXPECTED_CHECKS = 200;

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

  // sequencer outputs, in the order of the reset test
  wire [17:0] outputs = {dut.bias_en, dut.cal, dut.hold, dut.pol, dut.mag, dut.half, dut.hpol, done, code};
  localparam logic [17:0] RESET_OUTPUTS = 18'b0_0_1_0_00000_0_0_0_000000;

  // clock, counted as it is made so that an edge and its count agree in every process
  bit clock_running = 1;
  int rising_edges = 0;

  always begin
    #(HALF_PERIOD_NS);
    if (clock_running) begin
      if (clk == 1'b0)
        rising_edges++;
      clk = ~clk;
    end
  end

  // model parameters of the entry at code 0; the rest by code, from the amplifier's model
  real step_up[5];
  real step_down[5];
  real rate;
  real entry_delay_ns;
  real recovery_v[5];
  real recovery_ns[5];
  real threshold;

  task automatic read_parameters();
    for (int bit_index = 0; bit_index < 5; bit_index++) begin
      step_up[bit_index] = value($sformatf("step_up%0d_v", bit_index));
      step_down[bit_index] = value($sformatf("step_down%0d_v", bit_index));
    end
    rate = value("integration_rate");
    entry_delay_ns = value("entry_delay_s") * 1e9;
    for (int index = 0; index < 5; index++) begin
      recovery_v[index] = index == 0 ? value("entry_level_v") : value($sformatf("recovery%0d_v", index - 1));
      recovery_ns[index] = index == 0 ? 0.0 : value($sformatf("recovery%0d_s", index - 1)) * 1e9;
    end
    threshold = value("detector_threshold_v");
  endtask

  // the trim dac's input-referred offset at a code
  function automatic real trim(input logic pol, input int magnitude, input logic half, input logic hpol);
    return dut.amplifier.trim_at(pol, magnitude, half, hpol);
  endfunction

  // amplifier output in calibration, from cal rising at a constant offset
  function automatic real entry_output(input real since_ns, input real error_v);
    real own;
    real driven;
    real level;
    real pole;
    own = recovery_v[4];
    for (int index = 4; index >= 1; index--)
      if (since_ns <= recovery_ns[index])
        own = recovery_v[index - 1] + (recovery_v[index] - recovery_v[index - 1])
              * (since_ns - recovery_ns[index - 1]) / (recovery_ns[index] - recovery_ns[index - 1]);
    if (since_ns <= 0.0)
      own = recovery_v[0];
    pole = dut.amplifier.gain_at(1'b0, 0);
    driven = since_ns > entry_delay_ns
             ? pole * error_v * (1.0 - $exp(-(since_ns - entry_delay_ns) * 1e-9
                                          * dut.amplifier.rate_at(1'b0, 0, error_v) / pole)) : 0.0;
    level = own + driven;
    if (level > dut.amplifier.high_level_at(1'b0, 0))
      level = dut.amplifier.high_level_at(1'b0, 0);
    if (level < dut.amplifier.low_level_at(1'b0, 0))
      level = dut.amplifier.low_level_at(1'b0, 0);
    return level;
  endfunction

  // amplifier output a time after a code is applied at a constant offset, from the level on the far
  // side of the threshold, on the model's pole around the entry's settled recovery
  function automatic real rail_output(input real since_ns, input real error_v, input logic pol, input int magnitude);
    real start;
    real pole;
    real wait_ns;
    start = error_v < 0.0 ? dut.amplifier.high_level_at(pol, magnitude) : dut.amplifier.low_level_at(pol, magnitude);
    pole = dut.amplifier.gain_at(pol, magnitude);
    wait_ns = dut.amplifier.delay_ns_at(pol, magnitude, error_v);
    if (since_ns <= wait_ns)
      return start;
    return start + (pole * error_v - (start - recovery_v[4]))
           * (1.0 - $exp(-(since_ns - wait_ns) * 1e-9 * dut.amplifier.rate_at(pol, magnitude, error_v) / pole));
  endfunction

  // raw offset at which the entry's output crosses the threshold at the given time
  function automatic real crossing_raw(input real since_ns);
    real low = -10e-3;
    real high = 10e-3;
    real middle;
    repeat (60) begin
      middle = (low + high) / 2.0;
      if (entry_output(since_ns, middle) > threshold)
        high = middle;
      else
        low = middle;
    end
    return (low + high) / 2.0;
  endfunction

  // raw offset that first flips at the code, a fraction of the code's step past the code below
  function automatic real flip_raw(input logic pol, input int magnitude, input real fraction);
    real below;
    real at;
    below = trim(pol, magnitude - 1, 1'b0, 1'b0);
    at = trim(pol, magnitude, 1'b0, 1'b0);
    return -(below + fraction * (at - below));
  endfunction

  // raw offset at which the output, leaving its level at the flipping code, crosses the
  // threshold the given time after that code is applied
  function automatic real slow_flip_raw(input logic pol, input int magnitude, input real since_ns);
    real start;
    real pole;
    real wait_ns;
    real needed;
    real sign;
    sign = pol ? -1.0 : 1.0;
    start = pol ? dut.amplifier.high_level_at(pol, magnitude) : dut.amplifier.low_level_at(pol, magnitude);
    pole = dut.amplifier.gain_at(pol, magnitude);
    wait_ns = dut.amplifier.delay_ns_at(pol, magnitude, sign);
    needed = ((threshold - start) / (1.0 - $exp(-(since_ns - wait_ns) * 1e-9 * dut.amplifier.rate_at(pol, magnitude, sign)
                                                 / pole)) + (start - recovery_v[4])) / pole;
    return needed - trim(pol, magnitude, 1'b0, 1'b0);
  endfunction

  // checks
  int checks = 0;
  int failures = 0;

  task automatic check_bits(input string what, input logic [31:0] got, input logic [31:0] want);
    checks++;
    if (got !== want) begin
      failures++;
      $display("FAIL %s: got %0d, expected %0d", what, got, want);
    end
  endtask

  task automatic check_code(input string what, input logic [5:0] got, input logic [5:0] want);
    checks++;
    if (got !== want) begin
      failures++;
      $display("FAIL %s: got %s%0d, expected %s%0d", what, got[5] ? "-" : "+", got[4:0],
               want[5] ? "-" : "+", want[4:0]);
    end
  endtask

  task automatic check_near(input string what, input real got, input real want, input real tolerance);
    checks++;
    if (!(got >= want - tolerance && got <= want + tolerance)) begin
      failures++;
      $display("FAIL %s: got %.4f mV, expected %.4f mV within %.4f mV", what, got * 1e3, want * 1e3,
               tolerance * 1e3);
    end
  endtask

  task automatic check_bound(input string what, input real got, input real bound);
    checks++;
    if (!(got >= -bound && got <= bound)) begin
      failures++;
      $display("FAIL %s: got %.4f mV, bound %.4f mV", what, got * 1e3, bound * 1e3);
    end
  endtask

  task automatic check_true(input string what, input bit condition, input string detail);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s: %s", what, detail);
    end
  endtask

  // the case under way
  string case_name;
  real   decision_raw;
  real   search_raw;
  bit    moved;
  logic  want_pol;
  int    want_magnitude;
  logic  want_hpol;
  bit    want_found;
  real   want_residual;

  // edge 0 is the first rising edge with en and rst_n high
  int    first_edge;
  real   start_ns;
  real   first_edge_ns;
  int    done_edge;
  real   done_ns;

  always @(posedge clk)
    if (rising_edges == first_edge)
      first_edge_ns = $realtime;

  always @(posedge done) begin
    done_edge = rising_edges - first_edge;
    done_ns = $realtime;
  end

  // expected result: the sign decision from the model's output at the sign edge, then the first
  // code on that side whose offset has the other sign, and the half cell against it
  task automatic prepare(input string name, input real decision, input real search, input bit move,
                         input logic intended_pol, input int intended_magnitude);
    real since_sign_ns;
    real window_ns;
    real level;
    string problem;

    case_name = name;
    decision_raw = decision;
    search_raw = search;
    moved = move;

    since_sign_ns = (SIGN_EDGE - CAL_EDGE) * PERIOD_NS;
    want_pol = entry_output(since_sign_ns, decision_raw) > threshold;

    want_found = 0;
    want_magnitude = 31;
    for (int magnitude = 0; magnitude < 32 && !want_found; magnitude++) begin
      real error_v;
      error_v = search_raw + trim(want_pol, magnitude, 1'b0, 1'b0);
      if (want_pol ? error_v < 0.0 : error_v > 0.0) begin
        want_found = 1;
        want_magnitude = magnitude;
      end
    end
    want_hpol = want_found ? ~want_pol : want_pol;
    want_residual = search_raw + trim(want_pol, want_magnitude, 1'b1, want_hpol);

    // the case must reach its intended code with time to spare at each decisive edge
    problem = "";
    if (want_pol !== intended_pol || (want_found ? want_magnitude : -1) != intended_magnitude)
      problem = $sformatf("expects pol %0d code %0d, not the intended pol %0d code %0d", want_pol,
                          want_found ? want_magnitude : -1, intended_pol, intended_magnitude);
    else if ((entry_output(since_sign_ns - TIMING_MARGIN_NS, decision_raw) > threshold) != want_pol
             || (entry_output(since_sign_ns + TIMING_MARGIN_NS, decision_raw) > threshold) != want_pol)
      problem = "the sign decision falls within the timing margin";
    else if (want_found) begin
      real error_v;
      error_v = search_raw + trim(want_pol, want_magnitude, 1'b0, 1'b0);
      if (want_magnitude == 0 && !moved) begin
        level = entry_output(since_sign_ns + PERIOD_NS - TIMING_MARGIN_NS, search_raw);
      end else begin
        window_ns = PERIOD_NS - TIMING_MARGIN_NS - (moved ? 1.0 : 0.0);
        level = rail_output(window_ns, error_v, want_pol, want_magnitude);
      end
      if ((level > threshold) == want_pol)
        problem = $sformatf("the output at code %0d may not cross the threshold in its cycle", want_magnitude);
    end
    check_true({case_name, " setup"}, problem == "", problem);
  endtask

  // en raised in the clock's low phase, half a period before edge 0
  task automatic start();
    @(negedge clk);
    first_edge = rising_edges + 1;
    first_edge_ns = -1.0;
    done_edge = -1;
    start_ns = $realtime;
    en = 1'b1;
    if (moved) begin
      wait (rising_edges == first_edge + SIGN_EDGE);
      #1 dut.amplifier.set_raw(search_raw);
    end
  endtask

  task automatic stop_enable();
    @(negedge clk);
    en = 1'b0;
    repeat (3) @(negedge clk);
  endtask

  task automatic finish(input bit fixed_time);
    logic [5:0] want_code;
    wait (rising_edges >= first_edge + DONE_EDGE + 2);
    @(negedge clk);

    want_code = {want_pol, 5'(want_magnitude)};
    check_code({case_name, " held code"}, code, want_code);
    check_bits({case_name, " pol"}, dut.pol, want_pol);
    check_bits({case_name, " half"}, dut.half, 1'b1);
    check_bits({case_name, " hpol"}, dut.hpol, want_hpol);
    check_true({case_name, " done at edge 48"},
               done_edge == DONE_EDGE && (!fixed_time || done_ns - first_edge_ns == DONE_EDGE * PERIOD_NS),
               $sformatf("done rose at edge %0d, %.1f us after edge 0", done_edge, (done_ns - first_edge_ns) / 1e3));
    if (want_found)
      check_bound({case_name, " residual"}, offset,
                  (want_pol ? -step_down[0] : step_up[0]) / 2.0 + RESIDUAL_MARGIN_V);
    else
      check_near({case_name, " residual"}, offset, want_residual, OFFSET_TOLERANCE_V);

    $display("case %s: raw %+.4f mV, code %s%0d, pol %0d, half %0d, hpol %0d, residual %+.4f mV, done at edge %0d, %.1f us after en",
             case_name, search_raw * 1e3, code[5] ? "-" : "+", code[4:0], dut.pol, dut.half, dut.hpol,
             offset * 1e3, done_edge, (done_ns - start_ns) / 1e3);
  endtask

  task automatic calibrate(input string name, input real decision, input real search, input bit move,
                           input logic intended_pol, input int intended_magnitude);
    stop_enable();
    prepare(name, decision, search, move, intended_pol, intended_magnitude);
    dut.amplifier.set_raw(decision_raw);
    start();
    finish(1);
  endtask

  task automatic flip_case(input string name, input logic pol, input int magnitude, input real fraction);
    real raw;
    raw = flip_raw(pol, magnitude, fraction);
    calibrate(name, raw, raw, 0, pol, magnitude);
  endtask

  task automatic check_reset(input string what);
    check_bits({what, " reset outputs"}, outputs, RESET_OUTPUTS);
  endtask

  // output changes while the clock is stopped
  int changes_while_stopped = 0;

  always @(outputs)
    if (!clock_running)
      changes_while_stopped++;

  task automatic stopped_clock(input string what, output bit detector_moved);
    logic [17:0] held;
    logic        detector;
    int          edges;
    @(negedge clk);
    clock_running = 0;
    held = outputs;
    detector = dut.det;
    edges = rising_edges;
    changes_while_stopped = 0;
    repeat (STOP_US) #(PERIOD_NS);
    check_true({what, " still while stopped"},
               changes_while_stopped == 0 && outputs === held && rising_edges == edges,
               $sformatf("%0d output changes and %0d edges", changes_while_stopped, rising_edges - edges));
    detector_moved = dut.det !== detector;
    #(HALF_PERIOD_NS / 2.0);
    clock_running = 1;
  endtask

  task automatic test_mode_checks();
    logic [5:0] calibrated;
    logic [6:0] calibrated_dac;
    logic [5:0] forced;
    real        calibrated_offset;

    calibrated = code;
    calibrated_dac = {dut.pol, dut.mag, dut.half};
    calibrated_offset = offset;
    forced = {~calibrated[5], 5'd21};

    test_mode = 1'b1;
    test_code = forced;
    repeat (3) @(negedge clk);
    check_code("test read code", code, calibrated);
    check_bits("test read dac", {dut.pol, dut.mag, dut.half}, calibrated_dac);

    test_force = 1'b1;
    repeat (3) @(negedge clk);
    check_code("test force code", code, forced);
    check_bits("test force dac", {dut.pol, dut.mag}, forced);
    check_bits("test force half", dut.half, 1'b0);
    check_near("test force offset", offset, search_raw + trim(forced[5], forced[4:0], 1'b0, 1'b0),
               OFFSET_TOLERANCE_V);
    check_bits("test force done", done, 1'b1);

    forced = {calibrated[5], 5'd5};
    test_code = forced;
    repeat (3) @(negedge clk);
    check_code("test force new code", code, forced);

    test_force = 1'b0;
    repeat (3) @(negedge clk);
    check_code("test release by test_force code", code, calibrated);
    check_bits("test release by test_force dac", {dut.pol, dut.mag, dut.half}, calibrated_dac);
    check_near("test release by test_force offset", offset, calibrated_offset, OFFSET_TOLERANCE_V);

    test_force = 1'b1;
    repeat (3) @(negedge clk);
    check_code("test force again code", code, forced);

    test_mode = 1'b0;
    repeat (3) @(negedge clk);
    check_code("test release by test_mode code", code, calibrated);
    check_bits("test release by test_mode dac", {dut.pol, dut.mag, dut.half}, calibrated_dac);
    check_near("test release by test_mode offset", offset, calibrated_offset, OFFSET_TOLERANCE_V);

    test_force = 1'b0;
    test_code = 6'd0;
  endtask

  initial begin
    real full_up;
    real full_down;
    real late;
    real early;
    bit  detector_moved;

    read_parameters();
    wait (dut.amplifier.loaded);
    full_up = trim(1'b0, 31, 1'b0, 1'b0);
    full_down = trim(1'b1, 31, 1'b0, 1'b0);
    dut.filter.settle(1.0);

    repeat (3) @(negedge clk);
    check_reset("power-up");
    rst_n = 1'b1;

    // positive raw offsets, counted down
    flip_case("flip at +1", 1'b1, 1, 0.5);
    flip_case("flip at +4", 1'b1, 4, 0.3);
    flip_case("flip at +9", 1'b1, 9, 0.4);
    flip_case("flip at +15", 1'b1, 15, 0.5);
    flip_case("flip at +16", 1'b1, 16, 0.5);
    flip_case("flip at +23", 1'b1, 23, 0.5);
    flip_case("flip at +31", 1'b1, 31, 0.5);

    // negative raw offsets, counted up
    flip_case("flip at -1", 1'b0, 1, 0.5);
    flip_case("flip at -3", 1'b0, 3, 0.6);
    flip_case("flip at -12", 1'b0, 12, 0.45);
    flip_case("flip at -15", 1'b0, 15, 0.5);
    flip_case("flip at -16", 1'b0, 16, 0.5);
    flip_case("flip at -27", 1'b0, 27, 0.65);
    flip_case("flip at -31", 1'b0, 31, 0.5);

    // code 0: a small raw that the output has not shown by the sign edge, and a raw moved to the
    // other side of zero just after the decision; the output's own level after the entry, above or
    // below the threshold, sets the sign of the raw that does this
    late = crossing_raw(1.5 * PERIOD_NS);
    calibrate("flip at 0, small raw shown late", late, late, 0, late > 0.0 ? 1'b0 : 1'b1, 0);
    early = crossing_raw(0.5 * PERIOD_NS);
    calibrate("flip at 0, raw moved after the sign edge", early,
              early > 0.0 ? step_down[0] / 2.0 : step_up[0] / 2.0, 1, early > 0.0 ? 1'b1 : 1'b0, 0);

    // beyond the trim range
    calibrate("no flip, just beyond +31", -full_down - step_down[0] / 2.0, -full_down - step_down[0] / 2.0,
              0, 1'b1, -1);
    calibrate("no flip, far beyond +31", FAR_OUT_V, FAR_OUT_V, 0, 1'b1, -1);
    calibrate("no flip, just beyond -31", -full_up - step_up[0] / 2.0, -full_up - step_up[0] / 2.0,
              0, 1'b0, -1);
    calibrate("no flip, far beyond -31", -FAR_OUT_V, -FAR_OUT_V, 0, 1'b0, -1);

    // en dropped in the search, then raised again
    stop_enable();
    prepare("en dropped", flip_raw(1'b1, 16, 0.5), flip_raw(1'b1, 16, 0.5), 0, 1'b1, 16);
    dut.amplifier.set_raw(decision_raw);
    start();
    wait (rising_edges == first_edge + 25);
    #(0.3 * PERIOD_NS) en = 1'b0;
    #1 check_bits("en dropped hold at once", dut.hold, 1'b1);
    check_reset("en dropped");
    repeat (3) @(negedge clk);
    check_reset("en dropped, three edges later");
    start();
    finish(1);

    // clock stopped mid-search, and with the flipping code applied
    stop_enable();
    prepare("clock stopped mid-search", flip_raw(1'b0, 20, 0.5), flip_raw(1'b0, 20, 0.5), 0, 1'b0, 20);
    dut.amplifier.set_raw(decision_raw);
    start();
    wait (rising_edges == first_edge + 20);
    stopped_clock("clock stopped mid-search", detector_moved);
    finish(0);

    stop_enable();
    // the output crosses after the clock stops in the flipping code's cycle
    prepare("clock stopped at the flip", slow_flip_raw(1'b1, 16, 0.75 * PERIOD_NS),
            slow_flip_raw(1'b1, 16, 0.75 * PERIOD_NS), 0, 1'b1, 16);
    dut.amplifier.set_raw(decision_raw);
    start();
    wait (rising_edges == first_edge + SIGN_EDGE + 16);
    stopped_clock("clock stopped at the flip", detector_moved);
    check_true("clock stopped at the flip, detector flipped while stopped", detector_moved,
               "the detector did not change while the clock was stopped");
    finish(0);

    // rst_n low in the search, released with en high
    stop_enable();
    prepare("rst_n low", flip_raw(1'b0, 15, 0.5), flip_raw(1'b0, 15, 0.5), 0, 1'b0, 15);
    dut.amplifier.set_raw(decision_raw);
    start();
    wait (rising_edges == first_edge + 30);
    #(0.3 * PERIOD_NS) rst_n = 1'b0;
    #1 check_bits("rst_n low hold at once", dut.hold, 1'b1);
    check_reset("rst_n low");
    repeat (2) @(negedge clk);
    check_reset("rst_n low, two edges later");
    first_edge = rising_edges + 1;
    first_edge_ns = -1.0;
    done_edge = -1;
    start_ns = $realtime;
    rst_n = 1'b1;
    finish(1);

    // test mode after a calibration
    flip_case("before test mode", 1'b1, 11, 0.5);
    test_mode_checks();

    $display("checks = %0d of %0d", checks, EXPECTED_CHECKS);
    if (checks != EXPECTED_CHECKS)
      $fatal(1, "logic bench: %0d checks made, %0d expected", checks, EXPECTED_CHECKS);
    $display("failures = %0d", failures);
    $finish;
  end

  // bound on simulated time, counted in microseconds
  initial begin
    repeat (WATCHDOG_US) #(PERIOD_NS);
    $fatal(1, "logic bench: not finished after %0d us", WATCHDOG_US);
  end

endmodule

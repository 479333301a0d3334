`timescale 1ns/1ps

module warlume_cal_reset_tb;

  localparam int HALF_PERIOD = 500;
  localparam int OUTPUT_BITS = 18;
  localparam int RUN_EDGES = 60;

  // two copies from power-up: the first released with en high, the second with en low
  localparam int LOW = 1;

  logic       clk = 1'b0;
  logic [1:0] rst_n = 2'b00;
  logic [1:0] en = 2'b00;
  logic       det = 1'b0;
  logic       test_mode = 1'b0;
  logic       test_force = 1'b0;
  logic [5:0] test_code = 6'd0;

  logic [OUTPUT_BITS-1:0] outputs[2];

  int unknown_outputs = 0;
  int checks = 0;

  string names[OUTPUT_BITS] = '{
      "bias_en", "cal", "hold", "pol", "mag[4]", "mag[3]", "mag[2]", "mag[1]", "mag[0]",
      "half", "hpol", "done", "code[5]", "code[4]", "code[3]", "code[2]", "code[1]", "code[0]"
  };
  string copies[2] = '{"released with en high", "released with en low"};

  for (genvar copy = 0; copy < 2; copy++) begin : copy_of
    // nets rather than variables, so that an output with a second driver resolves to x
    wire       bias_en;
    wire       cal;
    wire       hold;
    wire       pol;
    wire [4:0] mag;
    wire       half;
    wire       hpol;
    wire       done;
    wire [5:0] code;

    warlume_cal dut (
        .clk(clk),
        .rst_n(rst_n[copy]),
        .en(en[copy]),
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

    assign outputs[copy] = {bias_en, cal, hold, pol, mag, half, hpol, done, code};
  end

  always #HALF_PERIOD clk = ~clk;

  // every output bit of both copies, away from the clock edges
  task automatic check(input string step);
    for (int copy = 0; copy < 2; copy++) begin
      $display("CHECK %0t, %s, %s: outputs %b", $time, step, copies[copy], outputs[copy]);
      for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++) begin
        logic value;
        value = outputs[copy][OUTPUT_BITS-1-bit_index];
        if ($isunknown(value)) begin
          unknown_outputs++;
          $display("UNKNOWN %0t, %s, %s: %s = %b", $time, step, copies[copy], names[bit_index], value);
        end
      end
      checks++;
    end
  endtask

  task automatic edges(input int count);
    repeat (count) @(posedge clk);
    #(HALF_PERIOD / 5);
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);
    edges(3);
    check("reset with en low");

    en = 2'b11;
    edges(3);
    check("reset with en high");

    en[LOW] = 1'b0;
    #(HALF_PERIOD / 5);
    rst_n = 2'b11;
    edges(1);
    check("one edge after release");
    edges(3);
    check("three edges after release");

    en[LOW] = 1'b1;
    edges(3);
    check("three edges after en rose");

    edges(RUN_EDGES);
    check("after the sequence");

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  // a netlist that stops time would never reach the summary
  initial begin
    #(2 * HALF_PERIOD * (RUN_EDGES + 40));
    $display("FATAL the checks were not reached");
    $fatal(1);
  end

endmodule

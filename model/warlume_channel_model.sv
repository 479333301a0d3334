`timescale 1ns/1ps

// the channel: filter, amplifier with trim dac, nand detector and loop, around the
// sequencer's rtl
module warlume_channel_model #(
    parameter real STEP_NS = 100.0
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       pwm,
    input  logic       test_mode,
    input  logic       test_force,
    input  logic [5:0] test_code,
    output logic       done,
    output logic [5:0] code,
    output real        vdim,
    output real        sense,
    output real        offset
);
  logic       bias_en;
  logic       cal;
  logic       hold;
  logic       pol;
  logic [4:0] mag;
  logic       half;
  logic       hpol;
  logic       cmp;
  logic       det;
  real        mid;

  warlume_d2v_model #(.STEP_NS(STEP_NS)) filter (
      .pwm(pwm),
      .mid(mid),
      .vdim(vdim)
  );

  warlume_ea_model amplifier (
      .cal(cal),
      .pol(pol),
      .mag(mag),
      .half(half),
      .hpol(hpol),
      .offset(offset),
      .cmp(cmp)
  );

  // sky130_fd_sc_hd__nand2_1, gated by cal
  assign det = ~(cmp & cal);

  warlume_loop_model #(.STEP_NS(STEP_NS)) loop (
      .hold(hold),
      .vdim(vdim),
      .offset(offset),
      .sense(sense)
  );

  warlume_cal sequencer (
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

endmodule

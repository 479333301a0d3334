`timescale 1ns/1ns

// precision of 1 ns: ngspice may step back a few ps after the digital side has advanced, and the
// Icarus shim reports any step back longer than one precision unit as an error

// d_cosim maps the first node of each bracket list to the most significant bit of
// the vector, so the concatenations below follow the node order of the instance.
// hold leaves inverted and is inverted back on the instance, because d_cosim drives
// every output low until Icarus first reports, and the operating point must see hold high.
module warlume_cal_cosim (
    input  wire [11:0] pins_in,
    output wire [17:0] pins_out
);

  wire       clk;
  wire       en;
  wire       rst_n;
  wire       det;
  wire       test_mode;
  wire       test_force;
  wire [5:0] test_code;

  wire       bias_en;
  wire       cal;
  wire       hold;
  wire       pol;
  wire [4:0] mag;
  wire       half;
  wire       hpol;
  wire       done;
  wire [5:0] code;

  assign {clk, en, rst_n, det, test_mode, test_force, test_code} = pins_in;
  assign pins_out = {bias_en, cal, ~hold, pol, mag, half, hpol, done, code};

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

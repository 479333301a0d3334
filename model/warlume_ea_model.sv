`timescale 1ns/1ps

// input-referred offset of the amplifier with its trim dac:
// e = raw + the set bits' steps on the pol side + the half cell's step on the hpol side
//   + the side's bow at full scale x (magnitude / 31)^3.
// In regulation kh settles at vdim + e. In calibration inn joins inp, and the output
// (cmp) is the output's own recovery from the entry, r(t), sampled in the block runs
// and joined by straight lines, plus the part x that the offset drives, on one pole:
// dx/dt = k e - x k / gain. x waits for the entry's dead time after the entry and for
// the side's dead time after each change of the trim setting.
// At code 0, k is the rate measured upwards after the entry for e above zero. Elsewhere
// k, the dead time, the gain and the level on the side's far side of the threshold are
// taken along the code's magnitude, through the values measured at two codes of each
// side where a search decides.
// Driven outwards, x stops where the sum meets the present code's level on that side, and
// at zero where the entry's own recovery is beyond that level.
module warlume_ea_model #(
    parameter real STEP_NS = 10.0
) (
    input  logic       cal,
    input  logic       pol,
    input  logic [4:0] mag,
    input  logic       half,
    input  logic       hpol,
    output real        offset,
    output logic       cmp
);
  import warlume_model_params::value;

  localparam int UP = 0;
  localparam int DOWN = 1;

  real raw;
  real step_up[5];
  real step_down[5];
  real half_up;
  real half_down;
  real bow[2];
  real gain;
  real gate_level;
  real rate;
  real entry_level;
  real entry_delay_ns;
  real entry_ns;
  real code_ns;
  real detector_threshold;
  real recovery_v[5];
  real recovery_ns[5];

  // per side: the two codes where it was measured, and the level, rate and dead time there
  real inner_code[2];
  real outer_code[2];
  real inner_level[2];
  real outer_level[2];
  real inner_rate[2];
  real outer_rate[2];
  real inner_delay_ns[2];
  real outer_delay_ns[2];
  real outer_gain[2];

  // the present setting's offset, pole, levels, and rate and dead time for either sign of e
  real trim_now;
  real pole_now;
  real high_now;
  real low_now;
  real rate_now[2];
  real delay_ns_now[2];

  real driven;
  real level;
  real last_ns;
  int  setting;
  bit  loaded = 0;

  // offset of a trim setting against raw
  function automatic real trim_at(input logic pol_bit, input int magnitude, input logic half_bit,
                                  input logic hpol_bit);
    real sum = 0.0;
    for (int bit_index = 0; bit_index < 5; bit_index++)
      if (magnitude[bit_index])
        sum += pol_bit ? step_down[bit_index] : step_up[bit_index];
    sum += bow[pol_bit ? DOWN : UP] * (magnitude / 31.0) ** 3;
    if (half_bit)
      sum += hpol_bit ? half_down : half_up;
    return sum;
  endfunction

  // a side's value at a magnitude, on the line through its two measured codes
  function automatic real along(input int side, input int magnitude, input real inner, input real outer);
    return inner + (outer - inner) * (magnitude - inner_code[side]) / (outer_code[side] - inner_code[side]);
  endfunction

  function automatic string side_name(input int side);
    return side == UP ? "up" : "down";
  endfunction

  function automatic int side_of(input logic pol_bit);
    return pol_bit ? DOWN : UP;
  endfunction

  // the levels that the output stops at, below and above the threshold
  function automatic real low_level_at(input logic pol_bit, input int magnitude);
    return along(UP, pol_bit ? 0 : magnitude, inner_level[UP], outer_level[UP]);
  endfunction

  function automatic real high_level_at(input logic pol_bit, input int magnitude);
    return along(DOWN, pol_bit ? magnitude : 0, inner_level[DOWN], outer_level[DOWN]);
  endfunction

  // rate per volt of offset and dead time at a code; code 0 sides with the offset's sign
  function automatic real rate_at(input logic pol_bit, input int magnitude, input real error_v);
    if (magnitude == 0)
      return error_v < 0.0 ? along(DOWN, 0, inner_rate[DOWN], outer_rate[DOWN]) : rate;
    return along(side_of(pol_bit), magnitude, inner_rate[side_of(pol_bit)], outer_rate[side_of(pol_bit)]);
  endfunction

  function automatic real delay_ns_at(input logic pol_bit, input int magnitude, input real error_v);
    int side;
    side = magnitude == 0 ? (error_v < 0.0 ? DOWN : UP) : side_of(pol_bit);
    return along(side, magnitude, inner_delay_ns[side], outer_delay_ns[side]);
  endfunction

  function automatic real gain_at(input logic pol_bit, input int magnitude);
    return gain + (outer_gain[side_of(pol_bit)] - gain) * magnitude / outer_code[side_of(pol_bit)];
  endfunction

  function automatic real recovered(input real since_ns);
    if (since_ns <= recovery_ns[0])
      return recovery_v[0];
    for (int index = 1; index < 5; index++)
      if (since_ns <= recovery_ns[index])
        return recovery_v[index - 1] + (recovery_v[index] - recovery_v[index - 1])
               * (since_ns - recovery_ns[index - 1]) / (recovery_ns[index] - recovery_ns[index - 1]);
    return recovery_v[4];
  endfunction

  task automatic take_setting();
    trim_now = trim_at(pol, mag, half, hpol);
    pole_now = gain_at(pol, mag);
    high_now = high_level_at(pol, mag);
    low_now = low_level_at(pol, mag);
    rate_now[UP] = rate_at(pol, mag, 1.0);
    rate_now[DOWN] = rate_at(pol, mag, -1.0);
    delay_ns_now[UP] = delay_ns_at(pol, mag, 1.0);
    delay_ns_now[DOWN] = delay_ns_at(pol, mag, -1.0);
  endtask

  // output advanced exactly over the interval since the last update, at the offset then applied
  task automatic advance();
    real start_ns, wait_ns, h, target, own;
    int sign;
    sign = offset < 0.0 ? DOWN : UP;
    wait_ns = entry_ns + entry_delay_ns;
    if (code_ns + delay_ns_now[sign] > wait_ns)
      wait_ns = code_ns + delay_ns_now[sign];
    start_ns = last_ns > wait_ns ? last_ns : wait_ns;
    h = ($realtime - start_ns) * 1e-9;
    last_ns = $realtime;
    if (h > 0.0) begin
      target = pole_now * offset;
      driven = target + (driven - target) * $exp(-h * rate_now[sign] / pole_now);
    end
    own = recovered($realtime - entry_ns);
    if (offset >= 0.0 && driven > high_now - own)
      driven = high_now > own ? high_now - own : 0.0;
    if (offset < 0.0 && driven < low_now - own)
      driven = low_now < own ? low_now - own : 0.0;
    level = own + driven;
  endtask

  task automatic evaluate();
    if (loaded) begin
      advance();
      offset = raw + trim_now;
      cmp = level > detector_threshold;
    end else begin
      offset = 0.0;
      cmp = 1'bx;
    end
  endtask

  // a new raw offset, for sweeps across the trim range
  task automatic set_raw(input real volts);
    raw = volts;
    evaluate();
  endtask

  initial begin
    string raw_name;
    if (!$value$plusargs("raw=%s", raw_name))
      raw_name = "raw_offset_v";
    raw = value(raw_name);
    for (int bit_index = 0; bit_index < 5; bit_index++) begin
      step_up[bit_index] = value($sformatf("step_up%0d_v", bit_index));
      step_down[bit_index] = value($sformatf("step_down%0d_v", bit_index));
    end
    half_up = value("half_up_v");
    half_down = value("half_down_v");
    gain = value("ea_gain");
    gate_level = value("gate_v");
    rate = value("integration_rate");
    entry_level = value("entry_level_v");
    for (int index = 0; index < 5; index++) begin
      recovery_v[index] = index == 0 ? entry_level : value($sformatf("recovery%0d_v", index - 1));
      recovery_ns[index] = index == 0 ? 0.0 : value($sformatf("recovery%0d_s", index - 1)) * 1e9;
    end
    entry_delay_ns = value("entry_delay_s") * 1e9;
    detector_threshold = value("detector_threshold_v");
    for (int side = 0; side < 2; side++) begin
      bow[side] = value({side_name(side), "_bow_v"});
      inner_code[side] = value({side_name(side), "_inner_code"});
      outer_code[side] = value({side_name(side), "_outer_code"});
      inner_level[side] = value({side_name(side), "_inner_level_v"});
      outer_level[side] = value({side_name(side), "_outer_level_v"});
      inner_rate[side] = value({side_name(side), "_inner_rate"});
      outer_rate[side] = value({side_name(side), "_outer_rate"});
      inner_delay_ns[side] = value({side_name(side), "_inner_delay_s"}) * 1e9;
      outer_delay_ns[side] = value({side_name(side), "_outer_delay_s"}) * 1e9;
      outer_gain[side] = value({side_name(side), "_outer_gain"});
      if (!(outer_code[side] > inner_code[side] && inner_code[side] >= 0.0 && outer_code[side] <= 31.0))
        $fatal(1, "model: the %s side's codes %0g and %0g are not in rising order within the range",
               side_name(side), inner_code[side], outer_code[side]);
    end
    entry_ns = -entry_delay_ns;
    code_ns = entry_ns;
    level = gate_level;
    driven = 0.0;
    last_ns = $realtime;
    take_setting();
    loaded = 1;
    evaluate();
  end

  // outside calibration the output drives the sink gate, which the loop holds at its level
  // the output moves on its own only in calibration, so it is stepped only then
  always @(posedge cal) begin
    advance();
    entry_ns = $realtime;
    driven = 0.0;
    level = entry_level;
    evaluate();
    while (cal) begin
      #(STEP_NS);
      evaluate();
    end
  end

  always @(negedge cal) begin
    advance();
    level = gate_level;
    evaluate();
  end

  // pol alone moves no dac current while no unit is on
  always @(pol or mag or half or hpol) begin
    if (loaded) begin
      advance();
      take_setting();
    end
    evaluate();
    if (cal && (mag != 0 || half) && {pol, mag, half, hpol} != setting)
      code_ns = $realtime;
    setting = {pol, mag, half, hpol};
  end

endmodule

`timescale 1ns/1ps

// input-referred offset of the amplifier with its trim dac:
// e = raw + the set bits' steps on the pol side + the half cell's step on the hpol side.
// In regulation kh settles at vdim + e. In calibration inn joins inp, and the output
// (cmp) is the output's own recovery from the entry, r(t), sampled in the block runs
// and joined by straight lines, plus the part x that the offset drives once the
// entry's dead time is over, on one pole: dx/dt = k e - x k / gain, with k the rate
// measured upwards after the entry for e above zero and downwards from the high level
// for e below.
// The sum stops at the levels that an offset of one step holds the output at on
// either side, and is not pulled back from beyond them.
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

  real raw;
  real step_up[5];
  real step_down[5];
  real half_up;
  real half_down;
  real gain;
  real gate_level;
  real rate;
  real fall_rate;
  real entry_level;
  real entry_delay_ns;
  real entry_ns;
  real rail_high;
  real rail_low;
  real detector_threshold;
  real recovery_v[5];
  real recovery_ns[5];
  real driven;
  real level;
  real last_ns;
  bit  loaded = 0;

  function automatic real trim();
    real sum = 0.0;
    for (int bit_index = 0; bit_index < 5; bit_index++)
      if (mag[bit_index])
        sum += pol ? step_down[bit_index] : step_up[bit_index];
    if (half)
      sum += hpol ? half_down : half_up;
    return sum;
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

  // output advanced exactly over the interval since the last update, at the offset then applied
  task automatic advance();
    real start_ns, h, target, next, own, slew;
    start_ns = last_ns > entry_ns + entry_delay_ns ? last_ns : entry_ns + entry_delay_ns;
    h = ($realtime - start_ns) * 1e-9;
    last_ns = $realtime;
    if (h > 0.0) begin
      target = gain * offset;
      slew = offset < 0.0 ? fall_rate : rate;
      driven = target + (driven - target) * $exp(-h * slew / gain);
    end
    own = recovered($realtime - entry_ns);
    next = own + driven;
    if (next > level && next > rail_high)
      next = level > rail_high ? level : rail_high;
    if (next < level && next < rail_low)
      next = level < rail_low ? level : rail_low;
    driven = next - own;
    level = next;
  endtask

  task automatic evaluate();
    if (loaded) begin
      advance();
      offset = raw + trim();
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
    raw = value("raw_offset_v");
    for (int bit_index = 0; bit_index < 5; bit_index++) begin
      step_up[bit_index] = value($sformatf("step_up%0d_v", bit_index));
      step_down[bit_index] = value($sformatf("step_down%0d_v", bit_index));
    end
    half_up = value("half_up_v");
    half_down = value("half_down_v");
    gain = value("ea_gain");
    gate_level = value("gate_v");
    rate = value("integration_rate");
    fall_rate = value("fall_rate");
    entry_level = value("entry_level_v");
    for (int index = 0; index < 5; index++) begin
      recovery_v[index] = index == 0 ? entry_level : value($sformatf("recovery%0d_v", index - 1));
      recovery_ns[index] = index == 0 ? 0.0 : value($sformatf("recovery%0d_s", index - 1)) * 1e9;
    end
    entry_delay_ns = value("entry_delay_s") * 1e9;
    entry_ns = -entry_delay_ns;
    rail_high = value("cmp_high_v");
    rail_low = value("cmp_low_v");
    detector_threshold = value("detector_threshold_v");
    level = gate_level;
    driven = 0.0;
    last_ns = $realtime;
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

  always @(pol or mag or half or hpol)
    evaluate();

endmodule

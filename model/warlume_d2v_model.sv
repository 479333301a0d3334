`timescale 1ns/1ps

// gated reference and two rc sections, state advanced exactly over each interval
// of constant input: x(t + h) = xs + exp(A h) (x(t) - xs), with xs the interval's
// steady state. Voltages are taken against vrefn (kl).
module warlume_d2v_model #(
    parameter real STEP_NS = 100.0
) (
    input  logic pwm,
    output real  mid,
    output real  vdim
);
  import warlume_model_params::value;

  real vref;
  real r1, c1, r2, c2;
  real leak_mid, leak_vdim;
  real a11, a12, a21, a22;
  real lambda1, lambda2;
  real last_ns;
  real input_v;
  real supply_v;
  real k_supply;

  // steady state of the ladder at a constant input
  task automatic steady(input real u, output real mid_s, output real vdim_s);
    mid_s = u + (leak_mid + leak_vdim) * r1;
    vdim_s = mid_s + leak_vdim * r2;
  endtask

  task automatic advance(input real now_ns);
    real h, e1, e2, p, q;
    real mid_s, vdim_s, dm, dv;
    h = (now_ns - last_ns) * 1e-9;
    if (h > 0.0) begin
      steady(input_v, mid_s, vdim_s);
      e1 = $exp(lambda1 * h);
      e2 = $exp(lambda2 * h);
      // exp(A h) = p I + q A, by Sylvester's formula for two distinct eigenvalues
      p = (lambda1 * e2 - lambda2 * e1) / (lambda1 - lambda2);
      q = (e1 - e2) / (lambda1 - lambda2);
      dm = mid - mid_s;
      dv = vdim - vdim_s;
      mid = mid_s + (p + q * a11) * dm + q * a12 * dv;
      vdim = vdim_s + q * a21 * dm + (p + q * a22) * dv;
    end
    last_ns = now_ns;
  endtask

  // state from a settled start at a duty's mean, as the channel benches start
  task automatic settle(input real duty);
    real mid_s, vdim_s;
    steady(duty * vref, mid_s, vdim_s);
    mid = mid_s;
    vdim = vdim_s;
    last_ns = $realtime;
  endtask

  // charge through the input pair's gate-to-well capacitance, whose well sits on vdd: a supply
  // step dv moves vdim by k_supply dv, k_supply = C_coupling / (C_coupling + C_filter), and the
  // ladder sheds it from there. The coupling is read at the first supply change only, because the
  // calibration runs hold the supply and their parameter files leave it out.
  task automatic supply(input real volts);
    if (k_supply < 0.0)
      k_supply = value("supply_coupling");
    advance($realtime);
    vdim += k_supply * (volts - supply_v);
    supply_v = volts;
  endtask

  initial begin
    real tr, det, root;
    vref = value("vref_v");
    r1 = value("filter_r1_ohm");
    c1 = value("filter_c1_f");
    r2 = value("filter_r2_ohm");
    c2 = value("filter_c2_f");
    leak_mid = value("filter_leak_mid_a");
    leak_vdim = value("filter_leak_vdim_a");

    a11 = -(1.0 / r1 + 1.0 / r2) / c1;
    a12 = 1.0 / (r2 * c1);
    a21 = 1.0 / (r2 * c2);
    a22 = -1.0 / (r2 * c2);
    tr = a11 + a22;
    det = a11 * a22 - a12 * a21;
    root = $sqrt(tr * tr / 4.0 - det);
    lambda1 = tr / 2.0 + root;
    lambda2 = tr / 2.0 - root;

    mid = 0.0;
    vdim = 0.0;
    supply_v = 0.0;
    k_supply = -1.0;
    last_ns = $realtime;
    input_v = (pwm === 1'b1) ? vref : 0.0;
  end

  // input changes at each pwm edge
  always @(pwm) begin
    advance($realtime);
    input_v = (pwm === 1'b1) ? vref : 0.0;
  end

  // observation steps between edges
  always begin
    #(STEP_NS);
    advance($realtime);
  end

endmodule

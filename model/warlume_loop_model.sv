`timescale 1ns/1ps

// regulated sense voltage (kh - kl): a first-order approach to vdim + e at the loop's
// closed-loop bandwidth, and a discharge while hold pulls the sink gate down.
// Advanced exactly over each observation step, with vdim and e taken as held.
module warlume_loop_model #(
    parameter real STEP_NS = 100.0
) (
    input  logic hold,
    input  real  vdim,
    input  real  offset,
    output real  sense
);
  import warlume_model_params::value;

  real tau_loop;
  real tau_hold;
  real last_ns;

  task automatic advance(input real now_ns);
    real h, target, tau;
    h = (now_ns - last_ns) * 1e-9;
    if (h > 0.0) begin
      target = hold ? 0.0 : vdim + offset;
      tau = hold ? tau_hold : tau_loop;
      sense = target + (sense - target) * $exp(-h / tau);
    end
    last_ns = now_ns;
  endtask

  initial begin
    tau_loop = 1.0 / (2.0 * 3.141592653589793 * value("loop_bandwidth_hz"));
    tau_hold = value("hold_discharge_s");
    sense = 0.0;
    last_ns = $realtime;
  end

  always @(hold) advance($realtime);

  always begin
    #(STEP_NS);
    advance($realtime);
  end

endmodule

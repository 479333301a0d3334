Channel model
=============

The real-number model (model/) describes the channel in SystemVerilog, one block a file, and runs
the sequencer's RTL (rtl/warlume_cal.sv) unchanged inside it. Every parameter comes from block
runs at the corner and mismatch sample in question, made by the model bench
(benches/model_bench.py), so the model and the transistor calibration of that bench describe the
same part.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - file
     - content
   * - warlume_d2v_model.sv
     - Gated reference (vref while pwm is high, vrefn while it is low) and two RC sections with
       leakage into mid and vdim. The state x = (mid, vdim) is advanced exactly over each interval
       of constant input, x(t + h) = xs + exp(A h) (x(t) - xs), with xs the steady state of the
       interval and exp(A h) from Sylvester's formula for the two real eigenvalues of the ladder.
       Edges of pwm end an interval, and so does every observation step, which changes nothing
       in the result.
   * - warlume_ea_model.sv
     - Input-referred offset e = raw + the steps of the set magnitude bits on the side that pol
       selects + the half cell's step on the side that hpol selects. In regulation kh settles at
       vdim + e. In calibration the output (cmp) is the recovery r(t) that the entry leaves,
       sampled in the block runs, plus a part x driven by the offset once the entry's dead time
       is over, dx/dt = k e - x k / A, held between the output's levels at one step either side.
       k is the rate measured upwards after the entry where e is above zero, and downwards from
       the high level where it is below. The detector's threshold decides cmp.
   * - warlume_loop_model.sv
     - Sense voltage kh - kl: a first-order approach to vdim + e at the loop's closed-loop
       bandwidth, and a discharge to zero while hold is high.
   * - warlume_channel_model.sv
     - The filter, the amplifier, the nand2 detector (det = !(cmp & cal)) and the loop around the
       sequencer.
   * - warlume_model_params.sv
     - Reads the parameter file (+params=), one name and value a line. A missing, repeated or
       unreadable entry stops the run.

Parameters and the block runs that give them
--------------------------------------------

The model bench runs three decks at the corner and seed of its run, then the model. The trim
steps and the calibration entry are run on the whole channel's netlist, with sources in the
sequencer's place (benches/model_sequencer.spice), because the kit draws mismatch in the order of
the instances, and a deck with the regulator alone draws another part (doc/failures.rst, "Model
block runs drew another part").

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - parameter
     - block run
   * - raw_offset_v, step_up0_v to step_up4_v, step_down0_v to step_down4_v, half_up_v, half_down_v
     - Channel, operating points at code 0, at each bit alone on each side and at the half cell on
       each side, kh - vdim with vdim at 200 mV and pwm high. A step is the change from code 0.
   * - gate_v, loop_bandwidth_hz
     - Channel, the sink gate at code 0, and 0.35 over the 10 to 90 % rise time of kh after one
       trim step.
   * - integration_rate, entry_delay_s, entry_level_v
     - Channel, two calibration entries from regulation at the two least offsets at or above
       zero. The difference of the two outputs at 0.3 and 0.6 us after the entry gives the rate
       k and the dead time, and the slower entry gives the level the entry leaves.
   * - recovery0_v to recovery3_v
     - Channel, an entry at code 0, the output at 0.3, 0.6, 1 and 2 us after it, less k e t.
       The sign decision and the first judged sample fall 1 and 2 us after the entry. Where the
       raw offset moves this entry by more than 0.3 V, the level that the entry leaves is held.
   * - fall_rate
     - Channel, in calibration at the high level (an offset of about 0.5 mV), a step of the code
       to about -0.3 mV, and the output's fall from 0.05 to 0.45 V below its start.
   * - cmp_high_v, cmp_low_v, detector_threshold_v
     - Channel, operating points in calibration at offsets of about one step either way, and the
       output where the detector falls as the output ramps up.
   * - filter_r1_ohm, filter_c1_f, filter_r2_ohm, filter_c2_f, filter_leak_mid_a, filter_leak_vdim_a
     - The filter alone with pwm high: both node transfers and the reference's current at 100 Hz,
       and the nodes' offsets at the operating point. The filter's mismatch is drawn apart from
       the channel's, and moves its time constants by about 0.4 %.
   * - ea_gain
     - The regulator alone, the amplifier's loaded gain at 10 Hz, probed at the sink gate.

Agreement with the transistors
------------------------------

The model bench then runs benches/cal.sp on the same netlist, corner and seed, with its test-mode
code after calibration set to +31, and prints the model's and the transistors' residual offsets
after calibration, their held codes and their offsets at the forced code, and the model's
residual over raw offsets swept across the whole trim range (401 points).

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - row
     - figure
   * - model_agreement (specification)
     - offset_agreement_mv, the difference of the two residual offsets, at most 0.3 mV.
   * - model_code_difference
     - code_difference, the difference of the two held codes, zero. A model that ignored the
       output's dynamics after the entry held another code at two of the seeds (doc/failures.rst).
   * - model_forced_code
     - forced_agreement_mv, the difference of the two offsets at code +31 forced in test mode, at
       most 0.3 mV. The seeds' held codes are small (0 to 5), where a step of the nominal 0.5 mV
       holds the same code as the measured one, so the measured steps show at the full-scale
       code. With every step at its nominal value the model misses the transistors there by more
       than 0.3 mV at every recorded seed (tests/test_model_steps.py).
   * - model_sweep_residual, model_sweep_residual_typical
     - sweep_residual_mv, the worst residual over the sweep, at most 0.75 mV.

The longer records (a finer sweep at every corner and seed, the filter's ripple over duty at 20,
50 and 100 kHz, and the settling of the sense voltage) are written by ``make model-records`` to
doc/model_records.rst.

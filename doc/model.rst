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
       in the result. A change dV of the supply moves vdim by k_supply x dV, k_supply =
       C_coupling / (C_coupling + C_filter), which is the charge that the input pair's
       gate-to-well capacitance couples in, and the ladder sheds it from there. Only the
       power-up record moves the supply.
   * - warlume_ea_model.sv
     - Input-referred offset e = raw + the steps of the set magnitude bits on the side that pol
       selects + the half cell's step on the side that hpol selects + that side's bow at full
       scale times (magnitude / 31)^3. In regulation kh settles at vdim + e. In calibration the
       output (cmp) is the recovery r(t) that the entry leaves, sampled in the block runs, plus a
       part x driven by the offset on one pole, x' = k e − x k / A. x waits for the entry's dead
       time after the entry and for a dead time after each change of the trim setting. Driven
       outwards, x stops where the output meets the present code's level on that side. At code 0
       and e above zero, k is the rate measured after the entry. Elsewhere k, the dead time, the
       gain A and the level are taken along the magnitude on the straight line through the values
       measured at two codes of the side (below). The detector's threshold decides cmp. raw is
       the parameter that +raw= names, raw_offset_v unless one is given.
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

Every parameter comes from two decks on the whole channel's netlist at the corner and seed of the
run, with sources in the sequencer's place (benches/model_sequencer.spice), because the kit draws
mismatch in the order of the instances and a deck with other instances draws another part
(doc/failures.rst, "Model block runs drew another part"). The decks split the top level's joint
between the amplifier's output and the sink gate with a 0 V source, which draws no mismatch. The
bench offset vos is added to the threshold of every inp-side finger of the input pair (the range
bench's input_fingers and offset_lines), so it acts in calibration and regulation alike.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - parameter
     - block run
   * - raw_offset_v, step_up0_v to step_up4_v, step_down0_v to step_down4_v, half_up_v, half_down_v
     - Operating points at code 0, at each bit alone on each side and at the half cell on each
       side, kh − vdim with vdim at 200 mV and pwm high. A step is the change from code 0.
   * - raw_offset_minus13_v, raw_offset_plus13_v, injected_minus13_v, injected_plus13_v
     - Operating points at code 0 with the bench offset vos that takes the seed's own raw offset
       to −13 and +13 mV (vos is −13 or +13 mV less the raw offset at code 0), and that vos.
   * - gate_v, loop_bandwidth_hz
     - The sink gate at code 0, and 0.35 over the 10 to 90 % rise time of kh after one trim step.
   * - ea_gain
     - The gain at cmp in calibration at code 0: the output by operating points in calibration at
       -120, -40, 40 and 120 uV about balance (set by the bench offset), its slope where it
       crosses the detector's threshold. The own level, on that tangent at zero offset, is the
       last recovery sample.
   * - filter_r1_ohm, filter_c1_f, filter_r2_ohm, filter_c2_f, filter_leak_mid_a, filter_leak_vdim_a
     - The channel's filter at code 0: both node transfers and the reference's current at
       100 Hz, and the nodes' offsets at the operating point, which include the amplifier
       input's leakage.
   * - integration_rate, entry_delay_s
     - The up side's inner decision's rate and dead time (below), because the entry at code 0
       decides upwards near code 0 as that decision does.
   * - entry_level_v
     - A calibration entry from regulation at code 0, with a bench offset on the input pair that
       cancels the raw offset: the output 50 ns after the entry.
   * - recovery0_v to recovery3_v
     - The same entry, the output at 0.3, 0.6, 1 and 2 us after it, less the model's response to
       the offset left (a few uV), moved so that the last equals the own level. The sign decision
       and the first judged sample fall 1 and 2 us after the entry. Where the entry settles at a
       clamp, the own level is held.
   * - hold_discharge_s
     - The same entry, the time from hold rising until the sense voltage, pulled off by the sink
       gate's fall, has fallen to 1/e of its value.
   * - detector_threshold_v
     - The output where the detector flips at the first step of the inner decisions, the mean of
       the up side's rise and the down side's fall.
   * - up_inner_*, up_outer_*, down_inner_*, down_outer_*
     - Each side's decision, at two bench offsets (table below).
   * - up_bow_v, down_bow_v
     - The offset at the outer decision's first near code less raw and the steps, scaled to
       full scale by the cube of the code.
   * - supply_coupling, vdd_v
     - Not from the model bench. The records (model/records.py) add them to a copy of the
       parameter file of each corner's run without mismatch, from a transistor run on that run's
       netlists (benches/model_supply.inc): the regulation loop with vdim on a capacitor of
       filter_c2_f, vdd ramped from zero in 20 us with the amplifier off. supply_coupling is
       the rise of vdim over the ramp divided by that of the supply, vdd_v the supply at the end.

A decision is a step of the magnitude, in calibration, from the last code whose offset lies on
the far side of zero (by at least 0.15 mV) to each of the first two codes past zero (the first
by at least 0.1 mV), as the search makes it. The output's level on the far side is read at the
start, and the detector's flip is timed from the step. The model's own equation, with the
own level and the gain at that code, is then solved for the rate and the dead time
that give both flips, so the model flips exactly where the transistors do at those two offsets.
A dead time below zero is taken as zero, with the rate that times the first flip. The model's
offset at the first near code is made the one measured there in regulation: at the outer
decision through the side's bow, at the inner decision through its raw offset.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - decision
     - bench offset
     - parameters
   * - up_inner, down_inner
     - the one that sets the raw offset to 1.5 steps below (up) or above (down) zero, so the
       search decides near code 2
     - _code, _level_v (the low level for up, the high level for down), _rate, _delay_s
   * - up_outer, down_outer
     - the injected offsets, which take the raw offset to −13 mV (up) and +13 mV (down), where
       the search decides near code 23 with the DAC taking most of the folding current
     - as above, and _gain (the gain at cmp in calibration at the first near code, measured as
       for ea_gain)

On each side only the direction that flips the detector is measured: the output rises through
the threshold on the up side and falls on the down side. The other direction takes the value
near code 0 of the side where it is measured.

Agreement with the transistors
------------------------------

The model bench then calibrates three times, each on transistors (benches/cal.sp on the same
netlist, corner and seed) and in the model: at the seed's own offset with code +31 forced
afterwards, at the injected offset of the up side with +31 forced and at that of the down side
with −31 forced, so that both
signs' full-scale codes are compared. The transistor runs read the residual from 55 to 58 us and
the code at 58 us, force the code at 59 us and read its offset from 65 to 68 us, where the cal
bench reads at 66 to 71 and 87 to 92 us. The bench prints each run's residuals, held codes and
forced-code offsets, and then the model's residual over raw offsets swept across the whole trim
range (401 points).

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - row
     - figure
   * - model_agreement (specification)
     - offset_agreement_mv, the largest difference of the residual offsets over the three
       calibrations, at most 0.3 mV.
   * - model_code_difference
     - code_difference, the largest difference of the held codes over the three, zero. At the
       injected offsets the search decides near code 23. A model with the rates measured near
       code 0 used at every code holds another code there at two recorded runs
       (tests/test_model_steps.py).
   * - model_forced_code
     - forced_agreement_mv, the largest difference of the forced-code offsets over the three, at
       most 0.3 mV. With every step at its nominal 0.5 mV the model misses the transistors at the
       injected offsets at every corner (tests/test_model_steps.py).
   * - model_sweep_residual, model_sweep_residual_typical
     - sweep_residual_mv, the worst residual over the sweep, at most 0.75 mV.

The longer records (a finer sweep at every corner and seed, the filter's ripple over duty at 20,
50 and 100 kHz, the settling of the sense voltage, and the power-up from a supply ramp with the
supply's coupling into vdim) are written by ``make model-records`` to doc/model_records.rst.

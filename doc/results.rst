Figures of ``.ci/run on a clean clone (make check: signoff run signoff/warlume.toml and signoff/warlume_ea.toml)``, the worst over corners, points and mismatch samples.

.. list-table::
   :header-rows: 1
   :widths: 30 16 16 16 22

   * - row
     - limit
     - worst
     - where
     - netlist or model
   * - residual_offset: residual offset after calibration
     - at most 0.75 mV
     - 0.3815 mV
     - ss_cold sample 6
     - extracted amplifier, other blocks schematic
   * - residual_offset_stretch: residual offset after calibration (stretch)
     - at most 0.5 mV
     - 0.3815 mV
     - ss_cold sample 6
     - extracted amplifier, other blocks schematic
   * - cal_time: calibration done after enable, 1 MHz clock
     - at most 80 us
     - 48.519 us
     - ss_cold sample 3
     - extracted amplifier, other blocks schematic
   * - sense_error: sense-node error against duty times reference, 20 kHz PWM
     - at most 1 mV
     - 0.3103 mV
     - ss_cold vdim_mv=200 sample 2
     - extracted amplifier, other blocks schematic
   * - phase_margin: loop phase margin with the sink gate load
     - at least 50 deg
     - 79.335 deg
     - ff_hot iled_ma=20
     - extracted amplifier, other blocks schematic
   * - current_shift: LED current shift at 20 mA, drain 0.5 V to 5 V
     - at most 1 %
     - 0.000738 %
     - ff_hot
     - extracted amplifier, other blocks schematic
   * - quiescent_current: core quiescent current, LED current excluded
     - at most 160 uA
     - 48.065 uA
     - tt
     - extracted amplifier, other blocks schematic
   * - gate_headroom: sink gate below the amplifier output ceiling at 20 mA
     - at least 150 mV
     - 181.77 mV
     - ss_cold
     - extracted amplifier, other blocks schematic
   * - bias_startup: beta-multiplier bias start-up after enable
     - at most 5 us
     - 0.32669 us
     - ss_cold
     - extracted amplifier, other blocks schematic
   * - function_tt: whole channel from power-up at typical, 50% duty
     - at most 1 mV
     - 0.23716 mV
     - tt
     - extracted amplifier, other blocks schematic
   * - function: whole channel from power-up at every corner, 50% duty
     - at most 1 mV
     - 0.2702 mV
     - ss_cold
     - extracted amplifier, other blocks schematic
   * - model_agreement: model against transistors, residual offset
     - at most 0.3 mV
     - 0.008462 mV
     - ss_cold sample 3
     - model against the transistor calibration (extracted amplifier)
   * - logic_bench: self-checking logic bench failures
     - at most 0
     - 0
     - tt
     - sequencer RTL in the model
   * - logic_reset: unknown outputs after reset in Icarus
     - at most 0
     - 0
     - tt
     - synthesised sequencer netlist
   * - flow_violations: routing and antenna violations of the logic in the stock flow
     - at most 0
     - 0
     - tt
     - routed layout of the stock flow
   * - flow_slack: worst setup and hold slack, slow and fast corners, 5% derate
     - at least 0 ns
     - 0.1883 ns
     - tt
     - routed layout of the stock flow
   * - trim_lsb: trim dac step, input-referred
     - at least 0.45, at most 0.6 mV
     - 0.5176 to 0.55121 mV
     - tt sample 5
     - extracted amplifier, other blocks schematic
   * - trim_range: trim dac reach, the smaller of the two signs
     - at least 14 mV
     - 15.85 mV
     - tt sample 6
     - extracted amplifier, other blocks schematic
   * - trim_dnl: trim dac step error at the worst code
     - at most 0.2 LSB
     - 0.11465 LSB
     - tt sample 7
     - extracted amplifier, other blocks schematic
   * - trim_half_up: half cell against a positive offset, in steps of the dac
     - at least 0.4, at most 0.6 LSB
     - 0.46464 to 0.50356 LSB
     - tt sample 4
     - extracted amplifier, other blocks schematic
   * - trim_half_down: half cell against a negative offset, in steps of the dac
     - at least 0.4, at most 0.6 LSB
     - 0.45305 to 0.48894 LSB
     - tt sample 7
     - extracted amplifier, other blocks schematic
   * - held_code_dimming: residual offset at vdim 200 mV with the code and half bit found at vdim 10 mV
     - at most 0.75 mV
     - 0.39287 mV
     - tt sample 2
     - extracted amplifier, other blocks schematic
   * - held_code_temperature: residual offset at the other end of the temperature range with the code and half bit found at the corner's
     - at most 0.75 mV
     - 0.23606 mV
     - tt sample 2
     - extracted amplifier, other blocks schematic
   * - range_residual: residual offset after calibration with a bench offset added to the input pair
     - at most 0.75 mV
     - 0.225 mV
     - ff_hot vos_mv=-13 sample 2
     - extracted amplifier, other blocks schematic
   * - range_residual_stretch: residual offset after calibration with a bench offset added to the input pair (stretch)
     - at most 0.5 mV
     - 0.225 mV
     - ff_hot vos_mv=-13 sample 2
     - extracted amplifier, other blocks schematic
   * - range_code: held code against the code that the raw offset calls for at the mean step
     - at most 2
     - 1
     - tt vos_mv=-13 sample 2
     - extracted amplifier, other blocks schematic
   * - range_full_scale_code: held code with the bench offset beyond the trim range: the full-scale code
     - at most 0
     - 0
     - tt vos_mv=-20
     - extracted amplifier, other blocks schematic
   * - range_full_scale_done: calibration done with the bench offset beyond the trim range, 1 MHz clock
     - at most 80 us
     - 48.511 us
     - tt vos_mv=-20
     - extracted amplifier, other blocks schematic
   * - range_full_scale_half: half cell with the held direction when the full-scale code never flips
     - at most 0
     - 0
     - tt vos_mv=-20
     - extracted amplifier, other blocks schematic
   * - bias_ib1: bias current ib1 into the amplifier's p mirrors
     - at least 1.4, at most 3.4 uA
     - 1.7516 to 2.729 uA
     - ss_cold
     - extracted amplifier, other blocks schematic
   * - bias_ib2: bias current ib2 into the amplifier's p cascode bias
     - at least 0.6, at most 1.7 uA
     - 0.77892 to 1.3012 uA
     - ss_cold
     - extracted amplifier, other blocks schematic
   * - phase_margin_full_code: loop phase margin at the full-scale trim codes, half cell set with the code
     - at least 50 deg
     - 74.605 deg
     - ff_hot code=31 iled_ma=20
     - extracted amplifier, other blocks schematic
   * - gate_headroom_temperature: sink gate below the output ceiling at 20 mA, at both ends of the temperature range
     - at least 150 mV
     - 181.77 mV
     - ss_cold temp=-40
     - extracted amplifier, other blocks schematic
   * - gate_headroom_full_code: sink gate below the output ceiling at 20 mA, at the full-scale trim codes
     - at least 150 mV
     - 203.51 mV
     - ss_cold code=-31
     - extracted amplifier, other blocks schematic
   * - gain_high_gate: amplifier dc gain at the sink gate for 20 mA
     - at least 80 dB
     - 98.8 dB
     - ff_hot temp=85
     - extracted amplifier, other blocks schematic
   * - gain_low_gate: amplifier dc gain at the sink gate for 1 mA
     - at least 80 dB
     - 87.052 dB
     - ff_hot temp=85
     - extracted amplifier, other blocks schematic
   * - inner_booster_left: phase margin of the left folding-node booster loop
     - at least 60 deg
     - 79.758 deg
     - ff_hot cal=0 iled_ma=20
     - extracted amplifier, other blocks schematic
   * - inner_booster_right: phase margin of the right folding-node booster loop
     - at least 60 deg
     - 79.718 deg
     - ff_hot cal=0 iled_ma=20
     - extracted amplifier, other blocks schematic
   * - inner_booster_output: phase margin of the output-cascode booster loop
     - at least 60 deg
     - 72.321 deg
     - ff_hot cal=0 iled_ma=20
     - extracted amplifier, other blocks schematic
   * - inner_dac_reference: phase margin of the dac reference loop
     - at least 60 deg
     - 72.984 deg
     - ff_hot cal=0 iled_ma=20
     - extracted amplifier, other blocks schematic
   * - sense_error_100khz: sense-node error against duty times reference, 100 kHz PWM
     - at most 1 mV
     - 0.33181 mV
     - ss_cold pwm_khz=100 vdim_mv=190 sample 2
     - extracted amplifier, other blocks schematic
   * - sense_error_full_scale_edges: sense-node error at 190 mV (duty 0.95), 20 kHz PWM, with both edges near full scale
     - at most 1 mV
     - 0.3095 mV
     - ss_cold vdim_mv=190 sample 2
     - extracted amplifier, other blocks schematic
   * - enable_vdim_step: vdim step from before enable to after calibration, 20 kHz PWM
     - at least -0.1, at most 0.1 mV
     - -0.07088 to 0.0768 mV
     - ff_hot vdim_mv=200 sample 4
     - extracted amplifier, other blocks schematic
   * - enable_vdim_step_100khz: vdim step from before enable to after calibration, 100 kHz PWM
     - at least -0.1, at most 0.1 mV
     - -0.07739 to 0.075 mV
     - ss_cold pwm_khz=100 vdim_mv=100 sample 2
     - extracted amplifier, other blocks schematic
   * - enable_vdim_step_full_scale_edges: vdim step from before enable to after calibration at 190 mV, 20 kHz PWM
     - at least -0.1, at most 0.1 mV
     - -0.0613 to 0.0698 mV
     - ff_hot vdim_mv=190 sample 1
     - extracted amplifier, other blocks schematic
   * - power_up_ramp: sense node kh against vdim, both against kl, after a 20 us supply ramp from zero with en high, the filter preset at t = 0, and calibration
     - at most 1 mV
     - 0.2004 mV
     - ff_hot ramp_us=20
     - extracted amplifier, other blocks schematic
   * - supply_step: sense error against duty times reference after a supply step from 1.62 V to 1.98 V and back with 1 us edges in regulation, 50% duty at 20 kHz, the supply starting at 1.62 V in place of the corner's own
     - at most 1 mV
     - 0.34592 mV
     - ss_cold step_mv=360 vdd=1.62 sample 2
     - extracted amplifier, other blocks schematic
   * - decision_noise: amplifier input noise averaged over one 1 us decision, an estimate from .noise
     - at most 50 uV
     - 23.634 uV
     - tt
     - extracted amplifier, other blocks schematic; an estimate from .noise
   * - model_code_difference: held code of the model against the transistor calibration's, at the seed's offset and with a bench offset that takes the raw offset to 13 mV either way
     - at most 0
     - 0
     - tt sample 1
     - model against the transistor calibration (extracted amplifier)
   * - model_forced_code: model against transistors, offset at a full-scale code forced in test mode, at the seed's offset and with a bench offset that takes the raw offset to 13 mV either way
     - at most 0.3 mV
     - 0.066598 mV
     - ss_cold sample 1
     - model against the transistor calibration (extracted amplifier)
   * - model_sweep_residual: model's residual offset over raw offsets across the trim range, block-simulated steps
     - at most 0.75 mV
     - 0.39288 mV
     - ss_cold sample 4
     - model, parameters from block runs of the extracted amplifier
   * - model_sweep_residual_typical: model's residual offset over raw offsets across the trim range, typical parts
     - at most 0.75 mV
     - 0.30741 mV
     - tt
     - model, parameters from block runs of the extracted amplifier
   * - residual_offset: residual offset of the drawn amplifier and trim DAC after the calibration search
     - at most 0.75 mV
     - 0.24417 mV
     - ss_cold sample 3
     - extracted amplifier

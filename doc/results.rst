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
     - 0.3194 mV
     - ss_cold sample 7
     - extracted amplifier, other blocks schematic
   * - residual_offset_stretch: residual offset after calibration (stretch)
     - at most 0.5 mV
     - 0.3194 mV
     - ss_cold sample 7
     - extracted amplifier, other blocks schematic
   * - cal_time: calibration done after enable, 1 MHz clock
     - at most 80 us
     - 48.519 us
     - ss_cold sample 1
     - extracted amplifier, other blocks schematic
   * - sense_error: sense-node error against duty times reference, 20 kHz PWM
     - at most 1 mV
     - 0.35435 mV
     - ff_hot vdim_mv=100 sample 4
     - extracted amplifier, other blocks schematic
   * - phase_margin: loop phase margin with the sink gate load
     - at least 50 deg
     - 79.341 deg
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
     - 0.32968 us
     - ss_cold
     - extracted amplifier, other blocks schematic
   * - function_tt: whole channel from power-up at typical, 50% duty
     - at most 1 mV
     - 0.37136 mV
     - tt
     - extracted amplifier, other blocks schematic
   * - function: whole channel from power-up at every corner, 50% duty
     - at most 1 mV
     - 0.38231 mV
     - ff_hot
     - extracted amplifier, other blocks schematic
   * - model_agreement: model against transistors, residual offset
     - at most 0.3 mV
     - 0.008496 mV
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
     - 0.50991 to 0.5669 mV
     - tt sample 7
     - extracted amplifier, other blocks schematic
   * - trim_range: trim dac reach, the smaller of the two signs
     - at least 14 mV
     - 15.547 mV
     - tt sample 6
     - extracted amplifier, other blocks schematic
   * - trim_dnl: trim dac step error at the worst code
     - at most 0.2 LSB
     - 0.1118 LSB
     - tt sample 7
     - extracted amplifier, other blocks schematic
   * - trim_half_up: half cell against a positive offset, in steps of the dac
     - at least 0.4, at most 0.6 LSB
     - 0.45819 to 0.52057 LSB
     - tt sample 8
     - extracted amplifier, other blocks schematic
   * - trim_half_down: half cell against a negative offset, in steps of the dac
     - at least 0.4, at most 0.6 LSB
     - 0.42457 to 0.48883 LSB
     - tt sample 7
     - extracted amplifier, other blocks schematic
   * - held_code_dimming: residual offset at vdim 200 mV with the code and half bit found at vdim 10 mV
     - at most 0.75 mV
     - 0.30363 mV
     - tt sample 2
     - extracted amplifier, other blocks schematic
   * - held_code_temperature: residual offset at the other end of the temperature range with the code and half bit found at the corner's
     - at most 0.75 mV
     - 0.17807 mV
     - tt sample 1
     - extracted amplifier, other blocks schematic
   * - range_residual: residual offset after calibration with a bench offset added to the input pair
     - at most 0.75 mV
     - 0.2785 mV
     - tt vos_mv=-7 sample 1
     - extracted amplifier, other blocks schematic
   * - range_residual_stretch: residual offset after calibration with a bench offset added to the input pair (stretch)
     - at most 0.5 mV
     - 0.2785 mV
     - tt vos_mv=-7 sample 1
     - extracted amplifier, other blocks schematic
   * - range_code: held code against the code that the raw offset calls for at the mean step
     - at most 2
     - 1
     - tt vos_mv=-7 sample 1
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
     - 74.613 deg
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
     - 98.793 dB
     - ff_hot temp=85
     - extracted amplifier, other blocks schematic
   * - gain_low_gate: amplifier dc gain at the sink gate for 1 mA
     - at least 80 dB
     - 87.052 dB
     - ff_hot temp=85
     - extracted amplifier, other blocks schematic
   * - inner_booster_left: phase margin of the left folding-node booster loop
     - at least 60 deg
     - 79.776 deg
     - ff_hot cal=0 iled_ma=20
     - extracted amplifier, other blocks schematic
   * - inner_booster_right: phase margin of the right folding-node booster loop
     - at least 60 deg
     - 79.731 deg
     - ff_hot cal=0 iled_ma=20
     - extracted amplifier, other blocks schematic
   * - inner_booster_output: phase margin of the output-cascode booster loop
     - at least 60 deg
     - 72.321 deg
     - ff_hot cal=0 iled_ma=20
     - extracted amplifier, other blocks schematic
   * - inner_dac_reference: phase margin of the dac reference loop
     - at least 60 deg
     - 73 deg
     - ff_hot cal=0 iled_ma=20
     - extracted amplifier, other blocks schematic
   * - sense_error_100khz: sense-node error against duty times reference, 100 kHz PWM
     - at most 1 mV
     - 0.42234 mV
     - ff_hot pwm_khz=100 vdim_mv=10 sample 1
     - extracted amplifier, other blocks schematic
   * - sense_error_full_scale_edges: sense-node error at 190 mV (duty 0.95), 20 kHz PWM, with both edges near full scale
     - at most 1 mV
     - 0.31511 mV
     - ss_cold vdim_mv=190 sample 1
     - extracted amplifier, other blocks schematic
   * - decision_noise: amplifier input noise averaged over one 1 us decision, an estimate from .noise
     - at most 50 uV
     - 23.634 uV
     - tt
     - extracted amplifier, other blocks schematic; an estimate from .noise
   * - model_code_difference: held code of the model against the transistor calibration's, at the seed's offset and with 13 mV added either way
     - at most 0
     - 0
     - tt sample 1
     - model against the transistor calibration (extracted amplifier)
   * - model_forced_code: model against transistors, offset at a full-scale code forced in test mode, at the seed's offset and with 13 mV added either way
     - at most 0.3 mV
     - 0.048582 mV
     - ss_cold sample 1
     - model against the transistor calibration (extracted amplifier)
   * - model_sweep_residual: model's residual offset over raw offsets across the trim range, block-simulated steps
     - at most 0.75 mV
     - 0.4185 mV
     - ss_cold sample 1
     - model, parameters from block runs of the extracted amplifier
   * - model_sweep_residual_typical: model's residual offset over raw offsets across the trim range, typical parts
     - at most 0.75 mV
     - 0.30737 mV
     - tt
     - model, parameters from block runs of the extracted amplifier
   * - residual_offset: residual offset of the drawn amplifier and trim DAC after the calibration search
     - at most 0.75 mV
     - 0.32945 mV
     - ss_cold sample 2
     - extracted amplifier

# Warlume

Warlume is one backlight current-sink channel of a phone power-management chip, on SKY130. A PWM duty D becomes an analog reference vdim = D × 200 mV through a gated reference and a two-section RC filter. An error amplifier drives a 5 V NMOS sink until the voltage across the 10 Ω res_generic_po Kelvin sense resistor equals vdim. The LED current is vdim over that resistor, up to 20 mA with the resistor at its nominal value, so its full scale follows the resistor's process corner and temperature. Calibration trims the sense voltage, not the current. The amplifier is never chopped. Its offset is removed at every enable by a 6-bit trim DAC (sign and five magnitude bits) that counts up until a standard-cell detector flips, and the first code that flips is held with a half step against it.

Every analog block is a transistor-level xschem schematic, the sequencer is SystemVerilog co-simulated in ngspice, and the whole channel calibrates and regulates at every corner. The error amplifier with its trim DAC (warlume_ea) is drawn in Magic, extracted, and simulated from its extraction in every bench of the channel. The channel's real-number model takes its parameters from block runs at each corner and mismatch sample and agrees with the transistor calibration, the sequencer's RTL is checked against the model, and the sequencer goes through the stock OpenROAD flow. doc/datasheet.rst is the channel's datasheet.

The trim DAC's unit current is the reference (vref − vrefn) over a resistor, so the trim step scales with the reference: 0.50 to 0.57 mV at the product's 200 mV over the corners, crossings and samples run, and half that at 100 mV. Every calibration bench therefore runs at 200 mV.

## Block diagram

```
 vref ──┐ vrefn = kl
 pwm ───┴─[ warlume_d2v: gate switches, 10 MΩ / 50 pF, 10 MΩ / 50 pF ]── vdim ──┐
 ┌──────────────────────────────── warlume_regulator ───────────────────────────┴──────────────────────┐
 │                                              (+)                                                    │
 │                          [ warlume_ea: boosted folded cascode, trim DAC ]── out ──[ warlume_sink ]── cath
 │ kh ──────────────────────────────────────────(−)    │ cmp                   gate │            │ src │
 │                                           [ nand2 detector ]             (hold)    [ warlume_rsense 10 Ω ]
 │ [ warlume_bias: beta multiplier with start-up ] ── amplifier and DAC currents          kh, kl     pgnd
 └──────────────────────────────────────────────────────────────────────────────────────────────────────┘
 clk, en, rst_n, test_* ──[ warlume_cal ]◄── det
                      bias_en, cal, hold, pol, mag[4:0], half, hpol, done, code[5:0]
```

warlume_core is the filter and warlume_regulator, and warlume is the core with the sequencer and the pin buffers (spice/warlume.spice).

## Results

The table below is written by `make results` from the last sign-off run. Its corners are the specification's: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, −40 C, resistors and capacitors high, cath 0.5 V) and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low, cath 5.5 V). In every transistor run warlume_ea is the netlist extracted from its layout (capacitance only), and warlume_d2v, warlume_bias, warlume_sink and warlume_rsense are schematics. Rows with samples use fixed mismatch seeds. The worst value over corners, points and samples is given, and the range where a row has a lower and an upper limit.

<!-- results: written by doc/results.py -->
Figures of `.ci/run on a clean clone (make check: signoff run signoff/warlume.toml and signoff/warlume_ea.toml)`, the worst over corners, points and mismatch samples.

| row | limit | worst | where | netlist or model |
|---|---|---|---|---|
| residual_offset: residual offset after calibration | at most 0.75 mV | 0.3815 mV | ss_cold sample 6 | extracted amplifier, other blocks schematic |
| residual_offset_stretch: residual offset after calibration (stretch) | at most 0.5 mV | 0.3815 mV | ss_cold sample 6 | extracted amplifier, other blocks schematic |
| cal_time: calibration done after enable, 1 MHz clock | at most 80 us | 48.519 us | ss_cold sample 3 | extracted amplifier, other blocks schematic |
| sense_error: sense-node error against duty times reference, 20 kHz PWM | at most 1 mV | 0.3103 mV | ss_cold vdim_mv=200 sample 2 | extracted amplifier, other blocks schematic |
| phase_margin: loop phase margin with the sink gate load | at least 50 deg | 79.335 deg | ff_hot iled_ma=20 | extracted amplifier, other blocks schematic |
| current_shift: LED current shift at 20 mA, drain 0.5 V to 5 V | at most 1 % | 0.000738 % | ff_hot | extracted amplifier, other blocks schematic |
| quiescent_current: core quiescent current, LED current excluded | at most 160 uA | 48.065 uA | tt | extracted amplifier, other blocks schematic |
| gate_headroom: sink gate below the amplifier output ceiling at 20 mA | at least 150 mV | 181.77 mV | ss_cold | extracted amplifier, other blocks schematic |
| bias_startup: beta-multiplier bias start-up after enable | at most 5 us | 0.32669 us | ss_cold | extracted amplifier, other blocks schematic |
| function_tt: whole channel from power-up at typical, 50% duty | at most 1 mV | 0.23716 mV | tt | extracted amplifier, other blocks schematic |
| function: whole channel from power-up at every corner, 50% duty | at most 1 mV | 0.2702 mV | ss_cold | extracted amplifier, other blocks schematic |
| model_agreement: model against transistors, residual offset | at most 0.3 mV | 0.008462 mV | ss_cold sample 3 | model against the transistor calibration (extracted amplifier) |
| logic_bench: self-checking logic bench failures | at most 0 | 0 | tt | sequencer RTL in the model |
| logic_reset: unknown outputs after reset in Icarus | at most 0 | 0 | tt | synthesised sequencer netlist |
| flow_violations: routing and antenna violations of the logic in the stock flow | at most 0 | 0 | tt | routed layout of the stock flow |
| flow_slack: worst setup and hold slack, slow and fast corners, 5% derate | at least 0 ns | 0.1883 ns | tt | routed layout of the stock flow |
| trim_lsb: trim dac step, input-referred | at least 0.45, at most 0.6 mV | 0.5176 to 0.55121 mV | tt sample 5 | extracted amplifier, other blocks schematic |
| trim_range: trim dac reach, the smaller of the two signs | at least 14 mV | 15.85 mV | tt sample 6 | extracted amplifier, other blocks schematic |
| trim_dnl: trim dac step error at the worst code | at most 0.2 LSB | 0.11465 LSB | tt sample 7 | extracted amplifier, other blocks schematic |
| trim_half_up: half cell against a positive offset, in steps of the dac | at least 0.4, at most 0.6 LSB | 0.46464 to 0.50356 LSB | tt sample 4 | extracted amplifier, other blocks schematic |
| trim_half_down: half cell against a negative offset, in steps of the dac | at least 0.4, at most 0.6 LSB | 0.45305 to 0.48894 LSB | tt sample 7 | extracted amplifier, other blocks schematic |
| held_code_dimming: residual offset at vdim 200 mV with the code and half bit found at vdim 10 mV | at most 0.75 mV | 0.39287 mV | tt sample 2 | extracted amplifier, other blocks schematic |
| held_code_temperature: residual offset at the other end of the temperature range with the code and half bit found at the corner's | at most 0.75 mV | 0.23606 mV | tt sample 2 | extracted amplifier, other blocks schematic |
| range_residual: residual offset after calibration with a bench offset added to the input pair | at most 0.75 mV | 0.225 mV | ff_hot vos_mv=-13 sample 2 | extracted amplifier, other blocks schematic |
| range_residual_stretch: residual offset after calibration with a bench offset added to the input pair (stretch) | at most 0.5 mV | 0.225 mV | ff_hot vos_mv=-13 sample 2 | extracted amplifier, other blocks schematic |
| range_code: held code against the code that the raw offset calls for at the mean step | at most 2 | 1 | tt vos_mv=-13 sample 2 | extracted amplifier, other blocks schematic |
| range_full_scale_code: held code with the bench offset beyond the trim range: the full-scale code | at most 0 | 0 | tt vos_mv=-20 | extracted amplifier, other blocks schematic |
| range_full_scale_done: calibration done with the bench offset beyond the trim range, 1 MHz clock | at most 80 us | 48.511 us | tt vos_mv=-20 | extracted amplifier, other blocks schematic |
| range_full_scale_half: half cell with the held direction when the full-scale code never flips | at most 0 | 0 | tt vos_mv=-20 | extracted amplifier, other blocks schematic |
| bias_ib1: bias current ib1 into the amplifier's p mirrors | at least 1.4, at most 3.4 uA | 1.7516 to 2.729 uA | ss_cold | extracted amplifier, other blocks schematic |
| bias_ib2: bias current ib2 into the amplifier's p cascode bias | at least 0.6, at most 1.7 uA | 0.77892 to 1.3012 uA | ss_cold | extracted amplifier, other blocks schematic |
| phase_margin_full_code: loop phase margin at the full-scale trim codes, half cell set with the code | at least 50 deg | 74.605 deg | ff_hot code=31 iled_ma=20 | extracted amplifier, other blocks schematic |
| gate_headroom_temperature: sink gate below the output ceiling at 20 mA, at both ends of the temperature range | at least 150 mV | 181.77 mV | ss_cold temp=-40 | extracted amplifier, other blocks schematic |
| gate_headroom_full_code: sink gate below the output ceiling at 20 mA, at the full-scale trim codes | at least 150 mV | 203.51 mV | ss_cold code=-31 | extracted amplifier, other blocks schematic |
| gain_high_gate: amplifier dc gain at the sink gate for 20 mA | at least 80 dB | 98.8 dB | ff_hot temp=85 | extracted amplifier, other blocks schematic |
| gain_low_gate: amplifier dc gain at the sink gate for 1 mA | at least 80 dB | 87.052 dB | ff_hot temp=85 | extracted amplifier, other blocks schematic |
| inner_booster_left: phase margin of the left folding-node booster loop | at least 60 deg | 79.758 deg | ff_hot cal=0 iled_ma=20 | extracted amplifier, other blocks schematic |
| inner_booster_right: phase margin of the right folding-node booster loop | at least 60 deg | 79.718 deg | ff_hot cal=0 iled_ma=20 | extracted amplifier, other blocks schematic |
| inner_booster_output: phase margin of the output-cascode booster loop | at least 60 deg | 72.321 deg | ff_hot cal=0 iled_ma=20 | extracted amplifier, other blocks schematic |
| inner_dac_reference: phase margin of the dac reference loop | at least 60 deg | 72.984 deg | ff_hot cal=0 iled_ma=20 | extracted amplifier, other blocks schematic |
| sense_error_100khz: sense-node error against duty times reference, 100 kHz PWM | at most 1 mV | 0.33181 mV | ss_cold pwm_khz=100 vdim_mv=190 sample 2 | extracted amplifier, other blocks schematic |
| sense_error_full_scale_edges: sense-node error at 190 mV (duty 0.95), 20 kHz PWM, with both edges near full scale | at most 1 mV | 0.3095 mV | ss_cold vdim_mv=190 sample 2 | extracted amplifier, other blocks schematic |
| enable_vdim_step: vdim step from before enable to after calibration, 20 kHz PWM | at least -0.1, at most 0.1 mV | -0.07088 to 0.0768 mV | ff_hot vdim_mv=200 sample 4 | extracted amplifier, other blocks schematic |
| enable_vdim_step_100khz: vdim step from before enable to after calibration, 100 kHz PWM | at least -0.1, at most 0.1 mV | -0.07739 to 0.075 mV | ss_cold pwm_khz=100 vdim_mv=100 sample 2 | extracted amplifier, other blocks schematic |
| enable_vdim_step_full_scale_edges: vdim step from before enable to after calibration at 190 mV, 20 kHz PWM | at least -0.1, at most 0.1 mV | -0.0613 to 0.0698 mV | ff_hot vdim_mv=190 sample 1 | extracted amplifier, other blocks schematic |
| power_up_ramp: sense node kh against vdim, both against kl, after a 20 us supply ramp from zero with en high, the filter preset at t = 0, and calibration | at most 1 mV | 0.2004 mV | ff_hot ramp_us=20 | extracted amplifier, other blocks schematic |
| supply_step: sense error against duty times reference after a supply step from 1.62 V to 1.98 V and back with 1 us edges in regulation, 50% duty at 20 kHz, the supply starting at 1.62 V in place of the corner's own | at most 1 mV | 0.34592 mV | ss_cold step_mv=360 vdd=1.62 sample 2 | extracted amplifier, other blocks schematic |
| decision_noise: amplifier input noise averaged over one 1 us decision, an estimate from .noise | at most 50 uV | 23.634 uV | tt | extracted amplifier, other blocks schematic; an estimate from .noise |
| model_code_difference: held code of the model against the transistor calibration's, at the seed's offset and with a bench offset that takes the raw offset to 13 mV either way | at most 0 | 0 | tt sample 1 | model against the transistor calibration (extracted amplifier) |
| model_forced_code: model against transistors, offset at a full-scale code forced in test mode, at the seed's offset and with a bench offset that takes the raw offset to 13 mV either way | at most 0.3 mV | 0.066598 mV | ss_cold sample 1 | model against the transistor calibration (extracted amplifier) |
| model_sweep_residual: model's residual offset over raw offsets across the trim range, block-simulated steps | at most 0.75 mV | 0.39288 mV | ss_cold sample 4 | model, parameters from block runs of the extracted amplifier |
| model_sweep_residual_typical: model's residual offset over raw offsets across the trim range, typical parts | at most 0.75 mV | 0.30741 mV | tt | model, parameters from block runs of the extracted amplifier |
| residual_offset: residual offset of the drawn amplifier and trim DAC after the calibration search | at most 0.75 mV | 0.24417 mV | ss_cold sample 3 | extracted amplifier |
<!-- end of results -->

The model rows compare the channel's real-number model (doc/model.rst) with the transistor calibration of the same corner and mismatch sample, at the seed's own offset and with a bench offset on the input pair that takes the raw offset to 13 mV either way, where the search decides near code 23. The logic rows come from the sequencer's RTL against the model and from its synthesised netlist in Icarus (doc/logic.rst), and the flow rows from the stock OpenROAD flow (doc/flow.rst). The datasheet, doc/datasheet.rst, holds the same table.

The drawn amplifier alone, `signoff run signoff/warlume_ea.toml`: zero DRC errors (KLayout deck and Magic's full rules), LVS matched (183 devices, 23 ports), 197.6 × 150.9 µm (29,870 µm²), 1,890 fF of extracted wiring, and a residual offset after the calibration search of at most 0.244 mV (ss_cold, 8 samples a corner, limit 0.75 mV). Its bench finds the code by operating points, so it sees the DC terms of the residual. The cal bench above sees the dynamic ones as well.

The cal bench also prints the LED current's overshoot at the release that ends calibration, with the reference at 200 mV and pwm high: 20.0 to 25.1% over its settled value at 20 mA (a peak of 22.1 to 26.6 mA), over the three corners and 8 samples. It has no row.

The noise bench estimates the amplifier's input-referred noise from a noise analysis, because devices make no noise in a transient run. `signoff sim signoff/warlume.toml noise --corner tt,ss_cold,ff_hot` (warlume_ea extracted, the other blocks schematics, no mismatch) gives 29.3 to 30.7 µV rms from 1 Hz to 1 MHz, and at most 23.6 µV rms (tt) in one 1 µs decision, which is 0.047 of the 0.5 mV LSB. Its row of the project's own, decision_noise, holds the decision's noise at 50 µV (a tenth of a step) at every corner, so `signoff run` runs it. doc/noise.rst gives its figures and their effect on the calibration.

The crossings of the specification's ranges beyond these corners (ss at 1.62 V and 85 C, ff at 1.62 V and −40 C, and the passives against the transistors) are run by `make crossings`, outside CI. Their table is doc/crossings.rst, and every row shown there is met.

The headroom is the sink gate's distance at 20 mA from the output ceiling, the highest output at which the amplifier's open-loop DC gain still reaches 80 dB.

signoff/pending lists any item not built or not met, with its reason, and every run prints it. It holds the four blocks not yet drawn (warlume_sink, warlume_rsense, warlume_bias and warlume_d2v), whose configurations and locked rows follow their layouts.

## Set-up and use

The machine needs the SKY130 PDK under `$PDK_ROOT` (sky130A), xschem, ngspice 45 with its d_cosim Icarus bridge (ivlng), Icarus Verilog, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, netgen, KLayout, Python 3 and make. The sign-off command `signoff` is a tool the project needs: it runs the benches at every corner, checks and extracts the layout, and judges each figure against the specification's limits, which are copied unchanged into signoff/warlume.limits.toml and signoff/warlume_ea.limits.toml. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything failing is on the pending list.

| command | what it does |
|---|---|
| `make channel` | main job: builds the netlists, the co-simulated sequencer, the model and the amplifier's layout, then runs the whole channel at the typical corner from a power-on reset at full supply (row function_tt) and from a supply ramp from zero (row power_up_ramp) |
| `make check` | the tests: sequencer and measurement tests, then the layout and `signoff run` on every configuration in signoff/, and the pending list |
| `make layout` | draws warlume_ea with layout/warlume_ea.tcl into build/layout/ |
| `make layout-image` | renders doc/warlume_ea_layout.png from the layout |
| `make flow` | the sequencer from RTL to GDS in the stock OpenROAD flow, timed at the slow and fast corners, into build/flow/ |
| `make crossings` | the crossing corners, outside CI, written to doc/crossings.rst |
| `make model-records` | the model bench at every corner and sample, then the model's finer offset sweep, ripple, settling and power-up from zero, outside CI, written to doc/model_records.rst |
| `make model-cases` | copies those runs' parameters and transistor figures into tests/cases/model_runs |
| `make model-parameters` | the typical parts' parameters of the logic bench, tests/cases/model_parameters_tt.txt |
| `make results` | the results tables of this README and of the datasheet, from the last `make check` |
| `make plots` | the datasheet figures, outside CI: signoff sim into build/plots/, PNGs and doc/plots.rst into doc/ (`PLOTS_JOBS=2` runs at once; 21 minutes) |

`make channel` is the main job. On a fresh clone with an empty HOME it took 1 min 19 s of wall time on eight cores (150 CPU-seconds), building everything it simulates and running its two channel runs at once.

.ci/run runs `make channel` on its clean clone and then `make check`. On a clean clone with eight cores and an empty HOME the whole run took 28 min 45 s of wall time and 173.7 CPU-minutes (171.6 user and 2.1 system), and both configurations ended SIGNOFF PASS. The benches' shares were about 49 minutes for dim, 46 for model, 22 for range, 15 for cal and 7 for channel. The longest single run was the model bench at ff_hot, sample 4 (252 s while the other runs shared the cores). On two cores the same CPU time would take about 90 minutes, an estimate that was not run.

## Files

| folder | content |
|---|---|
| xschem/ | the five leaf schematics and their symbols, edited in xschem |
| spice/ | warlume.spice: the top (warlume_regulator, warlume_core and warlume) |
| rtl/ | warlume_cal.sv, the calibration sequencer |
| model/ | the channel's real-number model, one block a file, its testbenches (tb/), and the records' and test cases' writers |
| flow/ | the sequencer's OpenROAD-flow-scripts configuration, SDC, run script, sign-off timing and figure reader |
| layout/ | the Magic Tcl script of warlume_ea and the layout picture's generator |
| benches/ | the ngspice decks and command benches that signoff runs, their rigs, measurement fragments and scripts, the co-simulation wrapper (cosim/), and the crossings' configuration and table writer |
| signoff/ | the configurations, the limits copies and the pending list |
| mk/ | make fragments: the sequencer's build and tests, the layout, the model, the flow, the datasheet figures |
| tests/ | test decks of the measurement fragments (cases/), tests of the scripts, the sequencer's testbench (logic/) and the planted faults (faults/) |
| doc/ | the datasheet, its figures and their generator (doc/plots/), its results table's writer, the model and its records, the amplifier's noise, design review, design failures, crossings, the amplifier's layout, the sequencer's flow and reset test, the logic bench |

## Benches

| bench | what it runs | rows |
|---|---|---|
| cal | enable at the 200 mV reference with pwm high, calibration, 10 us of regulation, then code 0 forced | residual_offset, cal_time |
| range | command bench: benches/range_bench.py, the cal bench with a bench offset vos (−20 to 20 mV) added to the threshold of every inp-side finger of the input pair, then a full-scale code forced, which gives the mean step and the code that the raw offset calls for | range_residual, range_residual_stretch, range_code, range_full_scale_code, range_full_scale_done, range_full_scale_half |
| dim | enable from the settled filter, calibration, 20 periods of pwm at 20 kHz, or at pwm_khz where a row sets it | sense_error, sense_error_100khz, sense_error_full_scale_edges |
| channel | vdd ramp with en high, rst_n released after the ramp, 50% duty from the settled filter | function_tt, function |
| loop | op and ac on warlume_regulator, loop broken between amplifier and sink gate (Tian's two injections), at trim codes 0 and ±31 | phase_margin, phase_margin_full_code |
| inner | command bench: each local loop of warlume_ea opened at the gate it drives (benches/inner_loops.py), in regulation (cal 0) and in calibration (cal 1) with the sink gate held off and cmp held at the detector's own threshold | inner_booster_left, inner_booster_right, inner_booster_output, inner_dac_reference |
| model | command bench: benches/model_bench.py, block runs on the channel's netlist at the corner and seed, then the model's and the transistors' calibrations (benches/cal.sp) at the seed's own offset with code +31 forced and with 13 mV added to the input pair's inp-side thresholds either way with the searched side's full-scale code forced, and the model's sweep of raw offsets | model_agreement, model_code_difference, model_forced_code, model_sweep_residual, model_sweep_residual_typical |
| logic | command bench: benches/logic_bench.sh, the sequencer's RTL in the channel model at the typical parts' parameters (25 calibrations, en and rst_n dropped, the clock stopped, test mode), then benches/logic_reset.sh | logic_bench, logic_reset |
| flow | command bench: flow/run_flow.sh, the sequencer through the stock flow, then timed at the slow and fast corners with a 5% derate | flow_violations, flow_slack |
| line | dc on warlume_regulator, cath from 0.5 to 5 V at 20 mA, current read at cath | current_shift |
| iq | steady regulation at 10 mA with the clock running | quiescent_current |
| headroom | dc on warlume_regulator at 20 mA and 1 mA, then the amplifier's gain from the gate to the rail | gate_headroom and its temperature and full-code rows, gain_high_gate, gain_low_gate |
| startup | bias with the amplifier as load: en step, and a 100 us vdd ramp with en high, timed against fixed currents | bias_startup, bias_ib1, bias_ib2 |
| noise | amplifier with bias, sink and sense resistor as in trim, loop closed at 200 mV and code 0: op and one noise analysis, referred to the dimming input | none (doc/noise.rst) |
| trim | amplifier with bias, sink and sense resistor at codes −31 to 31, the half cell, an emulated calibration at 10 mV held at 200 mV and at the other temperature extreme | trim_lsb, trim_range, trim_dnl, trim_half_up, trim_half_down, held_code_dimming, held_code_temperature |
| offset (warlume_ea.toml) | the drawn amplifier with bias, sink and sense resistor schematics, the sequencer's search by operating points at 100 mV | residual_offset |

The trim, loop and cal benches also write data files into their run folders for the datasheet figures: trim_residual.txt (residual in mV against code) and trim_half.txt, loop_gain.txt (loop gain in dB and phase in degrees against frequency), and cal_wave.txt (the saved waveforms on a 0.2 us grid). They change no printed figure.

The range bench calibrates across the whole trim range. A bench offset vos is added to the threshold shift (delvto) of every finger of the input pair whose gate is inp, on top of the finger's own mismatch draw, so it acts in calibration and in regulation as the amplifier's own offset does (a positive vos raises kh against vdim). The fingers are found in the simulated netlist. A source in series with inp would not do, because in calibration inn joins inp inside the amplifier. The bench prints the held code, the raw offset with code 0 forced and the offset at the full-scale code, and from these the mean step and the code that the raw offset calls for. Rows range_residual and range_code run at vos of −13, −7, 7 and 13 mV at every corner over 2 samples, and the full-scale rows at ±20 mV at tt.

The dim bench runs the PWM at 20 kHz unless a row sets pwm_khz. Row sense_error_100khz runs it at 100 kHz at 10, 100 and 190 mV, and row sense_error_full_scale_edges runs 190 mV at 20 kHz, where duty 0.95 puts both edges near full scale. Both read the last of 20 periods, so at 100 kHz the error is read 190 µs after enable rather than 950 µs, and more of the charge that enable puts on vdim is still there (vdim_step_mv, the change of vdim against kl from enable to the first period start after the clock stops).

In calibration the inner bench first forces cmp in the same circuit until det sits at half the supply, the sequencer's input threshold. It then searches a dc source in series with the gates of the input device on ing until cmp sits at that threshold (benches/hold_search.ctl). The source has no ac value, so the loops are measured as drawn. A run whose cmp ends more than 2 mV from the threshold fails.

The benches on warlume_regulator set the dimming level behind the filter's output section: they measure the sense resistance at full scale and correct the level by the current error times it, so each runs at its named current whatever offset the trim code adds.

The channel benches start the dimming filter from its own settled state: the operating point is taken with the filter driven at its mean, so leakage into mid and vdim is included, and the run starts at the PWM phase where both nodes stand below their means by the same small amount (benches/settled_start.inc). The clock is a pulse train of a set count. The dim bench stops it in its low phase once done is set; the channel and iq benches keep it running.

Planted faults, each a patch in tests/faults applied to a copy: bias_kick_gate (the start-up pull-down's gate on ng, caught by bias_startup), dac_unit_wrong_bit (a bit-4 DAC unit wired to bit 3 in the layout, caught by LVS), dac_unit_to_msb (a bit-3 DAC unit wired to bit 4 in the schematic and the layout alike, caught by model_sweep_residual_typical) and flip_late (the sequencer holds the code applied when the registered flip arrives, one above the code that flipped, caught by logic_bench with 37 failures).

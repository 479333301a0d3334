# Warlume

Warlume is one backlight current-sink channel of a phone power-management chip, on SKY130. A PWM duty D becomes an analog reference vdim = D × 200 mV through a gated reference and a two-section RC filter. An error amplifier drives a 5 V NMOS sink until the 10 Ω Kelvin sense resistor carries vdim / 10 Ω, up to 20 mA. The amplifier is never chopped. Its offset is removed at every enable by a 6-bit trim DAC (sign and five magnitude bits) that counts up until a standard-cell detector flips, and the first code that flips is held with a half step against it.

This is a first cut on transistors: every analog block is a schematic, the sequencer is SystemVerilog co-simulated in ngspice, and the whole channel calibrates and regulates. Nothing is drawn yet.

## Block diagram

```
 vref ──┐ vrefn = kl
 pwm ───┴─[ warlume_d2v: gate switches, 10 MΩ / 50 pF, 10 MΩ / 50 pF ]── vdim ──(+)
                                                                   [ warlume_ea: folded cascode, trim DAC ]── out ──[ warlume_sink ]── cath
 kh ──────────────────────────────────────────────────────────────(−)     │ cmp                       gate │             │ src
                                                                  [ nand2 detector ]                 (hold)      [ warlume_rsense 10 Ω ]
 clk, en, rst_n, test_* ──[ warlume_cal ]◄── det                                                                    kh, kl       pgnd
                      bias_en, cal, hold, pol, mag[4:0], half, hpol, done, code[5:0]
 [ warlume_bias: beta multiplier with start-up ] ── amplifier and DAC currents
```

## Results

Every figure below comes from the schematic (no layout exists), from the named bench of signoff/warlume.toml in one `signoff run` of the whole configuration (27 minutes on eight cores), at the corners of the specification: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, cath 0.5 V) and ff_hot (ff, 1.98 V, 85 C, cath 5.5 V). Rows with samples use fixed mismatch seeds. The worst value over corners and samples is given.

| row (bench) | limit | worst | where |
|---|---|---|---|
| residual offset after calibration (cal) | at most 0.75 mV | 0.161 mV | ss_cold, sample 3 of 8 |
| residual offset, stretch (cal) | at most 0.5 mV | 0.161 mV | ss_cold, sample 3 of 8 |
| calibration time after enable (cal) | at most 80 us | 48.52 us | ss_cold |
| sense error against D × reference, 10 to 200 mV (dim) | at most 1 mV | 0.278 mV | ss_cold, 200 mV, sample 3 of 4 |
| loop phase margin, 1 to 20 mA (loop) | at least 50 deg | 81.2 deg | ff_hot, 20 mA |
| LED current shift, cath 0.5 to 5 V at 20 mA (line) | at most 1% | 0.0013% | ff_hot |
| core quiescent current (iq) | at most 160 uA | 47.6 uA | tt |
| sink gate below the amplifier's output ceiling at 20 mA (headroom) | at least 150 mV | 91 mV, not met | ss_cold |
| bias start-up after enable (startup) | at most 5 us | 0.33 us | ss_cold |
| whole channel from power-up, typical (channel) | at most 1 mV | 0.129 mV | tt |
| whole channel from power-up, every corner (channel) | at most 1 mV | 0.147 mV | ss_cold |
| trim DAC step (trim) | 0.45 to 0.6 mV | 0.522 to 0.537 mV | all corners |
| trim DAC reach (trim) | at least 14 mV | 16.2 mV | ff_hot |
| trim DAC step error (trim) | at most 0.2 LSB | 0.018 LSB | ss_cold |
| residual at 200 mV, code found at 10 mV (trim) | at most 0.75 mV | 0.237 mV | tt, sample 1 of 4 |
| residual at the other temperature extreme, code found at the corner's (trim) | at most 0.75 mV | 0.282 mV | tt, sample 3 of 4 |

The model agreement, logic bench, logic reset and flow rows have no bench yet. The output ceiling is the highest output at which the amplifier's open-loop DC gain still reaches 80 dB; at ss_cold the gain at the regulated gate is 88.8 dB, so the loop keeps its accuracy, but the margin asked for is not there.

Rows not met, and parts not built yet, are listed with their reasons in signoff/pending, which every run prints.

## Set-up and use

The machine needs the SKY130 PDK under `$PDK_ROOT` (sky130A), xschem, ngspice 45 with its d_cosim Icarus bridge (ivlng), Icarus Verilog, Python 3 and make. The sign-off command `signoff` is a tool the project needs: it runs the benches at every corner and judges each figure against the specification's limits, which are copied unchanged into signoff/warlume.limits.toml. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything failing is on the pending list.

| command | what it does |
|---|---|
| `make channel` | main job: builds the netlists and the co-simulated sequencer, then runs the whole channel from power-up at the typical corner |
| `make check` | builds the netlists, runs the sequencer and measurement tests, then `signoff run` on every configuration in signoff/, and prints the pending list |

`make check` is what CI runs (.ci/run). It takes about half an hour on eight cores.

## Files

| folder | content |
|---|---|
| xschem/ | the five leaf schematics and their symbols, edited in xschem |
| spice/ | warlume.spice: the top (warlume_core, the analog core with its logic boundary, and warlume, the whole channel) |
| rtl/ | warlume_cal.sv, the calibration sequencer |
| benches/ | the ngspice decks signoff runs, their shared rig and measurement fragments, and the co-simulation wrapper (cosim/) |
| signoff/ | the configuration, the limits copy and the pending list |
| mk/ | make fragment for the sequencer's build and tests |
| tests/ | test decks of the measurement fragments (cases/) and the sequencer's testbench (logic/) |
| doc/ | design review, design failures |

## Benches

| bench | what it runs | rows |
|---|---|---|
| cal | enable at vref 100 mV with pwm high, calibration, 20 us of regulation, then code 0 forced | residual_offset, cal_time |
| dim | enable from the settled filter, calibration, 20 periods of 20 kHz pwm | sense_error |
| channel | vdd ramp with en high, rst_n released after the ramp, 50% duty from the settled filter | function_tt, function |
| loop | op and ac, loop broken between amplifier and sink gate (Tian's two injections) | phase_margin |
| line | dc, cath from 0.5 to 5 V at 20 mA, current read at cath | current_shift |
| iq | steady regulation at 10 mA with the clock running | quiescent_current |
| headroom | dc at 20 mA, then the amplifier's gain along its output range | gate_headroom |
| startup | bias with the amplifier as load: en step, and a 100 us vdd ramp with en high | bias_startup |
| trim | amplifier with bias, sink and sense resistor at codes -31 to 31, an emulated calibration at 10 mV held at 200 mV and at the other temperature extreme | trim_lsb, trim_range, trim_dnl, held_code_dimming, held_code_temperature |

The channel benches start the dimming filter from its own settled state: the operating point is taken with the filter driven at its mean, so leakage into mid and vdim is included, and the run starts at the PWM phase where both nodes stand above their means by the same small amount (benches/settled_start.inc). The dim bench stops the clock in its low phase once done is set; the channel and iq benches keep it running.

# Warlume

Warlume is one backlight current-sink channel of a phone power-management chip, on SKY130. A PWM duty D becomes an analog reference vdim = D × 200 mV through a gated reference and a two-section RC filter. An error amplifier drives a 5 V NMOS sink until the 10 Ω Kelvin sense resistor carries vdim / 10 Ω, up to 20 mA. The amplifier is never chopped. Its offset is removed at every enable by a 6-bit trim DAC (sign and five magnitude bits) that counts up until a standard-cell detector flips, and the first code that flips is held with a half step against it.

Every analog block is a transistor-level xschem schematic, the sequencer is SystemVerilog co-simulated in ngspice, and the whole channel calibrates and regulates at every corner. The error amplifier with its trim DAC (warlume_ea) is drawn in Magic, extracted, and simulated from its extraction in every bench of the channel. The real-number model, the logic's own benches and flow, and the datasheet are not built yet.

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

Figures of one `signoff run signoff/warlume.toml` (about 10 minutes on eight cores) at the specification's corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, −40 C, resistors and capacitors high, cath 0.5 V) and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low, cath 5.5 V). In every run warlume_ea is the netlist extracted from its layout (capacitance only), and warlume_d2v, warlume_bias, warlume_sink and warlume_rsense are schematics. Rows with samples use fixed mismatch seeds. The worst value over corners, points and samples is given.

| row (bench) | limit | worst | where |
|---|---|---|---|
| residual offset after calibration (cal) | at most 0.75 mV | 0.370 mV | ff_hot, sample 4 of 8 |
| residual offset, stretch (cal) | at most 0.5 mV | 0.370 mV | ff_hot, sample 4 of 8 |
| calibration time after enable (cal) | at most 80 us | 48.52 us | ss_cold |
| sense error against D × reference, 10 to 200 mV (dim) | at most 1 mV | 0.498 mV | ff_hot, 200 mV, sample 4 of 4 |
| loop phase margin, 1 to 20 mA (loop) | at least 50 deg | 79.2 deg | ff_hot, 20 mA |
| LED current shift, cath 0.5 to 5 V at 20 mA (line) | at most 1% | 0.00075% | ff_hot |
| core quiescent current (iq) | at most 160 uA | 48.2 uA | tt |
| sink gate below the amplifier's output ceiling at 20 mA (headroom) | at least 150 mV | 181.8 mV | ss_cold |
| bias start-up after enable (startup) | at most 5 us | 0.33 us | ss_cold |
| whole channel from power-up, typical (channel) | at most 1 mV | 0.357 mV | tt |
| whole channel from power-up, every corner (channel) | at most 1 mV | 0.371 mV | ss_cold |
| trim DAC step (trim) | 0.45 to 0.6 mV | 0.514 to 0.556 mV | tt, 8 samples |
| trim DAC reach (trim) | at least 14 mV | 15.8 mV | tt, sample 1 of 8 |
| trim DAC step error (trim) | at most 0.2 LSB | 0.165 LSB | tt, sample 6 of 8 |
| half cell, both signs (trim) | 0.4 to 0.6 LSB | 0.461 to 0.489 LSB | tt, 8 samples |
| residual at 200 mV, code found at 10 mV (trim) | at most 0.75 mV | 0.240 mV | tt, sample 3 of 4 |
| residual at the other temperature extreme, code found at the corner's (trim) | at most 0.75 mV | 0.343 mV | tt, sample 3 of 4 |
| bias currents ib1 and ib2 (startup) | 1.4 to 3.4 uA, 0.6 to 1.7 uA | 1.75 to 2.73 uA, 0.78 to 1.30 uA | all corners |
| loop phase margin at codes ±31 with the half cell, 1 and 20 mA (loop) | at least 50 deg | 74.5 deg | ff_hot, code 31, 20 mA |
| headroom at −40 and 85 C (headroom) | at least 150 mV | 181.8 mV | ss_cold, −40 C |
| headroom at codes ±31 (headroom) | at least 150 mV | 203.5 mV | ss_cold, code −31 |
| amplifier gain at the 20 mA and the 1 mA gate, −40 and 85 C (headroom) | at least 80 dB | 98.8 dB, 87.0 dB | ff_hot, 85 C |
| local loops: folding-node boosters, output-cascode booster, DAC reference (inner) | at least 60 deg | 79.7, 72.8, 73.2 deg | ff_hot, 20 mA |

The model agreement, logic bench, logic reset and flow rows have no bench yet and stand in signoff/pending with the model and the datasheet.

The drawn amplifier alone, `signoff run signoff/warlume_ea.toml`: zero DRC errors (KLayout deck and Magic's full rules), LVS matched (157 devices, 22 ports), 169.0 × 141.7 µm, 1,705 fF of extracted wiring, and a residual offset after the calibration search of at most 0.275 mV (ff_hot, 8 samples a corner, limit 0.75 mV). Its bench finds the code by operating points, so it sees the DC terms of the residual. The cal bench above sees the dynamic ones as well.

The cal bench also prints the LED current's overshoot at the release that ends calibration, with the reference at 200 mV and pwm high: 20.2 to 26.7% over 20 mA (a peak of about 24 to 25 mA), over the three corners and 8 samples. It has no row.

The noise bench estimates the amplifier's input-referred noise from a noise analysis, because devices make no noise in a transient run. `signoff sim signoff/warlume.toml noise --corner tt,ss_cold,ff_hot` (warlume_ea extracted, the other blocks schematics, no mismatch) gives 29.3 to 30.7 µV rms from 1 Hz to 1 MHz, and at most 23.6 µV rms (tt) in one 1 µs decision, which is 0.047 of the 0.5 mV LSB. It has no row, so `signoff run` leaves it out. doc/noise.rst gives its figures and their effect on the calibration.

The crossings of the specification's ranges beyond these corners (ss at 1.62 V and 85 C, ff at 1.62 V and −40 C, and the passives against the transistors) are run by `make crossings`, outside CI. Their table is doc/crossings.rst, and every row shown there is met.

The headroom is the sink gate's distance at 20 mA from the output ceiling, the highest output at which the amplifier's open-loop DC gain still reaches 80 dB.

Items not built yet are listed with their reasons in signoff/pending, which every run prints.

## Set-up and use

The machine needs the SKY130 PDK under `$PDK_ROOT` (sky130A), xschem, ngspice 45 with its d_cosim Icarus bridge (ivlng), Icarus Verilog, Magic, netgen, KLayout, Python 3 and make. The sign-off command `signoff` is a tool the project needs: it runs the benches at every corner, checks and extracts the layout, and judges each figure against the specification's limits, which are copied unchanged into signoff/warlume.limits.toml and signoff/warlume_ea.limits.toml. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything failing is on the pending list.

| command | what it does |
|---|---|
| `make channel` | main job: builds the netlists and the co-simulated sequencer, then runs the whole channel from power-up at the typical corner |
| `make check` | the tests: sequencer and measurement tests, then the layout and `signoff run` on every configuration in signoff/, and the pending list |
| `make layout` | draws warlume_ea with layout/warlume_ea.tcl into build/layout/ |
| `make layout-image` | renders doc/warlume_ea_layout.png from the layout |
| `make crossings` | the crossing corners, outside CI, written to doc/crossings.rst |
| `make plots` | the datasheet figures, outside CI: signoff sim into build/plots/, PNGs and doc/plots.rst into doc/ (`PLOTS_JOBS=2` runs at once; 21 minutes) |

`make check` is what CI runs (.ci/run). On a clean clone with eight cores it took 10 minutes of wall time and 77 CPU-minutes; the longest single run was channel at tt (131 s while the other runs shared the cores).

## Files

| folder | content |
|---|---|
| xschem/ | the five leaf schematics and their symbols, edited in xschem |
| spice/ | warlume.spice: the top (warlume_regulator, warlume_core and warlume) |
| rtl/ | warlume_cal.sv, the calibration sequencer |
| layout/ | the Magic Tcl script of warlume_ea and the layout picture's generator |
| benches/ | the ngspice decks and command benches that signoff runs, their rigs, measurement fragments and scripts, the co-simulation wrapper (cosim/), and the crossings' configuration and table writer |
| signoff/ | the configurations, the limits copies and the pending list |
| mk/ | make fragments: the sequencer's build and tests, the layout, the datasheet figures |
| tests/ | test decks of the measurement fragments (cases/), tests of the scripts, the sequencer's testbench (logic/) and the planted faults (faults/) |
| doc/ | design review, design failures, crossings, the amplifier's layout, the amplifier's noise, the datasheet figures and their generator (doc/plots/) |

## Benches

| bench | what it runs | rows |
|---|---|---|
| cal | enable at the 200 mV reference with pwm high, calibration, 20 us of regulation, then code 0 forced | residual_offset, cal_time |
| dim | enable from the settled filter, calibration, 20 periods of 20 kHz pwm | sense_error |
| channel | vdd ramp with en high, rst_n released after the ramp, 50% duty from the settled filter | function_tt, function |
| loop | op and ac on warlume_regulator, loop broken between amplifier and sink gate (Tian's two injections), at trim codes 0 and ±31 | phase_margin, phase_margin_full_code |
| inner | command bench: each local loop of warlume_ea opened at the gate it drives (benches/inner_loops.py) | inner_booster_left, inner_booster_right, inner_booster_output, inner_dac_reference |
| line | dc on warlume_regulator, cath from 0.5 to 5 V at 20 mA, current read at cath | current_shift |
| iq | steady regulation at 10 mA with the clock running | quiescent_current |
| headroom | dc on warlume_regulator at 20 mA and 1 mA, then the amplifier's gain from the gate to the rail | gate_headroom and its temperature and full-code rows, gain_high_gate, gain_low_gate |
| startup | bias with the amplifier as load: en step, and a 100 us vdd ramp with en high, timed against fixed currents | bias_startup, bias_ib1, bias_ib2 |
| noise | amplifier with bias, sink and sense resistor as in trim, loop closed at 200 mV and code 0: op and one noise analysis, referred to the dimming input | none (doc/noise.rst) |
| trim | amplifier with bias, sink and sense resistor at codes −31 to 31, the half cell, an emulated calibration at 10 mV held at 200 mV and at the other temperature extreme | trim_lsb, trim_range, trim_dnl, trim_half_up, trim_half_down, held_code_dimming, held_code_temperature |
| offset (warlume_ea.toml) | the drawn amplifier with bias, sink and sense resistor schematics, the sequencer's search by operating points at 100 mV | residual_offset |

The trim, loop and cal benches also write data files into their run folders for the datasheet figures: trim_residual.txt (residual in mV against code) and trim_half.txt, loop_gain.txt (loop gain in dB and phase in degrees against frequency), and cal_wave.txt (the saved waveforms on a 0.2 us grid). They change no printed figure.

The benches on warlume_regulator set the dimming level behind the filter's output section: they measure the sense resistance at full scale and correct the level by the current error times it, so each runs at its named current whatever offset the trim code adds.

The channel benches start the dimming filter from its own settled state: the operating point is taken with the filter driven at its mean, so leakage into mid and vdim is included, and the run starts at the PWM phase where both nodes stand above their means by the same small amount (benches/settled_start.inc). The clock is a pulse train of a set count. The dim bench stops it in its low phase once done is set; the channel and iq benches keep it running.

Planted faults, each a patch in tests/faults applied to a copy: bias_kick_gate (the start-up pull-down's gate on ng, caught by bias_startup) and dac_unit_wrong_bit (a bit-4 DAC unit wired to bit 3 in the layout, caught by LVS).

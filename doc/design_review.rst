Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification,
the plan and the limits. Each finding below was shown with a failing case, and the plan was
changed where it held. A second reading of the plan added cases S1 to S3. The last column
names the test or run that now covers each case; bench names refer to signoff/warlume.toml.
The figures of those runs are in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 28 23

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - A 4.2 mV offset with a 0.5 mV LSB flips first at code 9, but the flip register is read
       one edge late, so code 10 is held and the residual after the half step is -0.55 mV
       (up to -1.5 LSB in general).
     - serious
     - The sequencer holds the code one below the code applied when the registered flip
       arrives, and registers the sign a cycle before counting.
     - Bench logic (row logic_bench): the sequencer's RTL against the channel model holds the
       first flipping code for flips at codes 0, 1, 15, 16 and 31, both signs, and the planted
       fault flip_late (the flip read one edge late) fails it. Rows residual_offset and
       cal_time (bench cal), and model_code_difference (bench model).
   * - R2
     - Enabling at vdim = 200 mV moves inn from kh = 0 V onto vdim and turns the input
       devices on, drawing 70 to 200 fF x 0.2 V from the last 50 pF. vdim drops 0.3 to 0.8 mV
       and recovers with the filter's 1.3 to 2 ms mode, which the cal bench cannot see.
     - serious
     - The loop runs uncalibrated for the settling cycles, so inn moves only by the raw offset
       when the short closes. Charge drawn from vdim at enable and at each mode change is
       budgeted at 5 fC.
     - Bench dim enables inside the run from the settled filter and prints vdim_step_mv, the
       change of vdim against kl from enable to the first period start after the clock stops
       (100 us at 20 kHz).
   * - R3
     - At 20 mA with cath moving from 0.5 to 5 V the impact-ionisation current (6 to 8% of
       the drain current in the kit's model) leaves through the body to vss and bypasses the
       sense resistor, so the LED current rises by 6 to 19%.
     - serious
     - The sink sits in an isolated p-well over deep n-well with its body on src, so the
       current returns through the sense resistor and is regulated.
     - Bench line reads the current at cath. The sink schematic ties every body to src.
   * - R4
     - At ss, -40 C and 1.62 V with 20 mA the sink needs Vgs near 1 V, and a 1.32 V ceiling
       would need about 10^5 um of sink and 80 pF of gate.
     - serious
     - Output ceiling of at least 1.42 V (top PMOS Vdsat at most 0.1 V) and body on src.
     - Bench headroom at every corner. The ceiling is the highest output at which the
       open-loop gain still reaches 80 dB.
   * - R5
     - A whole-channel run from a vdd ramp with vdim at 0 needs 6 to 14 ms of simulated time
       to settle within 0.1 mV, far over its CPU budget.
     - serious
     - The channel bench presets both filter nodes. Settling from zero belongs to the model.
     - Bench channel, with both nodes preset. The settling from zero and after a duty step
       is a record of the model (make model-records, doc/model_records.rst).
   * - R6
     - With vdd ramping and en already high, an edge-started sequencer never calibrates, and
       code, hold and done power up at random.
     - serious
     - A chip reset pin rst_n, and a sequencer that starts on the synchronised level of en.
     - tests/logic power-up case with en high. Bench channel ramps vdd with en high and
       releases rst_n after the ramp (rows function_tt and function).
   * - R7
     - A PTAT unit current gives an LSB of 0.39 mV at ss, -40 C, so 31 codes reach 12 mV. A
       13 mV offset never flips, and the half step then goes the wrong way (1.1 mV left with
       done high).
     - serious
     - The unit current follows the input pair's gm, and the half cell goes with the held
       direction when code 31 never flips.
     - Bench trim prints the LSB and the range at every corner (rows trim_lsb, trim_range).
       Bench logic, no-flip cases beyond both ends of the range.
   * - R8
     - At 20 mA, ff, 85 C and cath 5.5 V the source follower bootstraps Cgs, so the gate
       shows about half its capacitance and the crossover is 2 to 2.4 times the plan's.
       Non-dominant poles at 4 f_c leave 45 to 50 degrees.
     - serious
     - f_c computed with Cgd + Cgb + (1 - beta) Cgs, and non-dominant poles at 6 f_c or more.
       The pass switch adds no pole.
     - Bench loop at 1, 5 and 20 mA at every corner with cath at the corner's vcath.
   * - R9
     - At 1 mA, ff, 85 C the gate sits near 0.5 V, below the window where 80 dB was asked for,
       so the error is 0.5 V over the gain.
     - moderate
     - 80 dB from 0.45 to 1.3 V.
     - Bench dim at 10 mV at ff_hot. Bench headroom prints the gain at the gate.
   * - R10
     - The late-decision rule allowed Cout/gm up to 100 ns, which gives 89 mV.
     - moderate
     - About 25 fF on the internal output against 0.28 mS (0.09 ns at ff, 85 C).
     - Bench cal rows, whose residual includes the late decision. The model bench times the
       output's rise after the entry and its fall from the high level on the extraction, and
       the model's sweep across the trim range, late decisions included, gives at most 0.58 mV
       (row model_sweep_residual, ss_cold, sample 1).
   * - R11
     - A forced test code stays in the only code register after test mode is left, so done
       stays high with the wrong code until en toggles.
     - moderate
     - Separate calibrated and forced registers. The DAC takes test_code only while
       test_mode and test_force are high.
     - Bench logic: force, read, release by test_force and by test_mode, and return of the
       calibrated code.
   * - S1
     - Calibration at enable with PWM starting together finds the code at vdim near 0 and uses
       it at 200 mV. If the trimmed input mismatch depends on the common mode, part of the
       trim returns as error.
     - moderate
     - The code found near 0 V is held at 200 mV in a row of its own. The tail is a bank of
       long-channel units, so its current, and with it gm, moves little over the input range.
     - Bench trim emulates a calibration at vdim 10 mV and reads the residual at 200 mV
       (row held_code_dimming, four samples a corner).
   * - S2
     - Presetting the filter nodes to the ideal D x 200 mV hides leakage into vdim (75 pA
       gives -1.5 mV settled), and presetting mid to its mean at a PWM edge adds about 0.5 mV
       to vdim after 1 ms.
     - serious
     - The channel benches start from the circuit's own settled state: the operating point is
       taken with the filter driven at its mean (leakage included), and the run starts at the
       PWM phase where mid and vdim stand equally above their means.
     - benches/settled_start.inc, with tests/cases/settled_*.sp (75 pA through 20 Mohm, one
       period returns to the start within 0.5 uV). Bench dim.
   * - S3
     - With the LSB allowed anywhere from 0.45 to 0.6 mV, a code held at -40 C trims up to
       1 mV more after 40 C of warming, and 3 mV at 85 C, with no new calibration.
     - serious
     - The DAC unit current is vref over a resistor of the same type as the bias resistor that
       sets the input pair's gm, so the LSB goes as vref times a resistor ratio. The drift of
       a held code is a row of its own.
     - Bench trim applies the code and half bit found at the corner's temperature at the other
       end of the range (row held_code_temperature, four samples a corner).

Changes since the review
------------------------

The first cut moved away from the plan in the points below. The review of the first cut read
them and found no serious fault beyond V1.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - change
     - reason
   * - The trim DAC's unit current is (vref - vrefn) over a res_high_po resistor, set by a
       small regulating amplifier inside warlume_ea, which gains the pins vref and vrefn.
     - The bias holds the input pair's gm times R flat, so the LSB follows vref and a
       resistor ratio over process and temperature (S3). The step therefore scales with the
       reference (V1).
   * - The DAC reference resistor returns to vrefn, so kl carries about 0.72 uA.
     - Returned to vss it would see kl rise with the LED current, and the LSB found at enable
       (no LED current) would differ from the LSB in regulation by about 1.4% at 20 mA, an
       estimate from kl's rise of about 2.9 mV. Through the tap's metal the 0.72 uA shifts kl
       by an estimated 20 uV.
   * - The filter capacitors return to vrefn rather than vss.
     - The filter then holds vdim against kl when the LED current lifts kl at enable.
   * - warlume_ea gains an enable pin (tied to bias_en), a half-cell polarity pin hpol, and the
       test switch from kh to atest.
     - Without the enable the DAC reference self-biased at 3.9 uA with the bias off. hpol lets
       the half cell go with the held direction when code 31 never flips (R7).

Review of the first cut
-----------------------

One reviewer read the built channel (leaf schematics, top, sequencer, benches, configuration
and pending list) for serious faults that no bench would catch, ran cases at 30 mismatch
seeds, at the crossings and under supply and load steps, and read the cal bench's waveforms.
The circuit held everywhere but at the headroom, and four findings were in the benches.
Figures in the last column come from one ``signoff run signoff/warlume.toml`` with warlume_ea
extracted from its layout and the other blocks as schematics, unless a crossing run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 28 23

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - V1
     - cal ran with vref at 100 mV, where the trim step is half the product's 0.53 mV (tt,
       sample 7: raw -5.29 mV, code 21). The residual read 0.161 mV where the product gives
       about 0.29 mV, and a raw offset beyond 8 mV ran out of codes in the bench only.
     - serious
     - cal runs at the 200 mV reference. The README and the design notes state that the
       trim step scales with the reference.
     - Rows residual_offset (worst 0.370 mV, ff_hot sample 4) and cal_time (48.52 us) on the
       corrected cal bench, which also prints the LED current's overshoot at the release.
   * - V2
     - startup passed with a dead bias: with ib1 and ib2 at leakage no sample lay below 90%
       of the final current, and the start read 0 us.
     - serious
     - The start is timed against fixed currents (1.4 uA on ib1, 0.6 uA on ib2), so a dead
       bias reads the whole window. Rows bound ib1 and ib2.
     - Rows bias_startup, bias_ib1 (1.75 to 2.73 uA) and bias_ib2 (0.78 to 1.30 uA). The
       planted fault bias_kick_gate (start-up pull-down gate on ng) fails bias_startup.
   * - V3
     - trim_lsb, trim_range and trim_dnl ran without mismatch, so a unit's 1.4% sigma never
       reached the DNL limit.
     - moderate
     - 8 samples on the trim rows.
     - Rows trim_lsb (0.514 to 0.556 mV), trim_range (15.8 mV least) and trim_dnl
       (0.165 LSB worst), 8 samples.
   * - V4
     - loop, line and headroom ran at code 0 only. At a full-scale code the DAC takes much of
       the folding current (estimate: 15 degrees less margin).
     - serious
     - loop at codes +31 and -31 with the half cell set with the code, at 1 and 20 mA, and
       headroom at both full-scale codes. The full-scale codes lower the output branch's
       current and so raise the ceiling by about 22 mV, so code 0 stays the headroom's worst.
     - Rows phase_margin_full_code (74.5 deg worst, ff_hot, code 31, 20 mA, against 79.2 deg
       at code 0) and gate_headroom_full_code (203.5 mV worst, ss_cold).
   * - V5
     - The half cell was printed and judged by nothing.
     - moderate
     - Rows on the half cell, 8 samples, between 0.4 and 0.6 LSB.
     - Rows trim_half_up (0.461 LSB least) and trim_half_down (0.478 LSB least).
   * - V6
     - Headroom also missed at ss, 1.62 V, 85 C: 104 mV, with the ceiling at 1.27 V.
     - serious
     - The output branch's PMOS cascode gained a booster that holds tr equal to tl, and the
       top-device drop fell from about 0.14 to 0.09 V at ss, -40 C. A second sink array,
       which the review found to lower the gate by only 36 to 52 mV, was not needed.
     - Rows gate_headroom (181.8 mV, ss_cold) and gate_headroom_temperature (-40 and 85 C at
       every corner), gain_high_gate and gain_low_gate (80 dB at the 20 mA and 1 mA gates:
       98.8 and 87.0 dB worst). make crossings: 217 mV at ss, 1.62 V, 85 C.

The reviewer estimated, and did not find failing, the boosters' small-signal margin, their
recovery after enable and release (about 24 mA at 20 mA for a microsecond at tt), the DAC
reference loop, the filter capacitors on vrefn and the en and hpol pins. The inner-loop bench
now breaks each local loop at the gate it drives (rows inner_booster_left, inner_booster_right,
inner_booster_output and inner_dac_reference, 60 degrees at every corner; 72.8 deg worst), and
the cal bench prints the overshoot at the release (20.2 to 26.7% over the three corners and 8
samples, no row).

Changes in the second cut
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - change
     - reason
   * - The output cascode (M43) is lvt and boosted: nfet followers shift tr and tl down to an
       lvt pair whose output gc drives M43's gate, with 100 fF from gc to vdd.
     - V6. The gain stays at 80 dB up to 1.43 V at ss, -40 C (1.34 V before).
   * - The top-device drop resistor is L = 128 um (was 170 um).
     - With the booster holding the mirror's drain voltages equal, the mirror needs only
       about 5 kT/q of drop, which raises the ceiling.
   * - The DAC reference loop's capacitor on vx is 14 x 14 um (was 10 x 10 um).
     - 61.5 degrees at ff, -40 C and 20 mA before, 71 degrees and more now.
   * - spice/warlume.spice holds a level warlume_regulator (bias, amplifier, sink, sense
       resistor, detector and switch drivers) under warlume_core.
     - The loop, headroom, line and inner-loop benches hold it, so that they run at the
       200 mV reference with the dimming level set at any trim code.
   * - warlume_ea is drawn (layout/warlume_ea.tcl), and its schematic no longer carries
       estimated wire loads.
     - Every row of signoff/warlume.toml simulates the extracted amplifier.

Review of the finished specification
------------------------------------

One reviewer read the channel as it signed off, with the amplifier extracted in every bench, and
the logs of the sign-off run, hunting serious faults between the blocks. Further cases were run
on the extracted amplifier: 30 seeds at each corner, the clock stopped and en dropped during the
search, test mode entered while regulating, cathode and supply steps, 100 kHz PWM, zero duty and
the crossings. The findings below are answered in the order of the work beyond the
specification. Figures in the last column come from one ``signoff run signoff/warlume.toml``
with warlume_ea extracted from its layout and the other blocks as schematics.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 28 23

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - W1
     - Enable at ff_hot moves vdim by 0.42 to 0.45 mV (vdim_step_mv, no row), about 22 fC on
       50 pF against the plan's 5 fC, and the step is still there after 20 periods.
     - serious
     - The charge comes from the pair's channel and from vdim's wire couplings to fr, pm and cs,
       and the level that balances it follows the supply. A divider of res_high_po (2 Mohm,
       only while en is low) parks the tail at vdd / 5 (doc/failures.rst).
     - Rows enable_vdim_step, enable_vdim_step_100khz and enable_vdim_step_full_scale_edges
       on the dim bench, every corner and duty, -0.1 to 0.1 mV. Over the 60 runs -0.077 to +0.077 mV (.ci/run on a clean clone, warlume_ea extracted, the other blocks schematics), where ff_hot gave +0.42 to +0.57 mV
       before. The locked sense_error's worst fell to 0.310 mV (ss_cold, 200 mV, sample 2).
   * - W2
     - The function rows held the filter through ideal bench switches during the supply ramp,
       which hid the ramp's coupling into vdim through the input pair's gate-to-well
       capacitance.
     - serious
     - The bench switches are gone. The function rows start from a power-on reset at full
       supply with the filter preset by an initial condition, and a second channel run ramps
       the supply from zero through the real circuit.
     - Rows function_tt and function (channel bench), power_up_ramp (kh against vdim after a
       ramp from zero) and supply_step (dim bench). function_tt 0.237 mV and function
       0.146 to 0.270 mV, power_up_ramp 0.195 to 0.200 mV, supply_step 0.067 to 0.346 mV (2 samples a corner) (.ci/run on a clean clone, warlume_ea extracted, the other blocks schematics).
   * - W3
     - No transistor calibration had searched beyond code 5. With an offset added to the input
       pair, ss_cold held -0.55 mV at a raw offset of +12.1 mV (code -23), over the stretch
       limit.
     - serious
     - The cause was not the high codes but the calibration clamps: the high clamp held cmp
       0.6 V above the detector's threshold at ss_cold, so an offset less than about 0.3 mV
       past balance did not bring cmp down within the 1 us step, and every positive offset
       (negative code) could be held one code late. Both clamps now take their bias from a
       replica of the detector and hold cmp within about 0.15 V of its threshold
       (doc/failures.rst).
     - Bench range: a bench offset of -13, -7, 7 and 13 mV on the input pair's inp-side
       thresholds at every corner, 2 samples (rows range_residual, range_residual_stretch,
       range_code), and -20 and 20 mV at tt (rows range_full_scale_code, range_full_scale_done,
       range_full_scale_half). Worst residual 0.225 mV (ff_hot, -13 mV, sample 2) against 0.75 and 0.5 mV, the held
       code within 1 of the code that the raw offset calls for, codes from -23 to +28, and
       +-31 with the half cell in the held direction and done at 48.51 us beyond the range. The
       same bench on the amplifier before the fix gave -0.55 mV (ss_cold, sample 1, +13 mV).
   * - W4
     - model_agreement compared residuals only at the seed's own offset, where the codes (0 to
       5) agreed, so it could not fail. ea_gain came from a parts deck with other mismatch, and
       hold_discharge_s was a typed 100 ns.
     - moderate
     - Every parameter comes from the channel's own netlist. The model and the transistors also
       calibrate with 13 mV added to the inp-side thresholds either way, and each side's level,
       rate, dead time and gain are measured where a search decides, near code 2 and near code
       23, and taken along the code.
     - Rows model_agreement, model_code_difference and model_forced_code, the worst of the
       seed's own offset and the two injected ones, 4 samples a corner. Worst 0.0085 mV (ss_cold, sample 3), the same code at all 36 calibrations
       (-24 to -23 and 22 to 24 at the injected offsets, which now take each seed's raw offset
       to -13 and +13 mV), forced code 0.067 mV (ss_cold, sample 1).
       tests/test_model_steps.py: a model with nominal 0.5 mV steps misses at every corner. A
       model with the rates near code 0 at full code holds the transistors' codes at all 30
       recorded injected calibrations, since the clamps' window now sets the dynamics (a
       listed miss).
   * - W5
     - The booster and DAC reference loops were checked only in regulation. In calibration cmp
       carries the detector and about 60 fF instead of the 8 pF gate, and the clamps conduct.
     - serious
     - The inner bench also runs with cal high, the sink gate held off and cmp held at the
       detector's own threshold by a searched bench offset at the input gate. A run more than
       2 mV off the threshold fails.
     - Rows inner_booster_left, inner_booster_right, inner_booster_output and
       inner_dac_reference at cal 0 and 1, 1 and 20 mA, every corner. In calibration the worst are 81.8 deg (left, ff_hot,
       1 mA), 90.7 deg (right, tt, 20 mA), 79.6 deg (output, ff_hot, 1 mA) and 73.0 deg (DAC
       reference, ff_hot). Each row's worst stays in regulation (72.3 deg, output, ff_hot,
       20 mA).
   * - W6
     - At zero duty the string stays lit: 98 uA at ff_hot after calibration.
     - serious
     - Open: a dark state once pwm has stayed low for 64 clocks.
     - Open.
   * - W7
     - The dim bench ran the PWM at 20 kHz only, and its 200 mV point at duty 1, so no edge was
       seen at full scale. The filter's edge errors grow fivefold at 100 kHz.
     - moderate
     - The dim bench takes the PWM frequency (pwm_khz, 20 kHz unless a row sets it), so it
       runs over the specification's range of 20 to 100 kHz.
     - Rows sense_error_100khz (100 kHz at 10, 100 and 190 mV) and
       sense_error_full_scale_edges (190 mV at 20 kHz), every corner, 2 samples. Worst 0.332 mV (ss_cold,
       100 kHz, 190 mV, sample 2) and 0.310 mV (ss_cold, sample 2).
   * - W8
     - layout/warlume_ea.tcl routes its nets with a channel router of its own, without regard
       to the symmetry of fl and fr or of inp and ing.
     - moderate
     - Open: the wires are to be drawn where the floorplan puts them, the differential nets as
       mirrored pairs.
     - Open.

Changes after the review of the finished specification
------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - change
     - reason
   * - A replica of the detector (a nand2_1 with its input on its output, gated by cal like the
       detector) drives the amplifier's new pin vth. Diodes stacked on vth bias the gates of both
       calibration clamps, and the low clamp is L = 4 um.
     - W3. The clamps hold cmp within about 0.15 V of the detector's threshold at every corner,
       and carry a few nA at the threshold itself.
   * - gp, the high clamp's bias, is held at vss outside calibration, with its diode opened from
       vth.
     - The clamp is in place 0.8 us after entry, before the sign is read.
   * - The cal bench reads the residual from 52 to 57 us and the raw offset from 63 to 68 us.
     - The loop settles within about 1.5 us of the release and of the forced code, and the run
       is 24 us shorter.
   * - While en is low the tail node cs is joined to park, the tap of a res_high_po divider
       from enb (16 units of 100 kohm above and 4 below), in place of vss.
     - W1. Enable and calibration move vdim by at most 0.1 mV at every corner.
   * - The dim bench enables at 2 us and stops its clock one edge after done.
     - About a tenth less time a run, with the same measures.
   * - The model bench's bench offsets take the seed's own raw offset to -13 and +13 mV, and its
       operating points are checked and taken again through gmin stepping where the filter
       settles at hundreds of volts.
     - The new mismatch draws carried a search off the trim range and settled one operating
       point falsely (doc/failures.rst).

Review of the plan beyond the specification
-------------------------------------------

One reviewer read the plan's order of the work beyond the specification against the built
channel, hunting faults at limits, errors and mode changes.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 28 23

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - X1
     - Dark entered after 64 clocks of pwm low, with pwm sampled by the clock, misses pulses
       of 0.5 us about half the time, and a stopped clock would hold the string dark.
     - serious
     - Open: the pwm edge is to be caught without the clock.
     - Open.
   * - X2
     - The dark-state release rows as first worded could not fail.
     - serious
     - Open: release from a charged filter, judged against vdim / 10 ohm.
     - Open.
   * - X3
     - Dark held through the sink's pull-down fights a saturated amplifier.
     - serious
     - Open: dark is to be the calibration's hold state without the search.
     - Open.
   * - X4
     - LVS cannot see where on its own net a Kelvin tap lands.
     - serious
     - Open: the force straps are to be drawn as the kit's metal resistors.
     - Open.
   * - X5
     - A ramp from zero with the filter preset at t = 0 makes the pair's gates take their
       charge from vdim, which the chip loses in its settling from zero, so a row against
       D x 200 mV there measures the preset.
     - moderate
     - The function rows start from a power-on reset at full supply, the ramp run is judged
       on kh against vdim, a supply step in regulation is judged against D x 200 mV, and the
       model carries the supply's coupling into vdim (k_supply) with a power-up record.
     - Rows function_tt, function, power_up_ramp and supply_step. The model's power-up record
       in doc/model_records.rst (make model-records). The ramp run leaves vdim 2.2 to 2.6 mV above
       D x 200 mV, and kh follows vdim within 0.200 mV.

Review of the trim-range landing
--------------------------------

The landing that calibrates over the whole trim range was read with its netlists and runs,
and with cases run on the same build outside the project.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 28 23

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - Y1
     - ``make channel`` stopped on a fresh clone with "there is no file
       build/layout/warlume_ea.gds", because only ``make check`` drew the amplifier.
     - serious
     - ``make channel`` builds the layout with everything else it simulates, and .ci/run runs
       it on its clean clone before ``make check``.
     - .ci/run. ``make channel`` on a fresh clone with an empty HOME took
       1 min 19 s and ran function_tt (0.237 mV) and power_up_ramp (0.198 mV).
   * - Y2
     - The loop closes from a held-down gate twice at every enable, and the overshoot at the
       first close was not asked for.
     - moderate
     - Open: every close is to hold 10 % over the loop's own settled value.
     - Open.
   * - Y3
     - Over 30 seeds the residual reaches 0.369 mV, beyond the count-up's bound of half a step.
     - note
     - Open: an error budget of the residual, term by term.
     - Open.

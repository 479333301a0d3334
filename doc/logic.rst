Logic bench
===========

The logic bench runs the sequencer's RTL (rtl/warlume_cal.sv) inside the channel's real-number
model (model/warlume_channel_model.sv) in Icarus Verilog, with the typical parts' parameters of
tests/cases/model_parameters_tt.txt. The testbench is model/tb/warlume_logic_tb.sv, compiled by
``make model`` into build/model/warlume_logic_tb.vvp. pwm is held high, so vdim stands at the
200 mV reference, and the clock runs at 1 MHz. Each case moves the amplifier's raw offset with the
model's set_raw task while en is low and then raises en in the clock's low phase, half a period
before edge 0 (the first rising edge that sees en high).

Expected results
----------------

The testbench reads the parameter file itself and derives every expected value from it. It does
not take them from the sequencer. The offset of a code and the output's level, rate, dead time
and gain at a code come from the amplifier model's own functions (trim_at, low_level_at,
high_level_at, rate_at, delay_ns_at and gain_at), so the expectations follow the model's
equations.

- pol is the sign decision that the model's output makes at the sign edge, 1 us after cal rises.
  The output is the entry's recovery plus the offset's integral on one pole
  (the gain at code 0, integration_rate, entry_delay_s), held between the levels at code 0. pol is
  1 when that output stands above detector_threshold_v.
- The held code is the first code, counted up on the side that pol selects, at which the raw
  offset plus the DAC's steps has the other sign. If no code up to 31 has, the code is 31.
- hpol is against pol when a code flipped and equal to pol when none did. The half cell is set
  in both cases.
- The residual is the raw offset plus the held code's steps plus the half cell's step.

A raw offset that flips at code k is placed a fraction of the step from code k − 1 to code k past
code k − 1, so that the offset at code k − 1 keeps the raw's sign and the offset at code k has the
other. Each case first checks its own set-up from the parameters. The sign decision must lie more
than 150 ns from the sign edge, and the output at the flipping code must cross the detector's
threshold within 850 ns of that code being applied, starting from that code's level on the far
side after its dead time. This set-up check
fails if the parameters change so much that a case no longer hits its intended code with that
margin.

Checks of one calibration
-------------------------

=================  ==============================================================================
check              passes when
=================  ==============================================================================
setup              the case reaches its intended pol and code with the timing margins above
held code          code[5:0] equals {pol, code}
pol                the DAC's pol equals the expected sign decision
half               the DAC's half is 1
hpol               the DAC's hpol is the expected one
done at edge 48    done rises at edge 48, 48 us after edge 0 (48.5 us after en) where the clock
                   runs freely
residual           within half the side's first step plus 0.05 mV when a code flipped
                   (0.313 mV counted up, 0.317 mV counted down), and within 1 uV of the expected
                   residual when none did
=================  ==============================================================================

Cases
-----

=========================================  ======================================================
case                                       what it adds
=========================================  ======================================================
flip at +1, +4, +9, +15, +16, +23, +31     positive raw offsets, counted down (pol 1), at 0.3 to
                                           0.5 of the step past the code below
flip at −1, −3, −12, −15, −16, −27, −31    negative raw offsets, counted up (pol 0), at 0.45 to
                                           0.65 of the step past the code below
flip at 0, small raw shown late            a raw that the output shows only between the sign
                                           edge and the next edge, so code 0 already flips;
                                           its sign follows the output's own level after the
                                           entry (−0.029 mV and pol 1 at the typical
                                           parameters, where that level lies above the
                                           threshold)
flip at 0, raw moved after the sign edge   decided on a raw that the output shows before the
                                           sign edge, then moved to half a step the other way
                                           1 ns after it, so code 0 flips with the other pol
no flip, just beyond ±31                   half a step beyond the full code on either side, the
                                           half cell set with the held direction
no flip, far beyond ±31                    ±25 mV
en dropped                                 en falls 0.3 us after edge 25. hold must be 1 within
                                           1 ns and every output at its reset value, also three
                                           edges later. en then rises again and a whole
                                           calibration follows with the expected result.
clock stopped mid-search                   the clock stops low after edge 20 for 7 us. No output
                                           may change, and the search resumes to the same code
                                           with done still at edge 48.
clock stopped at the flip                  as above, after the edge that applies the flipping
                                           code 16, with the raw offset set so that the output
                                           crosses the threshold 0.75 us after that edge, once
                                           the clock has stopped. The detector must flip while
                                           the clock is stopped.
rst_n low                                  rst_n falls 0.3 us after edge 30, with the same
                                           checks as en. It is released with en high, and a whole
                                           calibration follows.
test mode                                  after a calibration at code −11, see below
power-up                                   every output at its reset value with rst_n low
=========================================  ======================================================

The test mode checks follow the calibration at code −11, three edges after each input change.
With test_mode high and test_force low, code[5:0] reads the calibrated code and the DAC keeps it.
With test_force high, code[5:0] reads test_code, the DAC takes it with half off, the model's
offset is the raw offset plus that code's steps, and done stays high. A new test_code is followed
within three edges. Both test_force falling and test_mode falling return code[5:0], the DAC and
the offset to the calibrated values.

Output
------

The testbench prints a line for each case (raw offset, code, pol, half, hpol, residual and done),
a line ``FAIL <check>: ...`` for each failed check, ``checks = N of 200`` and ``failures = N``.
It ends with a non-zero exit and no failure count if it makes other than 200 checks, or if it has
not finished after 5,000 us of simulated time.

benches/logic_bench.sh is the logic bench of signoff/warlume.toml. It runs the testbench in
$SIGNOFF_DIR/logic and then benches/logic_reset.sh (doc/flow.rst, "Reset test of the synthesised
netlist") in the same work folder, and prints exactly ``failures = N`` and
``unknown_outputs = N``. Its optional arguments are the work folder, the compiled testbench, the
parameter file and a netlist for the reset test. It exits non-zero and prints nothing on stdout
when either part cannot run: a missing testbench or parameter file, a non-zero exit of the
simulation, a summary that is not whole, or a failure count that differs from the number of
``FAIL`` lines.

Results
-------

``signoff sim signoff/warlume.toml logic`` on the typical parameters of tests/cases/model_parameters_tt.txt:

=========================  =========================================================
item                       result
=========================  =========================================================
logic.failures             0 of 200 checks (row logic_bench, limit 0)
logic.unknown_outputs      0 (row logic_reset, limit 0)
calibrations               25, every done at edge 48
largest residual           0.224 mV (flip at 0, small raw shown late), of the cases
                           with a flip
run time                   about 4 s, of which about 1 s for the reset test
=========================  =========================================================

Tests and the planted fault
---------------------------

``make logic-test`` runs tests/logic/test_logic_bench.sh after the sequencer's own tests. The
wrapper is run on the clean tree and on copies of the sequencer, each compiled with the model
into its own testbench. The counts that each copy must give follow from the case list.

==============================================  =============================================
copy or input                                   expected
==============================================  =============================================
clean                                           failures = 0, unknown_outputs = 0
tests/faults/flip_late.patch                    failures = 37: 19 calibrations flip below
                                                code 31, each fails its held code, and all
                                                but the late flip at 0 their residual
DONE_EDGE set to 49                             failures = 25, the done check of every
                                                calibration
half cell's direction swapped                   failures = 48: hpol in all 25 calibrations,
                                                the residual in 23 (the late flip at 0 and
                                                the clock stopped at the flip stay within
                                                their bounds)
simulation ended at 100 us                      non-zero exit, no output
testbench expecting one check more              non-zero exit, no output
missing parameter file, step_up3_v missing,     non-zero exit, no output
step_up3_v unreadable, half_up_v given twice
missing testbench, missing reset netlist,       non-zero exit, no output
no work folder
work folder from SIGNOFF_DIR                    failures = 0, unknown_outputs = 0
==============================================  =============================================

All 14 cases give the expected result. The whole test takes about 17 s.

The planted fault flip_late (tests/faults/flip_late.patch, entry of signoff/warlume.toml with
fails = "spec:logic_bench") removes the register that keeps the code sampled with the detector.
The sequencer then stops counting when the registered flip arrives and holds the code applied at
that edge, one above the code that flipped. Applied to a scratch worktree and rebuilt with
``make model rtl``, it gives logic.failures = 37 and leaves logic.unknown_outputs at 0. The
clean tree gives 0 for both.

Design failures
===============

Each entry gives what went wrong, its cause and its fix.

Sequencer and co-simulation
---------------------------

Co-simulated outputs shifted by one bit
   The wrapper's output vector was 17 bits wide for 18 outputs, so Icarus dropped bias_en
   and every later output moved up one place (a residual of -31 LSB). The width is now 18,
   and tests/logic/warlume_seq_check.spice fails on any bit-order error.

Second analysis hangs with Icarus
   With ``simulation="ivlng"`` a second analysis in the same ngspice process never finishes.
   A deck that ran an operating-point sweep ahead of the transient (to preset the dimming
   filter) stopped at zero CPU. The channel benches now run exactly one analysis: the filter
   is brought to its settled state by the operating point of the transient itself
   (benches/settled_start.inc).

Missing co-simulation object hangs ngspice
   d_cosim with a missing ``.vvp`` waits at zero CPU after "Unable to open input file". The
   logic test runner checks that the file exists and bounds ngspice with a time-out.

hold low at the operating point
   d_cosim drives every output low until Icarus first reports, so the operating point saw
   hold low and the sink gate free. hold now leaves the wrapper inverted and is inverted back
   on the instance, so it is high from the first operating point.

Time reversal in the Icarus shim
   ngspice can step back a few picoseconds after the digital side has advanced, and the
   Icarus shim prints an error for any step back longer than one unit of time precision. At
   1 ps precision this voided 10 of the 60 cal and dim runs of one sign-off run, all at
   ss_cold (steps back of 4 to 25 ps). The
   sequencer and its wrapper now use a precision of 1 ns.

``.if`` blocks break the kit's parameters
   A deck holding any ``.if`` block (tried as a switch between a held-in-reset stand-in and
   the co-simulated sequencer) loses the kit's resistor parameters ("Undefined parameter
   [rrdl]"). The benches hold no ``.if``.

``set`` and ``alterparam`` in an included control block run at parse time
   Lines of a ``.control`` block read through ``.include`` that start with ``set`` or
   ``alterparam`` are executed while the deck is read, before any analysis, so their
   ``$&`` values are empty. Shared control fragments in benches/ use ``let``, ``meas`` and
   ``echo`` only, and the decks keep ``set`` and ``alterparam`` in their own blocks.

Stopped clock kept its breakpoints
   The dim bench stopped the clock by multiplying a free-running pulse by a time window, so
   the pulse source still set a breakpoint every 0.5 us for the whole 1 ms run, and the
   simulator took about 32,000 points (dim at tt, 100 mV: 79 s). The clock is now a pulse
   train of a set count, which leaves no breakpoints once it stops: 5,900 points and 28 s,
   and the same sense error to 1 uV.

Dimming level set from a 10 ohm guess
   The loop and headroom benches first set the dimming level for a named current by assuming
   10 ohm of sense resistance. At ff, -40 C with the resistors at their low corner (about
   8.2 ohm) the step from 20 mA to 1 mA drove the dimming level to -3.8 mV, the loop sat
   with no current, and the gain at the 1 mA gate read 22 dB (make crossings). The benches
   now measure the sense resistance at full scale and correct the level by the current error
   times it. The crossings then gave 85 dB and more at the 1 mA gate.

Line bench overflow with the dimming filter
   The line bench at ff, 1.62 V, -40 C stopped with an exponent overflow in the dc sweep while
   it held the whole core, filter included (make crossings). It now holds the regulation
   loop alone with the dimming level behind the filter's output section, as loop and
   headroom do, and runs at every corner and crossing.

Start-up bench that could not fail
   The start-up bench timed the bias against 90% of its own final current, so a bias that
   never started read 0 us. It now times the start against fixed currents (1.4 uA on ib1 and
   0.6 uA on ib2, the lower bounds of the bias rows), so a dead bias reads the whole window.
   The planted fault bias_kick_gate (start-up pull-down gate on ng) reads 11 us at tt and
   ss_cold, and at ff_hot its stolen current doubles ib1 to 5.3 uA.

Calibration bench at half the reference
   The cal bench ran with the reference at 100 mV. The trim DAC's unit current is the
   reference over a resistor, so its step there was half the product's and the residual
   read about half of what the product gives. The bench now runs at 200 mV.

Variables lost in an included control file
   In a control block read through ``.include``, an unquoted ``$name`` reference is lost, and
   the search of the offset bench read empty values. benches/offset.ctl keeps its state in
   vectors of the const plot, made before the first operating point, which every later plot
   can read and update.

Filter check fooled by a stuck pwm
   The ramp run's first check on the filter asked only for mid's peak-to-peak ripple over the
   judged period. With pwm stuck high, mid's drift toward vref gave 4.4 mV peak-to-peak and
   passed, and kh followed the preset vdim, so kh against vdim read 0.2 mV with a dead input.
   The check now also asks that mid is back within a quarter of its ripple one period later.

Records started their pwm on default settings
   The records testbench's pwm could start before the mode had set the duty and period, so
   its first 50 us ran at 50 % duty and some later modes' settings were missed. The pwm now
   waits for the mode's settings. A few ripple and settling figures moved by up to 2.6 uV and
   0.02 ms.

Model bench off the trim range and at a false operating point
   After the park divider changed the order of the mismatch draws, 4 of 12 model runs stopped
   because a seed's own raw offset of about -4 mV with -13 mV added took the up decision to
   code 32. The bench offset is now taken from the seed's own raw offset, so that the raw
   offset stands at -13 and +13 mV. One run then held vdim at 293 V and mid at -6.5 kV after a
   trim setting changed (the filter's res_xhigh_po), and a direct gmin-stepping start failed
   the same way in another sample. Each of the bench's operating points is now checked for
   vdim within 50 mV of the reference and taken again through gmin stepping alone if not, and
   a check that still fails stops the run.

Supply step row in the datasheet's runs
   The datasheet's dim runs leave out every row with mismatch samples and sweep vdim. The
   supply step row had no samples, so it entered them with its 1.62 V supply and its step, and
   its run at 200 mV failed its own check that the filter follows pwm. The row now has two
   samples a corner, as the other dim rows have, so the datasheet's runs stay the plain dim
   bench at each corner's supply.

DC sweeps slow under the sign-off command
   The sign-off command runs ngspice with ngbehavior=hsa. In that mode each point of a dc
   sweep of the channel core took about 1,000 Newton iterations against 22 without it (line
   bench at tt: 124 s against 2 s of analysis). The line and headroom sweeps now use 19 and 73
   points, and the headroom bench forces the amplifier output with a bench source instead of
   sweeping its input through the open-loop gain. The slowdown comes from the HSPICE
   compatibility mode (ngbehavior hs): the same headroom deck took 70,000 iterations with it
   and 6,400 without. Holding the regulation loop without the dimming filter's res_xhigh_po
   and sweeping only from the gate to the rail brought the headroom bench from 50 s to 9 to
   17 s.

Blocks
------

Filter capacitors returned to vss
   The dimming filter's capacitors went to vss while its input switches between vref and
   vrefn, which is tied to kl. At enable the LED current lifts kl by 1.4 mV at 10 mA (pgnd
   and strap resistance), and vdim followed with the filter's 1.3 ms time constant, leaving
   -0.82 mV of sense error after 20 periods (bench dim, tt, 100 mV). The capacitors now
   return to vrefn, so the filter holds vdim against kl, and the error from the filter fell to
   0.02 mV.

Supply ramp couples into vdim
   The input pair's n-well sits on vdd, so a supply ramp from zero couples about 2.5 mV into
   vdim through the gate-to-well capacitance (bench channel at tt, a copy that printed vdim
   against kl), and the filter needs milliseconds to shed it.
   Tying the well to the pair's source (tried in the same copy) removes the ramp term but
   moved 0.8 mV onto vdim at enable, which happens far more often than a power-up. The well
   stays on vdd. The channel bench once held the filter at its settled values through the ramp
   with ideal bench switches, which hid the term. The function rows now start from a power-on
   reset at full supply, the ramp run is judged on kh against vdim (row power_up_ramp, 2.2 to
   2.6 mV of vdim off D x 200 mV in that run), and the model carries the coupling as
   k_supply x dV (1.76e-3 to 1.92e-3 over the corners, from the records step), with the settling
   from a ramp in doc/model_records.rst.

Charge drawn from vdim at enable
   With the tail node cs pulled to vss while off, enable moved vdim by +0.59 mV at ff_hot,
   +0.15 mV at tt and +0.06 mV at ss_cold before calibration (10 mV, a copy of the dim bench
   that compared vdim against a run without enable). Leaving cs floating gave +0.54 mV at
   ff_hot, a follower from vdim parking cs near its working level over-corrected at tt and
   ss_cold (down to -0.23 mV), and a small current into cs with the drains held low gave +0.3
   to +0.5 mV. Even with cs, fl and fr forced to their working levels, about 0.1 mV remained,
   because vdim's wire couples to fr, pm and cs (14, 12 and 9 fF in the extraction). The charge
   that balances all of this depends on the supply rather than on the pair's own gate
   voltage, and a tail parked at vdd / 5 while off left -0.05 to +0.07 mV at every corner from
   10 to 200 mV after calibration. A divider of res_high_po (16 units above the tap and 4 below,
   2 Mohm and 0.9 uA at 1.8 V, only while en is low) now parks cs.

Park divider overflowed at the operating point
   The park divider was first ten res_xhigh_po strips of the filter's 1 Mohm unit. 7 of 24
   offset runs stopped with "out of range for ^" in a strip's body (bench offset, every
   corner). The strip's resistance grows with the square of its own voltage, and the first
   Newton steps of an operating point swing the divider's feed far beyond the supply. Feeding
   the divider from enb or from vdd, and a ``.nodeset`` on park, each left failures (a trim
   run stopped the same way, and another held a false operating point at one code, 4 LSB off).
   The divider is now twenty res_high_po strips of 100 kohm, whose model is linear, at 2 Mohm
   and 0.9 uA at 1.8 V while en is low.

nfet_g5v0d10v5 has no bin for a wide device
   A single sink device of W = 6,000 um stopped with "could not find a valid modelname",
   because ngspice picks the bin by the total width and the widest bin ends at 1,010 um. The
   sink is ten separate devices of 1,000 um.

Kit diode loses current at its anode
   The kit diodes carry rs = 9e-10 ohm, which ngspice turns into a conductance of area / rs
   (about 2e13 S for 18,600 um2). Current on the anode node was lost at the 1e-3 level, so
   the cathode and the sense current differed by 0.6 to 2%. A series resistor did not cure
   it. The p-well to deep n-well diode of the sink is left out of the schematic (its effect
   is 0.3 nA at 85 C and a few pF on a 10 ohm node), and the deep n-well to substrate diode
   stays with its anode on vss. Seen in the sink's own operating points at every corner.

Filter preset from the lumped formula
   Presetting mid and vdim from a lumped two-section formula left a dip of about 8.5 uV at
   tt within the 20-period window, because the resistors' distributed capacitance delays mid
   by about 140 ns. The dip is below 1% of the sense-error limit and is accepted in the
   channel benches.

Output ceiling at ss, -40 C and 1.62 V
   The amplifier's gain fell below 80 dB above 1.34 V at ss, -40 C and 1.62 V, while the
   sink gate needs 1.25 V at 20 mA, which left 91 mV of the 150 mV asked (104 mV at ss,
   85 C). The output branch's PMOS cascode was not boosted, so its output resistance fell
   from 270 Mohm at 1.0 V to 14 Mohm at 1.39 V. Runs of the headroom bench on netlist copies
   (not kept) tried a longer top stack (L = 2 um: 101 mV), a cascode four times wider
   (116 mV at ss, -40 C and 136 mV at ss, 85 C) and a sink twice as wide (128 mV and 163 mV),
   none with margin. The cascode now has a gain booster that holds tr equal to tl: nfet
   followers shift tr and tl down to an lvt pair whose output drives the cascode, now lvt so
   that its gate stays in the booster's range, and the top-device drop resistor is shorter
   (L = 170 to 128 um). The same bench then gave 183 mV at ss, -40 C and 218 mV at ss, 85 C.

Output-cascode booster margin
   The first booster loop had 55 to 57 degrees at every corner (loop broken at the cascode
   gate, crossover 5 to 9 MHz). A 7 x 7 um MIM capacitor from gc to vdd lowers the crossover
   to 1.3 to 2.8 MHz and gives 76 to 80 degrees (inner-loop runs on the schematic).

DAC reference loop margin
   With the 10 x 10 um capacitor on vx the DAC reference loop had 61.5 degrees at ff, -40 C
   and 20 mA (the loop bench of that time set the reference to the LED current times 10 ohm).
   The capacitor is now 14 x 14 um, and at the 200 mV reference the loop has 71 to 77 degrees
   at every corner and crossing.

False operating point at full duty
   One mismatch sample of bench dim at 200 mV started from an operating point with vdim at
   139 V (res_xhigh_po's voltage coefficient). The channel rig now gives mid and vdim a
   .nodeset at their expected values.

Amplifier gain of 50 dB
   The plain folded cascode gave 50 dB: at ss, -40 C the top devices fell into triode and
   the folding nodes had little resistance. One-transistor boosters on the NMOS cascodes and
   a top-mirror drop set by ib2 through a res_high_po resistor gave 82 dB and more from 0.45
   to 1.3 V at tt (amplifier runs of its own, open loop with a dc servo).

Booster loop oscillation
   A booster loop with 4 degrees of margin oscillated at 740 kHz and put 0.25 mV on kh. Each
   booster now has 100 fF of MIM and a smaller device (80 to 85 degrees, loop broken at the
   booster input).

Multi-finger mirrors
   ngspice bins a multi-finger device by its total width, so a 12-finger tail copy gave 10.8
   times the unit instead of 12. Ratioed mirrors are separate unit instances.

Late flips from the calibration high level
   With an offset added to the input pair (bench range), the extracted amplifier held one
   code too many on the negative side at ss_cold: -0.55 mV at a raw offset of +12.1 mV,
   code -23 where code -22 already lay 0.27 mV past balance. The high clamp held cmp at the
   mirror gate plus an lvt threshold (1.27 to 1.46 V over the corners) and the low clamp at the
   booster level less an nfet threshold (0.40 to 0.54 V), around a detector threshold of 0.67
   to 0.92 V. cmp falls at about 2.3 V/us per mV of offset at ss_cold, so an offset past
   balance by less than about 0.3 mV did not bring it down to the threshold within the 1 us
   step, and the flip was read one code late. The rise from the low clamp was 0.13 V at
   ss_cold, which is why the positive side held. The fault was not tied to high codes: every
   positive offset calibrates from the high level, and the seeds of the cal bench were mostly
   negative.

   A resistor from cmp to a replica of the detector (a res_xhigh_po of 2 to 6 Mohm) made the
   output a first-order stage, but gain over time constant is gm / C, so a time constant short
   enough for the step left a gain of 250 to 1,700, and the replica's mismatch against the
   detector (about 30 mV) then moved the flip by 0.1 mV (tt, sample 1). Both clamps now take
   their gates from diodes stacked on the replica (a nand2_1 with its input on its output,
   beside the detector), so they hold cmp within about 0.15 V of the detector's threshold on
   either side, and carry about 1 nA at the threshold itself.

   With both clamps at L = 1 um they carried 8 to 12 nA at the threshold (the narrow devices'
   thresholds are low), so the window was a load of about 3 Mohm, the gain at cmp in calibration
   only 500 to 700, and the distance of the detector's threshold from the window's centre (30
   to 47 mV at ff_hot) moved the flip by 45 to 90 uV. Near that point the output approached its
   level with a time constant of about 0.45 us, and the model held another code than the
   transistors where a code lay within 15 uV of it (ff_hot, samples 1 and 2, +13 mV). The low
   clamp is now L = 8 um and the high one L = 4 um.

High clamp late after entry
   The high clamp's gate bias gp sat one diode below vdd outside calibration, where the
   replica's output is high, and only its 24 nA sink pulled it down by about 1 V at entry, so
   the high clamp held nothing for about 1.5 us and cmp rose to 1.57 V (tt). gp is now held at
   vss outside calibration with its diode opened from vth, so the diode pulls it up at entry.
   The charge of the clamp's own gate, which waits at vdd, lifts it by about 0.3 V for a
   moment, and it settles within 3 mV 0.8 us after entry, before the sign is read.

Bias core gm times R
   With L = 0.5 um in the beta multiplier, drain-voltage effects spread gm x R from 1.54 to
   2.03 over the corners and the LSB from 0.39 to 0.53 mV. L = 3 um holds gm x R at 1.38 to
   1.48 (bench trim: LSB 0.522 to 0.537 mV).

DAC reference off current
   With the bias off the DAC reference settled self-biased and drew 3.9 uA. The amplifier
   now has an enable pin, tied to bias_en, with off-state switches (0.3 nA at tt, bench
   startup).

Output node wiring above its budget
   The residual budget's late-decision term assumed about 25 fF on the amplifier's internal
   output cmp. The extracted layout puts 32 fF of wiring on cmp (27 fF on out), because cmp
   runs from the output cascodes to the switch, the clamps and the detector. It was not
   redrawn: the cal bench simulates the extraction through the transient search and gives a
   residual of at most 0.370 mV against 0.75 mV (one signoff run of signoff/warlume.toml).

Bent res_high_po reads short from GDS
   Magic reads a bent res_high_po drawn by the kit's generator shorter than drawn, by about
   4.29 um less 0.13 um a segment, and a length off the 10 nm grid reads longer. The
   layout's two snake resistors are drawn with corrected segments and extract at 128.03 and
   276.99 um against 128 and 277 um.

Calibration recovery from the rails
   During calibration cmp took 1.3 us to leave the low rail. Clamps active only in cal hold
   cmp between about 0.42 and 1.42 V. The first high clamp held cmp at the detector's
   threshold and was gated from the mirror node. Clamps switched on their supply side leaked
   nanoamps into cmp at 85 C and cut the gain at 0.45 V to 61 dB; switching them at their
   gates restored 87 dB.

Headroom with the sense resistor at its high corner
   An 8,000 um sink gave 162 mV of headroom once the sense resistor's high corner and its
   metal straps were included. The sink went to 10,000 um and the straps were widened,
   giving 177 mV against a 1.42 V ceiling.

Model block runs drew another part
   The first model bench took the trim steps from a deck with the regulator alone. At the same
   seed its raw offset was -2.76 mV where the transistor calibration's was -0.003 mV (ss_cold,
   sample 2), because the kit draws mismatch in the order of the instances. The steps and the
   calibration entry now run on the channel's own netlist, with sources in the sequencer's
   place (benches/model_sequencer.spice), and both raw offsets agree to 0.1 uV.

Hand reruns of a signoff run folder drew another part
   An ngspice rerun of a run's deck by hand, without signoff's .spiceinit (ngbehavior=hsa),
   draws different mismatch. Such a rerun showed an amplifier that seemed stuck low at a
   positive offset, and it was in fact another part with a raw offset of about -4.5 mV. Reruns
   now set SPICE_USERINIT_DIR to the run's spice folder.

Model's first decisions
   A model that flipped as soon as the offset changed sign held code -1 where the transistors
   held 0 (raw offset +0.079 mV, tt), because the entry into calibration kicks cmp down to
   about 0.35 V, and the sign is read 1 us later, before the output has climbed back over the
   detector's threshold. The model then took the entry's level, dead time and slew rate from
   two timed entries. At a raw offset of -0.003 mV (ss_cold, sample 2) it still held code 1
   where the transistors held 0: the output's own recovery after the entry crosses the
   threshold between the sign decision and the first judged sample. The recovery is now
   sampled at 0.3, 0.6, 1 and 2 us after an entry at code 0.

Closed-loop bandwidth from the reference
   The model bench first read the loop's bandwidth from kh over vdim with the reference
   driven. The ratio rose above 1 at high frequency, because the reference reaches kh through
   the DAC's reference as well as through the filter, and no -3 dB point was found. The
   bandwidth is now 0.35 over the rise time of kh after one trim step.

Settling record against the uncalibrated target
   The power-up settling record first measured the sense voltage against vdim plus the raw
   offset, taken before calibration, and reported 30 ms to 0.1 mV. The target is now taken
   once done rises.

Model's downward decisions too slow
   The model first took one slew rate, measured upwards after the entry, for both directions.
   Its sweep then reached a residual of 0.70 mV at ss_cold (sample 1, raw offset +13.6 mV),
   because a flip from the high level seemed one code late. A step of the code at the high
   level in the transistors showed the output falling at 2.2 V/us per mV of offset against the
   model's 1.5. The fall is now timed in the model bench, and the sweep's worst is 0.58 mV.

Entry recovery refused at a positive offset
   The entry's recovery was first taken only where the raw offset moved the code-0 entry by
   less than 0.3 V. At ff_hot without mismatch (raw +0.072 mV) that refused a clean entry, and
   the model held code 1 where the transistors held 0. A positive offset only drives the
   output up, so the recovery is now refused there only when the output nears its high level.

Held codes alone missed nominal steps
   The held codes of the seeds run are small (0 to 5), where a model with the nominal 0.5 mV
   step holds the same code as one with the measured steps, so the code row alone passed such
   a model. The cal bench's forced code in the model bench is now +31, and the model's offset
   there is compared with the transistors' (row model_forced_code). The nominal model misses
   it by more than 0.3 mV at every recorded seed.

Model's calibration time read a cycle late
   The model's calibration testbench printed 49.5 us where done rises 48.5 us after en, because
   it read done in the same step as the clock edge that sets it. It now reads done just after
   each edge.

Logic bench case without its premise
   Once the model timed the output's fall from its high level, the case that stops the clock
   at the flipping code found the detector already flipped before the clock stopped, and
   failed its own premise. Its raw offset is now set from the model's parameters so that the
   output crosses the threshold 0.75 us after the code is applied, after the clock stops.

Logic bench parameters older than the model
   tests/cases/model_parameters_tt.txt was first copied from a model bench run made before the
   entry's recovery was taken at positive offsets, so its recovery samples no longer matched the
   bench. It is now written by make model-parameters from the present bench.

Offset sweep that could not fail
   The model's sweep spans the trim range that the measured steps give. A dead or shrunken DAC
   would have shrunk the sweep with it and passed model_sweep_residual over a few points. The
   model bench now fails a run whose sweep reaches less than 14 mV on either side.

Fall timed through a change of sign
   The model's fall rate was timed after a step from the setting nearest +0.5 mV to the one
   nearest −0.3 mV. At tt that step moved a set unit from one side of the DAC to the other,
   which kicked cmp down by 0.27 V with a 2 ns step limit and by 0.33 V with 1 ns, and the
   timed fall gave 6.9e9 per volt where the output's slope after the kick gave 3.5e9. A search
   never turns pol with a unit on. Each side's decision is now a step of the magnitude within
   the side, as the search makes it.

Rates near code 0 at the injected offsets
   With 13 mV added to the input pair's thresholds the search decides near code 23, where the
   DAC takes most of the folding current. At tt the output rose at 4.5e9 and fell at 5.1e9 per
   volt there, against 3.4e9 and 3.5e9 near code 0, and the gain at the sink gate was 1.47e5 and
   1.49e5 against 1.15e5. The model now takes the rate, dead time, level and gain along the code
   through values measured near code 2 and at the injected offsets' own decision.

Entry's dip held at the low level
   With the low level measured where the search decides, it stood 28 mV above the dip of the
   entry's own recovery at tt, sample 1. The model stopped the output at that level while a
   +0.05 mV raw offset drove it up, which added the 28 mV to the driven part, and it held code 0
   where the transistors held 1. At ss_cold, sample 2, the same stop moved the sign decision and
   the model held −1 against 0. The driven part is now stopped only while it drives the output
   outwards, and only as far as the recovery allows.

Model parameters from other runs
   ea_gain came from a deck with the regulator alone, which draws other mismatch: at tt,
   sample 1, it read 1.36e5 where the channel's own netlist gives 8.2e4. The hold discharge was
   a typed 100 ns, where the sense voltage falls to 1/e in 2 ns once hold rises at tt. Both,
   and the filter with the amplifier input's leakage on vdim, now come from the channel's
   netlist.

Model's entry on the centred clamps
   With the clamps centred on the detector's threshold, the entry no longer kicks cmp below the
   threshold, so the model bench found no detector fall to read the threshold at, and two
   entries at small offsets no longer ramped apart (both fell with the clamps' settling). The
   threshold is now read where the detector flips in the inner decisions, the entry is taken at
   an offset that the bench offset cancels, and its rate and dead time are those of the up
   side's inner decision. The loaded gain in regulation (about 1e5) then gave the model a flip
   point up to 90 uV from the transistors', because in calibration the clamps' window sets the
   gain. The output in calibration is now measured by operating points at four offsets about
   balance. A secant from the output's level 2 us after the entry to the threshold gave gains
   from 1,800 to 32,000 at one part (that level had not quite settled, and the crossing lay within
   1 uV of zero), and the gain taken along the code turned negative beyond the outer code, so the
   model's sweep held 4.2 mV at one offset (tt, sample 1). The gain is now the slope where the
   output crosses the threshold, and the own level lies on that tangent at zero offset.
   With the window setting the output's dynamics, the rates near code 23 are about 20 % above
   those near code 2, and a model that takes the rates near code 2 at every code holds the
   transistors' code at all 30 recorded injected calibrations. tests/test_model_steps.py keeps
   that case as a listed miss (expected failure).

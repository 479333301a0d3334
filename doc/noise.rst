Amplifier noise
===============

The calibration decides each trim code from one state of the detector, so the amplifier's own
noise can move a decision. ngspice has no periodic noise analysis and its devices make no noise
in a transient run, so the calibration benches contain none of it. The noise bench
(benches/noise.sp) estimates the noise from a small-signal noise analysis instead.

Bench
-----

warlume_ea is placed with warlume_bias, warlume_sink and warlume_rsense as in the trim bench,
and the loop is closed at vdim 200 mV with trim code 0 and the half cell off. After the
operating point, one noise analysis from 1 Hz to 1 MHz at 20 points a decade takes the noise at
the sink gate (out) and refers it to the dimming source. Every block of the loop is therefore
included, and the result is the noise at the amplifier's input. The sparse solver is set
because KLU gives wrong noise results.

The measurement, benches/noise.ctl, voids the run with an error unless the input-referred
density is positive and finite at every frequency. A fully-on nfet_g5v0d10v5 has negative
thermal noise in the kit and would make the figures read low or nan. Its test decks are
tests/cases/noise_*.sp.

=======================  ===========================================================================
figure                   meaning
=======================  ===========================================================================
input_noise_uv           input-referred noise integrated from 1 Hz to 1 MHz (µV rms)
noise_density_nv_1khz    input-referred density at 1 kHz (nV/√Hz)
noise_density_nv_100khz  input-referred density at 100 kHz (nV/√Hz)
decision_noise_uv        noise of the input averaged over one 1 µs decision: the density weighted
                         by sinc²(π f × 1 µs) and integrated from 1 Hz to 1 MHz (µV rms)
loop_error_mv            kh − vdim at the operating point; above 5 mV the run is void
led_ma                   sink current at the operating point, which follows the corner's sense
                         resistance
=======================  ===========================================================================

Results
-------

From ``signoff sim signoff/warlume.toml noise --corner tt,ss_cold,ff_hot``, without mismatch,
with warlume_ea extracted from its layout (capacitance only) and the other blocks from their
schematics. The specification has no row on noise. The project's own row decision_noise holds the
decision's noise at 50 uV, a tenth of a step, at every corner, so ``signoff run`` runs the bench
as well and gives the same figures.

=======  ===============  ==============  ================  ==================  ========
corner   1 Hz to 1 MHz    at 1 kHz        at 100 kHz        one 1 µs decision   current
=======  ===============  ==============  ================  ==================  ========
tt       30.5 µV          147.2 nV/√Hz    31.5 nV/√Hz       23.6 µV             19.8 mA
ss_cold  29.3 µV          152.6 nV/√Hz    30.4 nV/√Hz       23.2 µV             18.2 mA
ff_hot   30.7 µV          138.5 nV/√Hz    31.5 nV/√Hz       23.4 µV             21.5 mA
=======  ===============  ==============  ================  ==================  ========

The density at 1 kHz is about five times that at 100 kHz, so flicker noise dominates the lower
part of the band.

Effect on the flip decision
---------------------------

This section is an estimate, not a simulation of the calibration with noise.

The sequencer applies one code per 1 µs clock period and registers the detector at the next
edge. Taken as an average of the input over that period, one decision sees at most 23.6 µV rms
of input noise (tt). Against the 0.5 mV LSB this is 0.047 LSB, and 0.041 LSB against the
largest step of 0.57 mV. The real weighting is the amplifier's step response in calibration
mode, not a 1 µs average, and the bench measures the amplifier in regulation rather than with
its inputs shorted for calibration, so the figure stands for the calibration mode only
approximately.

A decision can only go the other way when the offset left at the tested code lies within a few
standard deviations of the detector's threshold, about 3 × 23.6 µV = 71 µV. The search then
stops one code early or late. Without noise the half cell leaves the residual within half a
step, and after such a decision it leaves it beyond half a step by at most the offset's
distance from the threshold. The residual can therefore grow by about 0.07 mV. Added to the
worst residual of the cal bench, 0.370 mV (README, Results), this gives about 0.44 mV, below the
0.5 mV stretch limit and the 0.75 mV limit.

Noise below 1 Hz is not included. After calibration it appears as a slow drift of the residual.

Warlume backlight current-sink channel
======================================

Warlume is one LED current-sink channel of a phone power-management chip, on SKY130. A PWM
duty D sets the LED current through analog dimming: a gated 200 mV reference and a two-section
RC filter turn the duty into vdim = D x 200 mV, and an error amplifier drives a 5 V NMOS sink
until the voltage across a 10 ohm res_generic_po Kelvin sense resistor equals vdim. The LED
current is vdim over that resistor, D x 20 mA at its nominal value, so its full scale follows the
resistor's process corner and temperature. Calibration trims the sense voltage, not the current.
The amplifier is never chopped, so the LED current carries no switching ripple from it. Its
offset is removed at every enable by a 6-bit trim DAC that a sequencer counts up until a
standard-cell detector flips, and the sense voltage then follows D x 200 mV within 1 mV from 10
to 200 mV.

Block diagram
-------------

::

    vref ──┐ vrefn = kl
    pwm ───┴─[ warlume_d2v: gate switches, 10 MΩ / 50 pF, 10 MΩ / 50 pF ]── vdim ──┐
                                                    (+)                             │
                     [ warlume_ea: folded cascode, trim DAC ]── out ──[ warlume_sink ]── cath
    kh ─────────────────────────────────────────────(−)   │ cmp        gate │      │ src
                                              [ nand2 detector ]   (hold)   [ warlume_rsense 10 Ω ]
    [ warlume_bias: beta multiplier with start-up ]                               kh, kl    pgnd
    clk, en, rst_n, test_* ──[ warlume_cal ]◄── det
                         bias_en, cal, hold, pol, mag[4:0], half, hpol, done, code[5:0]

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 22 14 16 48

   * - pin
     - direction
     - range
     - function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
     - core supply and quiet ground
   * - pgnd
     - ground
     - 0 V
     - force return of the sense resistor, carries the LED current
   * - cath
     - analog
     - 0.5 to 5.5 V
     - LED cathode, drain of the sink
   * - vref, vrefn
     - analog input
     - 200 mV across
     - dimming full-scale reference; vrefn is tied to the sense tap kl inside
   * - pwm
     - digital input
     - 20 to 100 kHz
     - dimming duty D
   * - en
     - digital input
     -
     - enable; calibration runs while en is high and done is low. While en is low the channel
       is off, and a 2 Mohm divider parks the amplifier's tail at vdd / 5 (0.9 uA at 1.8 V)
   * - rst_n
     - digital input
     -
     - power-on reset, active low; the sequencer is reset while rst_n or en is low
   * - clk
     - digital input
     - 1 MHz
     - sequencer clock
   * - done
     - digital output
     -
     - code held and loop closed
   * - test_mode, test_force, test_code[5:0]
     - digital input
     -
     - test mode and forced code
   * - code[5:0]
     - digital output
     -
     - code in use by the DAC, sign and magnitude
   * - atest
     - analog output
     -
     - the sense tap kh while test_mode is high

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - condition
     - range
   * - core supply vdd
     - 1.62 to 1.98 V
   * - LED cathode cath
     - 0.5 to 5.5 V
   * - temperature
     - -40 to 85 C
   * - reference vref - vrefn
     - 200 mV
   * - PWM frequency and duty
     - 20 to 100 kHz, 5 to 100 % (vdim 10 to 200 mV)
   * - LED current
     - vdim over the 10 ohm res_generic_po sense resistor, 20 mA at full scale with the resistor
       at its nominal value and following its corner and temperature, which calibration does
       not trim
   * - sequencer clock
     - 1 MHz

Every figure below is taken at three corners: tt (tt, 1.8 V, 27 C, cath 1 V), ss_cold (ss,
1.62 V, -40 C, resistors and capacitors high, cath 0.5 V) and ff_hot (ff, 1.98 V, 85 C,
resistors and capacitors low, cath 5.5 V), with fixed mismatch seeds where a row has samples.

Enable and power-up
-------------------

While en is low the bias, the amplifier and the sink are off, and the tail of the amplifier's
input pair is held at vdd / 5 by a divider of 2 Mohm (0.9 to 1.0 uA from vdd). At that level the
pair's gates take about as much charge from vdim when the amplifier starts as they give back,
so enable and calibration together move vdim by at most 0.1 mV (rows enable_vdim_step,
-0.077 to +0.077 mV over every corner, duty and sample of the last sign-off run).

A part powered up from zero with en already high calibrates at the first edges after rst_n
rises. The ramp couples 2.2 to 2.6 mV into vdim through the input pair's gate-to-well
capacitance, which the filter sheds with its own time constants, so the sense voltage follows
vdim within 0.20 mV after calibration (row power_up_ramp) and reaches D x 200 mV with the
filter's settling from zero. From a supply ramp at zero filter voltage the sense voltage comes
within 1 mV of D x 200 mV after 2.4 to 9.8 ms and within 0.5 mV after 3.4 to 11.5 ms (model,
doc/model_records.rst). A supply step from 1.62 to 1.98 V and back with 1 us edges in
regulation leaves the sense voltage within 0.35 mV of D x 200 mV (row supply_step).

Calibration
-----------

Calibration starts on the synchronised level of en, so a part powered up with en already high
calibrates too, and it has a fixed length, so done rises at the same clock edge whatever the
code.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - clock edge
     - step
   * - 0 to 2
     - en is synchronised and the bias is enabled
   * - 2 to 9
     - the loop regulates with code 0, so kh settles within the raw offset of vdim
   * - 9
     - hold pulls the sink gate down and cal shorts the amplifier's inputs at vdim; the output
       is opened from the gate and drives the detector alone, between two clamps that a replica
       of the detector centres on the detector's threshold
   * - 10
     - the sign of the offset is registered and sets pol
   * - 11 to 42
     - the magnitude counts up one step a cycle; the detector is registered at the edge that
       ends each step, and the first code that flips is held
   * - 43
     - the half cell is set against the held direction (with it when code 31 never flipped)
   * - 44
     - cal and hold are cleared and the loop closes
   * - 48
     - done is asserted

The clamps hold the amplifier's output within about 0.15 V of the detector's threshold on
either side, so a code that takes the offset past balance flips the detector within its 1 us
step from either direction, and the residual stays within about half a step at every code of
the trim range. With a bench offset of -13, -7, 7 and 13 mV added to the input pair
(range bench, extracted amplifier, 2 samples a corner) the residual is at most 0.225 mV at codes
from -31 to +22, and with +-20 mV, beyond the range, the search holds +-31 with the half cell in
the held direction and done rises at the same edge.

With a 1 MHz clock done rises 48.51 to 48.52 us after en at every corner and sample (cal bench,
extracted amplifier), against the specification's 80 us.

Calibration needs the reference at its product value. The DAC's unit current is the reference
(vref - vrefn) over a resistor of the bias resistor's type, so the trim step scales with the
reference: 0.51 to 0.56 mV at 200 mV, and half that at 100 mV. A code found with another
reference trims by the ratio of the two references.

At the release that ends calibration the loop restarts from a held-down gate, and the LED
current overshoots its settled value by 20.0 to 25.1 % at 20 mA (cal bench, the three corners
and 8 samples each, extracted amplifier), for about a microsecond.

Test mode
---------

While test_mode is high, atest carries the sense tap kh. With test_force high as well the DAC
takes test_code[5:0] (sign and magnitude, half cell off), and code[5:0] reads it. When either
falls, the DAC and code[5:0] return to the calibrated code, which is kept in a register of its
own. With test_force low, code[5:0] reads the calibrated code. The logic bench checks force,
read and release (doc/logic.rst).

Electrical characteristics
--------------------------

.. include:: results.rst

Amplifier noise
---------------

This is an estimate from a small-signal noise analysis, because ngspice has no periodic noise
analysis and its devices make no noise in a transient run. The input-referred noise of the
amplifier in regulation is 29 to 31 uV rms from 1 Hz to 1 MHz, 139 to 153 nV/rtHz at 1 kHz and
30 to 32 nV/rtHz at 100 kHz over the three corners (noise bench). Averaged over one 1 us
decision it is at most 23.6 uV rms, 0.047 of a 0.5 mV step. A decision can go the other way only
when the offset at the tested code lies within about three standard deviations (71 uV) of the
detector's threshold, and the residual then grows by up to about 0.07 mV. doc/noise.rst gives
the derivation.

Dimming filter
--------------

The filter's ripple and the settling of the sense voltage come from the channel's model
(doc/model.rst), whose parameters are taken from block runs at each corner, so these figures are
the model's. At 20 kHz and 50 % duty vdim ripples by 36 to 106 uV peak to peak over the corners
(the filter's resistors and capacitors are lowest at ff_hot), and by 6 to 17 uV at 50 kHz. The
sense voltage reaches 1 mV of its final value 4.8 to 9.4 ms after enable with the filter at zero,
and 5.5 to 9.3 ms after a duty step from 5 to 100 %, and 0.1 mV after 7.9 to 13.5 ms. The tables
are in doc/model_records.rst, made by ``make model-records``.

.. image:: model_ripple.png

.. image:: model_settling.png

Curves
------

Figures drawn by ``make plots`` (doc/plots.rst names the run behind each).

.. image:: sense_error.png

.. image:: residual_offset.png

.. image:: trim_transfer.png

.. image:: loop_gain.png

.. image:: calibration_waveform.png

Layout
------

warlume_ea, the amplifier with its trim DAC, is drawn in Magic (layout/warlume_ea.tcl), 197.6 x
150.9 um, with common-centroid inputs, a matched unit array and the park divider's strips in
one array. It is free of DRC errors on the
KLayout deck and on Magic's full rules, matches its schematic in LVS, and every channel bench
simulates its extraction (capacitance only). doc/warlume_ea_layout.rst describes it.

.. image:: warlume_ea_layout.png

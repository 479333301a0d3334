Datasheet figures
=================

These figures are drawn by doc/plots/generate.py (``make plots``) from the run folders that ``signoff sim`` leaves under build/plots/. Every value comes from a simulation of the netlists named with it. The worst value shown is the one farthest toward its limit.

Sense error against the dimming level
-------------------------------------

.. image:: sense_error.png

The dim bench's sense error (kh against D times the reference, averaged over the last PWM period) at five dimming levels and the three corners, without mismatch.

Run: ``signoff sim signoff/warlume.toml dim --corner tt,ss_cold,ff_hot --at vdim_mv=10,50,100,150,200 --samples 0 --out build/plots/dim -j 6``

Netlists: warlume_ea extracted from layout and warlume_d2v, warlume_bias, warlume_sink, warlume_rsense from schematics.

Worst value shown: largest sense error -0.233 mV at ss_cold, vdim 100 mV (limit 1 mV).

Residual offset after calibration
---------------------------------

.. image:: residual_offset.png

The cal bench's residual offset (kh − vdim averaged from 52 to 57 us) for each of the 8 mismatch seeds at each corner.

Run: ``signoff sim signoff/warlume.toml cal --corner tt,ss_cold,ff_hot --samples 8 --out build/plots/cal -j 6``

Netlists: warlume_ea extracted from layout and warlume_d2v, warlume_bias, warlume_sink, warlume_rsense from schematics.

Worst value shown: largest residual -0.382 mV at ss_cold, sample 6 of 8 (limit 0.75 mV).

Trim DAC transfer
-----------------

.. image:: trim_transfer.png

The trim bench's residual (kh − vdim) at every code from −31 to 31 at vdim 100 mV, and the half cell of both signs at code 0, for each of the 8 mismatch seeds at tt.

Run: ``signoff sim signoff/warlume.toml trim --corner tt --samples 8 --out build/plots/trim -j 6``

Netlists: warlume_ea extracted from layout and warlume_bias, warlume_sink, warlume_rsense from schematics.

Worst value shown: DAC step 0.518 to 0.551 mV, half cells 0.453 to 0.504 LSB, over 8 samples at tt.

Regulation loop gain and phase
------------------------------

.. image:: loop_gain.png

The loop bench's loop gain, broken between amplifier and sink gate by Tian's two injections, at 1 and 20 mA at tt and ff_hot, trim code 0. The phase margin is the phase's distance above −180 degrees where the gain crosses 0 dB.

Run: ``signoff sim signoff/warlume.toml loop --corner tt,ff_hot --at iled_ma=1,20 --out build/plots/loop -j 6``

Netlists: warlume_ea extracted from layout and warlume_bias, warlume_sink, warlume_rsense from schematics.

Worst value shown: smallest phase margin 79.3 deg at ff_hot, 20 mA (limit 50 deg).

Calibration waveform
--------------------

.. image:: calibration_waveform.png

The cal bench at tt for the sample whose search counts furthest: kh and vdim, the LED current, the code at the pins, hold and done. Code 0 is forced from 58 us.

Run: ``signoff sim signoff/warlume.toml cal --corner tt,ss_cold,ff_hot --samples 8 --out build/plots/cal -j 6``

Netlists: warlume_ea extracted from layout and warlume_d2v, warlume_bias, warlume_sink, warlume_rsense from schematics.

Worst value shown: sample 1 of 8 at tt: code -8, residual +0.009 mV, done after 48.51 us.

Filter ripple from the model
----------------------------

.. image:: model_ripple.png

Peak-to-peak ripple of vdim in the periodic state against duty at 20, 50 and 100 kHz, at the three corners, from the channel's model.

Run: ``make model-records``

Netlists: the channel's real-number model, with its parameters from the model bench's block runs (warlume_ea extracted from layout, the other blocks from schematics).

Worst value shown: largest ripple 106.0 uV p-p at ff_hot, 20 kHz, duty 50 %.

Settling of the sense voltage from the model
--------------------------------------------

.. image:: model_settling.png

The sense voltage from enable with the filter at zero (50 and 100 % duty), and after a duty step from 5 to 100 %, at the three corners, from the channel's model.

Run: ``make model-records``

Netlists: the channel's real-number model, with its parameters from the model bench's block runs (warlume_ea extracted from layout, the other blocks from schematics).

Worst value shown: slowest to within 1 mV: 9.4 ms at ss_cold, power-up, 100 % (sampled every 10 us).

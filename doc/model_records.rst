Model records
=============

These tables are written by ``make model-records``. The model takes its parameters from the model bench's
block runs (warlume_ea extracted from its layout, the other blocks as schematics) at each corner and
mismatch sample, and every figure below comes from the model.

Residual offset over the trim range
-----------------------------------

The raw offset is swept over 1601 points across the whole trim range of each run, and each point
is calibrated by the sequencer's RTL against the model. The worst residual is 0.580 mV
(ss_cold_sample_1), against the specification's 0.75 mV.

================ =================== ================== ================
run              worst residual (mV) at raw offset (mV) range swept (mV)
================ =================== ================== ================
ff_hot           0.437               -7.65              -16.13 to 16.27
ff_hot_sample_1  0.473               -6.89              -16.88 to 16.69
ff_hot_sample_2  0.438               -11.48             -15.69 to 15.95
ff_hot_sample_3  0.480               -7.61              -16.08 to 16.04
ff_hot_sample_4  0.403               -2.83              -15.40 to 16.01
ss_cold          0.387               15.05              -16.56 to 16.78
ss_cold_sample_1 0.580               4.73               -17.73 to 17.33
ss_cold_sample_2 0.421               3.55               -16.09 to 16.35
ss_cold_sample_3 0.423               -7.91              -16.55 to 16.53
ss_cold_sample_4 0.397               12.54              -15.41 to 16.35
tt               0.410               -7.78              -16.34 to 16.52
tt_sample_1      0.483               -0.38              -17.24 to 16.99
tt_sample_2      0.449               3.48               -15.88 to 16.16
tt_sample_3      0.472               -7.72              -16.29 to 16.27
tt_sample_4      0.366               -4.89              -15.44 to 16.17
================ =================== ================== ================

Filter ripple
-------------

Peak-to-peak ripple of vdim in the periodic state after calibration, and the error of its mean
against D x 200 mV (leakage), with the 200 mV reference. The parameters are those of each
corner's run without mismatch. Every duty and frequency run is in ripple.csv beside the run's
data.

======= ========= ==== =============== ===============
corner  pwm (kHz) duty ripple (uV p-p) mean error (uV)
======= ========= ==== =============== ===============
tt      20        0.1  21.6            0.45
tt      20        0.5  60.0            0.13
tt      20        0.9  21.6            0.00
tt      50        0.1  3.5             0.48
tt      50        0.5  9.6             0.22
tt      50        0.9  3.5             0.03
tt      100       0.1  0.9             0.49
tt      100       0.5  2.4             0.25
tt      100       0.9  0.9             0.04
ss_cold 20        0.1  12.9            2.61
ss_cold 20        0.5  36.1            0.79
ss_cold 20        0.9  13.0            0.03
ss_cold 50        0.1  2.1             2.79
ss_cold 50        0.5  5.8             1.28
ss_cold 50        0.9  2.1             0.21
ss_cold 100       0.1  0.5             2.84
ss_cold 100       0.5  1.4             1.44
ss_cold 100       0.9  0.5             0.26
ff_hot  20        0.1  38.2            0.02
ff_hot  20        0.5  106.2           -0.00
ff_hot  20        0.9  38.2            -0.01
ff_hot  50        0.1  6.1             0.02
ff_hot  50        0.5  17.0            0.00
ff_hot  50        0.9  6.1             -0.01
ff_hot  100       0.1  1.5             0.02
ff_hot  100       0.5  4.3             0.01
ff_hot  100       0.9  1.5             -0.01
======= ========= ==== =============== ===============

Settling of the sense voltage
-----------------------------

Time until the sense voltage stays within 1 mV and within 0.1 mV of its final value, from enable
with the filter at zero (power-up), and after a duty step from 5 to 100 % (10 to 200 mV) with the
filter settled, with the parameters of each corner's run without mismatch.

======= =============== ========== ============ ==============
corner  start           final vdim to 1 mV (ms) to 0.1 mV (ms)
======= =============== ========== ============ ==============
tt      from power-up   100 mV     6.37         9.86
tt      from power-up   200 mV     7.28         10.35
tt      duty 5 to 100 % 200 mV     7.23         10.30
ss_cold from power-up   100 mV     8.22         12.46
ss_cold from power-up   200 mV     9.39         13.36
ss_cold duty 5 to 100 % 200 mV     9.32         13.29
ff_hot  from power-up   100 mV     4.81         7.81
ff_hot  from power-up   200 mV     5.47         7.78
ff_hot  duty 5 to 100 % 200 mV     5.44         7.75
======= =============== ========== ============ ==============

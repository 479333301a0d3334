Model records
=============

These tables are written by ``make model-records``. The model takes its parameters from the model bench's
block runs (warlume_ea extracted from its layout, the other blocks as schematics) at each corner and
mismatch sample, and every figure below comes from the model.

Residual offset over the trim range
-----------------------------------

The raw offset is swept over 1601 points across the whole trim range of each run, and each point
is calibrated by the sequencer's RTL against the model. The worst residual is 0.581 mV
(ss_cold_sample_1), against the specification's 0.75 mV.

================ =================== ================== ================
run              worst residual (mV) at raw offset (mV) range swept (mV)
================ =================== ================== ================
ff_hot           0.396               -1.43              -16.22 to 16.28
ff_hot_sample_1  0.480               -15.67             -16.95 to 16.72
ff_hot_sample_2  0.398               3.48               -15.75 to 15.98
ff_hot_sample_3  0.456               -7.64              -16.18 to 16.02
ff_hot_sample_4  0.377               0.95               -15.46 to 16.02
ss_cold          0.474               0.35               -16.68 to 16.83
ss_cold_sample_1 0.581               4.74               -17.81 to 17.45
ss_cold_sample_2 0.484               3.49               -16.15 to 16.45
ss_cold_sample_3 0.484               7.82               -16.72 to 16.55
ss_cold_sample_4 0.461               0.36               -15.50 to 16.42
tt               0.419               3.06               -16.44 to 16.53
tt_sample_1      0.486               0.36               -17.31 to 17.04
tt_sample_2      0.443               3.49               -15.94 to 16.21
tt_sample_3      0.444               7.72               -16.41 to 16.26
tt_sample_4      0.405               0.40               -15.51 to 16.20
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
tt      20        0.1  21.6            -3.62
tt      20        0.5  59.9            -3.93
tt      20        0.9  21.6            -4.07
tt      50        0.1  3.5             -3.59
tt      50        0.5  9.6             -3.85
tt      50        0.9  3.5             -4.03
tt      100       0.1  0.9             -3.58
tt      100       0.5  2.4             -3.82
tt      100       0.9  0.9             -4.02
ss_cold 20        0.1  12.9            -2.02
ss_cold 20        0.5  36.0            -3.86
ss_cold 20        0.9  13.0            -4.62
ss_cold 50        0.1  2.1             -1.84
ss_cold 50        0.5  5.8             -3.36
ss_cold 50        0.9  2.1             -4.45
ss_cold 100       0.1  0.5             -1.79
ss_cold 100       0.5  1.4             -3.20
ss_cold 100       0.9  0.5             -4.39
ff_hot  20        0.1  38.1            -8.24
ff_hot  20        0.5  106.0           -8.26
ff_hot  20        0.9  38.1            -8.27
ff_hot  50        0.1  6.1             -8.24
ff_hot  50        0.5  17.0            -8.26
ff_hot  50        0.9  6.1             -8.27
ff_hot  100       0.1  1.5             -8.24
ff_hot  100       0.5  4.2             -8.25
ff_hot  100       0.9  1.5             -8.27
======= ========= ==== =============== ===============

Settling of the sense voltage
-----------------------------

Time until the sense voltage stays within 1 mV and within 0.1 mV of its final value, from enable
with the filter at zero (power-up), and after a duty step from 5 to 100 % (10 to 200 mV) with the
filter settled, with the parameters of each corner's run without mismatch.

======= =============== ========== ============ ==============
corner  start           final vdim to 1 mV (ms) to 0.1 mV (ms)
======= =============== ========== ============ ==============
tt      from power-up   100 mV     6.37         9.96
tt      from power-up   200 mV     7.30         10.42
tt      duty 5 to 100 % 200 mV     7.25         10.38
ss_cold from power-up   100 mV     8.22         12.61
ss_cold from power-up   200 mV     9.41         13.46
ss_cold duty 5 to 100 % 200 mV     9.34         13.39
ff_hot  from power-up   100 mV     4.82         8.01
ff_hot  from power-up   200 mV     5.49         7.88
ff_hot  duty 5 to 100 % 200 mV     5.46         7.85
======= =============== ========== ============ ==============

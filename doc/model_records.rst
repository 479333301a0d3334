Model records
=============

These tables are written by ``make model-records``. The model takes its parameters from the model bench's
block runs (warlume_ea extracted from its layout, the other blocks as schematics) at each corner and
mismatch sample, and every figure below comes from the model, except the table of the supply's
coupling, which comes from transistor runs.

Residual offset over the trim range
-----------------------------------

The raw offset is swept over 1601 points across the whole trim range of each run, and each point
is calibrated by the sequencer's RTL against the model. The worst residual is 0.393 mV
(ss_cold_sample_4), against the specification's 0.75 mV.

================ =================== ================== ================
run              worst residual (mV) at raw offset (mV) range swept (mV)
================ =================== ================== ================
ff_hot           0.314               2.06               -16.22 to 16.28
ff_hot_sample_1  0.353               -14.45             -16.68 to 16.36
ff_hot_sample_2  0.340               3.51               -15.84 to 15.79
ff_hot_sample_3  0.345               2.54               -15.86 to 16.11
ff_hot_sample_4  0.337               2.49               -15.71 to 15.81
ss_cold          0.371               0.45               -16.68 to 16.83
ss_cold_sample_1 0.376               -14.92             -17.24 to 16.74
ss_cold_sample_2 0.388               3.56               -16.22 to 16.21
ss_cold_sample_3 0.388               0.43               -16.14 to 16.59
ss_cold_sample_4 0.393               0.41               -15.99 to 16.17
tt               0.322               2.09               -16.44 to 16.53
tt_sample_1      0.354               -14.68             -16.94 to 16.56
tt_sample_2      0.356               3.54               -16.02 to 15.99
tt_sample_3      0.355               1.52               -16.00 to 16.33
tt_sample_4      0.343               2.51               -15.85 to 15.97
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
tt      20        0.1  21.6            -4.02
tt      20        0.5  59.9            -3.93
tt      20        0.9  21.6            -4.02
tt      50        0.1  3.5             -4.05
tt      50        0.5  9.6             -4.02
tt      50        0.9  3.5             -4.05
tt      100       0.1  0.9             -4.06
tt      100       0.5  2.4             -4.04
tt      100       0.9  0.9             -4.06
ss_cold 20        0.1  13.0            -4.37
ss_cold 20        0.5  36.0            -3.86
ss_cold 20        0.9  13.0            -4.37
ss_cold 50        0.1  2.1             -4.54
ss_cold 50        0.5  5.8             -4.34
ss_cold 50        0.9  2.1             -4.54
ss_cold 100       0.1  0.5             -4.60
ss_cold 100       0.5  1.4             -4.50
ss_cold 100       0.9  0.5             -4.60
ff_hot  20        0.1  38.1            -8.27
ff_hot  20        0.5  106.0           -8.26
ff_hot  20        0.9  38.1            -8.27
ff_hot  50        0.1  6.1             -8.27
ff_hot  50        0.5  17.0            -8.27
ff_hot  50        0.9  6.1             -8.27
ff_hot  100       0.1  1.5             -8.27
ff_hot  100       0.5  4.2             -8.27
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
tt      from power-up   200 mV     7.30         10.43
tt      duty 5 to 100 % 200 mV     7.23         10.36
ss_cold from power-up   100 mV     8.22         12.61
ss_cold from power-up   200 mV     9.42         13.46
ss_cold duty 5 to 100 % 200 mV     9.33         13.37
ff_hot  from power-up   100 mV     4.82         8.01
ff_hot  from power-up   200 mV     5.49         7.88
ff_hot  duty 5 to 100 % 200 mV     5.44         7.83
======= =============== ========== ============ ==============

Power-up from a supply ramp
---------------------------

The input pair's n-well sits on vdd, so a supply ramp couples charge into vdim through the pair's
gate-to-well capacitance. A supply step dV moves vdim by k_supply x dV, with k_supply =
C_coupling / (C_coupling + C_filter), and the filter then sheds the charge with its own time
constants. k_supply comes from a transistor run at each corner on the netlists of that corner's
run without mismatch (benches/model_supply.inc, warlume_ea extracted, the other blocks as
schematics), whose deck and log are kept in supply_CORNER/ beside the records' data. The
regulation loop has vdim on the filter's vdim-side capacitance (filter_c2_f), and vdd is ramped
from zero in 20 us with the amplifier off and its bias enabled at the end of the ramp. k_supply is
the rise of vdim over the ramp divided by that of the supply. The step that the enable adds
afterwards is listed for comparison and is not part of the model.

======= ======= ================= =================== ===================
corner  vdd (V) k_supply (x 1e-3) vdim over ramp (mV) step at enable (mV)
======= ======= ================= =================== ===================
tt      1.80    1.796             3.216               -0.031
ss_cold 1.62    1.760             2.837               -0.060
ff_hot  1.98    1.920             3.783               -0.085
======= ======= ================= =================== ===================

In the model the supply ramps from zero to the corner's supply in 20 us, in 200 steps that each
move vdim by k_supply x dV, with the filter at zero and pwm at 20 kHz from the start of
the ramp. The channel is enabled at the end of the ramp and calibrates. The sense voltage (kh - kl)
is averaged over each pwm period, and the settling time, counted from the start of the ramp, is
the end of the last period whose mean lies outside the band about D x 200 mV. The last column is
the mean's error in the last period, which is the calibration's residual offset and the filter's
leakage.

======= ========== ==================== ============ ============== ================
corner  D x 200 mV vdim after ramp (mV) to 1 mV (ms) to 0.5 mV (ms) final error (uV)
======= ========== ==================== ============ ============== ================
tt      10 mV      3.205                3.25         4.60           -205
tt      100 mV     3.318                6.65         7.95           -205
tt      200 mV     3.318                7.60         8.90           -205
ss_cold 10 mV      2.830                4.25         5.95           -201
ss_cold 100 mV     2.899                8.55         10.25          -201
ss_cold 200 mV     2.899                9.80         11.45          -201
ff_hot  10 mV      3.766                2.40         3.40           -212
ff_hot  100 mV     3.965                5.00         6.00           -212
ff_hot  200 mV     3.965                5.70         6.70           -212
======= ========== ==================== ============ ============== ================

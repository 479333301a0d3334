Model records
=============

These tables are written by ``make model-records``. The model takes its parameters from the model bench's
block runs (warlume_ea extracted from its layout, the other blocks as schematics) at each corner and
mismatch sample, and every figure below comes from the model, except the table of the supply's
coupling, which comes from transistor runs.

Residual offset over the trim range
-----------------------------------

The raw offset is swept over 1601 points across the whole trim range of each run, and each point
is calibrated by the sequencer's RTL against the model. The worst residual is 0.422 mV
(ss_cold_sample_1), against the specification's 0.75 mV.

================ =================== ================== ================
run              worst residual (mV) at raw offset (mV) range swept (mV)
================ =================== ================== ================
ff_hot           0.315               2.06               -16.22 to 16.28
ff_hot_sample_1  0.352               -15.58             -16.74 to 16.95
ff_hot_sample_2  0.303               -7.59              -15.81 to 15.97
ff_hot_sample_3  0.306               0.48               -15.98 to 15.83
ff_hot_sample_4  0.323               0.98               -15.73 to 15.83
ss_cold          0.368               0.46               -16.68 to 16.84
ss_cold_sample_1 0.422               14.25              -17.34 to 17.83
ss_cold_sample_2 0.361               0.99               -16.22 to 16.51
ss_cold_sample_3 0.376               0.44               -16.35 to 16.28
ss_cold_sample_4 0.370               0.95               -15.95 to 16.12
tt               0.325               1.55               -16.44 to 16.53
tt_sample_1      0.352               4.97               -17.02 to 17.34
tt_sample_2      0.295               1.03               -15.99 to 16.20
tt_sample_3      0.313               0.48               -16.16 to 16.04
tt_sample_4      0.344               1.99               -15.84 to 15.97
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
tt      1.80    1.736             3.108               0.076
ss_cold 1.62    1.705             2.748               0.029
ff_hot  1.98    1.785             3.517               0.185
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
tt      10 mV      3.099                3.30         4.60           -205
tt      100 mV     3.212                6.65         7.95           -205
tt      200 mV     3.212                7.60         8.90           -205
ss_cold 10 mV      2.742                4.25         5.95           -201
ss_cold 100 mV     2.811                8.55         10.25          -201
ss_cold 200 mV     2.811                9.80         11.45          -201
ff_hot  10 mV      3.505                2.45         3.45           -212
ff_hot  100 mV     3.703                5.00         6.00           -212
ff_hot  200 mV     3.703                5.70         6.70           -212
======= ========== ==================== ============ ============== ================

warlume_seq co-simulation check, offset +8.4 LSB, force and release after done
* Run from the project root, after the rtl target, because Icarus opens the
* compiled sequencer by a path relative to the working directory.

.param vdd=1.8
.param offset_lsb=8.4
.include ../../benches/cosim/sequencer.spice
.model warlume_cal_model d_cosim simulation="ivlng"
+ sim_args=["build/rtl/warlume_cal_cosim.vvp"] delay=500p

vvdd vdd 0 {vdd}
vvss vss 0 0

* pins through 50 ohm with 5 ns edges
vclk clk_source 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk clk_source clk 50
cclk clk 0 20f
ven en_source 0 pwl(0 0 3.3u 0 3.305u {vdd})
ren en_source en 50
cen en 0 20f
vrst rst_source 0 pwl(0 0 1u 0 1.005u {vdd})
rrst rst_source rst_n 50
crst rst_n 0 20f
vmode mode_source 0 pwl(0 0 60u 0 60.005u {vdd})
rmode mode_source test_mode 50
cmode test_mode 0 20f
vforce force_source 0 pwl(0 0 60u 0 60.005u {vdd} 70u {vdd} 70.005u 0)
rforce force_source test_force 50
cforce test_force 0 20f
vhigh high_source 0 {vdd}
vlow low_source 0 0
rt5 low_source tc5 50
rt4 high_source tc4 50
rt3 high_source tc3 50
rt2 low_source tc2 50
rt1 high_source tc1 50
rt0 low_source tc0 50

xseq clk en rst_n det test_mode test_force tc5 tc4 tc3 tc2 tc1 tc0
+ bias_en cal hold pol mag4 mag3 mag2 mag1 mag0 half hpol done
+ code5 code4 code3 code2 code1 code0 vdd vss warlume_seq

* behavioural amplifier and detector, trim in LSB, 100 ns settling
btrim trim 0 v={(v(pol) > vdd/2 ? -1 : 1) * (16*(v(mag4) > vdd/2) + 8*(v(mag3) > vdd/2)
+ + 4*(v(mag2) > vdd/2) + 2*(v(mag1) > vdd/2) + (v(mag0) > vdd/2))
+ + (v(half) > vdd/2) * (v(hpol) > vdd/2 ? -0.5 : 0.5)}
bcmp cmp_raw 0 v={vdd/2 * (1 + tanh((offset_lsb + v(trim)) / 0.02))}
rcmp cmp_raw cmp 100k
ccmp cmp 0 1p
bdet det_raw 0 v={vdd * (1 - 0.25 * (1 + tanh((v(cmp) - vdd/2) / 0.05))
+ * (1 + tanh((v(cal) - vdd/2) / 0.05)))}
rdet det_raw det 1k
cdet det 0 20f

.control
set num_threads=1
save clk done bias_en cal hold half hpol code5 code4 code3 code2 code1 code0
tran 10n 80u

* every measure starts from an impossible value, so a failed one cannot pass
let failures = 0
let t_edge0 = -1
let t_bias = -1
let t_cal = -1
let t_half = -1
let t_cal_off = -1
let t_done = -1
let hold_op = -1
meas tran t_edge0 when v(clk)=0.9 rise=4
meas tran t_bias when v(bias_en)=0.9 rise=1
meas tran t_cal when v(cal)=0.9 rise=1
meas tran t_half when v(half)=0.9 rise=1
meas tran t_cal_off when v(cal)=0.9 fall=1
meas tran t_done when v(done)=0.9 rise=1
meas tran hold_op find v(hold) at=0

if abs(t_edge0 - 3.5025u) > 1n
  let failures = failures + 1
  echo FAIL first edge with en high at $&t_edge0
end
if abs(t_bias - t_edge0 - 2u) > 5n
  let failures = failures + 1
  echo FAIL bias_en at $&t_bias
end
if abs(t_cal - t_edge0 - 9u) > 5n
  let failures = failures + 1
  echo FAIL cal at $&t_cal
end
if abs(t_half - t_edge0 - 43u) > 5n
  let failures = failures + 1
  echo FAIL half at $&t_half
end
if abs(t_cal_off - t_edge0 - 44u) > 5n
  let failures = failures + 1
  echo FAIL cal cleared at $&t_cal_off
end
if abs(t_done - t_edge0 - 48u) > 5n
  let failures = failures + 1
  echo FAIL done at $&t_done
end
if hold_op < 1.7
  let failures = failures + 1
  echo FAIL hold at the operating point $&hold_op
end

* hold released while the loop settles, set during cal, released after
let hold_settling = -1
let hold_cal = -1
let hold_closed = -1
meas tran hold_settling find v(hold) at=9u
meas tran hold_cal find v(hold) at=30u
meas tran hold_closed find v(hold) at=56u
if hold_settling > 0.1
  let failures = failures + 1
  echo FAIL hold while settling $&hold_settling
end
if hold_cal < 1.7
  let failures = failures + 1
  echo FAIL hold during cal $&hold_cal
end
if hold_closed > 0.1
  let failures = failures + 1
  echo FAIL hold after done $&hold_closed
end

* code read as an integer, sign first
let calibrated = -1
let forced = -1
let released = -1
let half_calibrated = -1
let half_forced = -1
let hpol_calibrated = -1
let b5 = -1
let b4 = -1
let b3 = -1
let b2 = -1
let b1 = -1
let b0 = -1
meas tran b5 find v(code5) at=56u
meas tran b4 find v(code4) at=56u
meas tran b3 find v(code3) at=56u
meas tran b2 find v(code2) at=56u
meas tran b1 find v(code1) at=56u
meas tran b0 find v(code0) at=56u
let calibrated = 32*(b5 gt 0.9) + 16*(b4 gt 0.9) + 8*(b3 gt 0.9) + 4*(b2 gt 0.9) + 2*(b1 gt 0.9) + (b0 gt 0.9)
meas tran b5 find v(code5) at=66u
meas tran b4 find v(code4) at=66u
meas tran b3 find v(code3) at=66u
meas tran b2 find v(code2) at=66u
meas tran b1 find v(code1) at=66u
meas tran b0 find v(code0) at=66u
let forced = 32*(b5 gt 0.9) + 16*(b4 gt 0.9) + 8*(b3 gt 0.9) + 4*(b2 gt 0.9) + 2*(b1 gt 0.9) + (b0 gt 0.9)
meas tran b5 find v(code5) at=78u
meas tran b4 find v(code4) at=78u
meas tran b3 find v(code3) at=78u
meas tran b2 find v(code2) at=78u
meas tran b1 find v(code1) at=78u
meas tran b0 find v(code0) at=78u
let released = 32*(b5 gt 0.9) + 16*(b4 gt 0.9) + 8*(b3 gt 0.9) + 4*(b2 gt 0.9) + 2*(b1 gt 0.9) + (b0 gt 0.9)
meas tran half_calibrated find v(half) at=56u
meas tran half_forced find v(half) at=66u
meas tran hpol_calibrated find v(hpol) at=56u

* +8.4 LSB first flips at code 9, so the code is 41 (pol high, mag 9)
if calibrated ne 41
  let failures = failures + 1
  echo FAIL calibrated code $&calibrated
end
if forced ne 26
  let failures = failures + 1
  echo FAIL forced code $&forced
end
if released ne 41
  let failures = failures + 1
  echo FAIL released code $&released
end
if half_calibrated < 1.7
  let failures = failures + 1
  echo FAIL half after calibration $&half_calibrated
end
if half_forced > 0.1
  let failures = failures + 1
  echo FAIL half while forced $&half_forced
end
if hpol_calibrated > 0.1
  let failures = failures + 1
  echo FAIL hpol after calibration $&hpol_calibrated
end

echo calibrated code $&calibrated forced $&forced released $&released
echo done $&t_done s first edge $&t_edge0 s
echo failures = $&failures
.endc
.end

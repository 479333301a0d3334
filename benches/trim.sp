warlume_ea trim: dac steps, raw offset and the held code across vdim and temperature
.param vdim_volts = 0.1

vsupply vdd 0 {vdd}
vcathode cath 0 {vcath}
vdimsrc vdim 0 {vdim_volts}
vrefsrc vref kl 0.2

* logic levels through 50 ohm
vhigh logic_high 0 {vdd}
ren logic_high en 50
vcal cal_s 0 0
rcal cal_s cal 50
vhold hold_s 0 0
rhold hold_s hold 50
vtst tst_s 0 0
rtst tst_s tst 50
vpol pol_s 0 0
rpol pol_s pol 50
vmag4 mag4_s 0 0
rmag4 mag4_s mag4 50
vmag3 mag3_s 0 0
rmag3 mag3_s mag3 50
vmag2 mag2_s 0 0
rmag2 mag2_s mag2 50
vmag1 mag1_s 0 0
rmag1 mag1_s mag1 50
vmag0 mag0_s 0 0
rmag0 mag0_s mag0 50
vhalf half_s 0 0
rhalf half_s half 50
vhpol hpol_s 0 0
rhpol hpol_s hpol 50

xbias en ib1 ib2 vdd 0 warlume_bias
xea vdim kh out cmp vth cal pol mag4 mag3 mag2 mag1 mag0 half hpol tst atest vref kl
+ ib1 ib2 en vdd 0 warlume_ea
xsink out cath src hold vdd 0 warlume_sink
xrsense src kh kl 0 warlume_rsense
xrep vth cal 0 0 vdd vdd vth sky130_fd_sc_hd__nand2_1
catest atest 0 2p
btemp temp_probe 0 v=temper

.control
set num_threads=1
set curplot = new
set scratch = $curplot
let residual = vector(63)
op
set vhigh_value = "$&v(logic_high)"
set temp_value = "$&v(temp_probe)"
setplot $scratch
let level = $vhigh_value

* sweep codes -31 to 31 at vdim 100 mV
let k = 0
while k < 63
  let code = k - 31
  let mag = abs(code)
  let polv = level * (code lt 0)
  let b4 = floor(mag / 16)
  let b3 = floor(mag / 8) - 2 * floor(mag / 16)
  let b2 = floor(mag / 4) - 2 * floor(mag / 8)
  let b1 = floor(mag / 2) - 2 * floor(mag / 4)
  let b0 = mag - 2 * floor(mag / 2)
  alter vpol dc = $&polv
  alter vmag4 dc = $&b4 * $&level
  alter vmag3 dc = $&b3 * $&level
  alter vmag2 dc = $&b2 * $&level
  alter vmag1 dc = $&b1 * $&level
  alter vmag0 dc = $&b0 * $&level
  op
  let error_mv = (v(kh) - v(vdim)) * 1000
  set value = "$&error_mv"
  setplot $scratch
  let residual[k] = $value
  let k = k + 1
end

* half cell at code 0, both polarities
alter vpol dc = 0
alter vmag4 dc = 0
alter vmag3 dc = 0
alter vmag2 dc = 0
alter vmag1 dc = 0
alter vmag0 dc = 0
alter vhalf dc = $&level
alter vhpol dc = 0
op
let error_mv = (v(kh) - v(vdim)) * 1000
set half_up = "$&error_mv"
setplot $scratch
alter vhpol dc = $&level
op
let error_mv = (v(kh) - v(vdim)) * 1000
set half_down = "$&error_mv"
setplot $scratch
alter vhalf dc = 0
alter vhpol dc = 0

let lsb_mv = (residual[62] - residual[0]) / 62
let range_pos_mv = residual[62] - residual[31]
let range_neg_mv = residual[31] - residual[0]
let range_mv = range_pos_mv
if range_neg_mv lt range_pos_mv
  let range_mv = range_neg_mv
end
let raw_offset_mv = residual[31]
let steps = residual[1,62] - residual[0,61]
let dnl_lsb = vecmax(abs(steps - lsb_mv)) / lsb_mv
let half_up_lsb = ($half_up - raw_offset_mv) / lsb_mv
let half_down_lsb = (raw_offset_mv - $half_down) / lsb_mv

* calibration search at vdim 10 mV, counting up to the first flip, then the half cell against it
alter vdimsrc dc = 0.01
op
let error_mv = (v(kh) - v(vdim)) * 1000
set start_error = "$&error_mv"
setplot $scratch
let start_error = $start_error
let polarity = (start_error gt 0)
let held = 31
let flipped = 0
let mag = 1
alter vpol dc = $&polarity * $&level
while mag le 31
  let b4 = floor(mag / 16)
  let b3 = floor(mag / 8) - 2 * floor(mag / 16)
  let b2 = floor(mag / 4) - 2 * floor(mag / 8)
  let b1 = floor(mag / 2) - 2 * floor(mag / 4)
  let b0 = mag - 2 * floor(mag / 2)
  alter vmag4 dc = $&b4 * $&level
  alter vmag3 dc = $&b3 * $&level
  alter vmag2 dc = $&b2 * $&level
  alter vmag1 dc = $&b1 * $&level
  alter vmag0 dc = $&b0 * $&level
  op
  let error_mv = (v(kh) - v(vdim)) * 1000
  set value = "$&error_mv"
  setplot $scratch
  let now = $value
  if (now * start_error) le 0
    let held = mag
    let flipped = 1
    break
  end
  let mag = mag + 1
end
let half_polarity = 1 - polarity
if flipped eq 0
  let half_polarity = polarity
end
alter vhalf dc = $&level
alter vhpol dc = $&half_polarity * $&level
op
let error_mv = (v(kh) - v(vdim)) * 1000
set value = "$&error_mv"
setplot $scratch
let cal_residual_mv = $value
let held_code = held * (1 - 2 * polarity)

* held code at vdim 200 mV
alter vdimsrc dc = 0.2
op
let error_mv = (v(kh) - v(vdim)) * 1000
set value = "$&error_mv"
setplot $scratch
let cm_shift_mv = abs($value)
let cm_change_mv = abs($value - cal_residual_mv)

* held code at the other end of the temperature range, vdim 10 mV
let temp_now = $temp_value
let temp_other = 85
if temp_now gt 28
  let temp_other = -40
end
alter vdimsrc dc = 0.01
option temp = $&temp_other
op
let error_mv = (v(kh) - v(vdim)) * 1000
set value = "$&error_mv"
setplot $scratch
let temp_drift_mv = abs($value)
let temp_change_mv = abs($value - cal_residual_mv)

echo "lsb_mv = $&lsb_mv"
echo "range_neg_mv = $&range_neg_mv"
echo "range_pos_mv = $&range_pos_mv"
echo "range_mv = $&range_mv"
echo "raw_offset_mv = $&raw_offset_mv"
echo "dnl_lsb = $&dnl_lsb"
echo "half_up_lsb = $&half_up_lsb"
echo "half_down_lsb = $&half_down_lsb"
echo "held_code = $&held_code"
echo "cal_residual_mv = $&cal_residual_mv"
echo "cm_shift_mv = $&cm_shift_mv"
echo "cm_change_mv = $&cm_change_mv"
echo "temp_drift_mv = $&temp_drift_mv"
echo "temp_change_mv = $&temp_change_mv"
echo "temp_other_c = $&temp_other"

* data files for the documents: residual in mV against code, and the half cell at code 0
let trim_code = vector(63) - 31
setscale trim_code
set wr_vecnames
set wr_singlescale
wrdata trim_residual.txt residual
echo "half_up_mv half_down_mv raw_offset_mv" > trim_half.txt
echo "$half_up $half_down $&raw_offset_mv" >> trim_half.txt
.endc
.end

warlume_ea noise: input-referred noise of the closed loop at vdim 200 mV, code 0
.param vdim_volts = 0.2
.param decision_time = 1u
.csparam decision_time = {decision_time}

* sparse solver, because KLU gives wrong .noise results
.option sparse

vsupply vdd 0 {vdd}
vcathode cath 0 {vcath}
vdimsrc vdim 0 dc {vdim_volts} ac 1
vrefsrc vref kl 0.2

* logic levels through 50 ohm: enabled, loop closed, code 0
vhigh logic_high 0 {vdd}
ren logic_high en 50
vlow logic_low 0 0
rcal logic_low cal 50
rhold logic_low hold 50
rtst logic_low tst 50
rpol logic_low pol 50
rmag4 logic_low mag4 50
rmag3 logic_low mag3 50
rmag2 logic_low mag2 50
rmag1 logic_low mag1 50
rmag0 logic_low mag0 50
rhalf logic_low half 50
rhpol logic_low hpol 50

xbias en ib1 ib2 vdd 0 warlume_bias
xea vdim kh out cmp vth cal pol mag4 mag3 mag2 mag1 mag0 half hpol tst atest vref kl
+ ib1 ib2 en vdd 0 warlume_ea
xsink out cath src hold vdd 0 warlume_sink
xrsense src kh kl 0 warlume_rsense
xrep vth cal 0 0 vdd vdd vth sky130_fd_sc_hd__nand2_1
catest atest 0 2p

.control
set num_threads=1
op
let led_ma = -i(vcathode) * 1000
let error_mv = (v(kh) - v(vdim)) * 1000
echo "led_ma = $&led_ma"
echo "loop_error_mv = $&error_mv"

* a loop that does not hold kh on vdim voids the run; the current itself follows the corner's sense resistance
if abs(error_mv) gt 5
  echo "Error: the loop does not regulate"
end

* output noise at the sink gate, referred to the dimming input
noise v(out) vdimsrc dec 20 1 1meg
.endc
.include $ROOT/benches/noise.ctl
.end

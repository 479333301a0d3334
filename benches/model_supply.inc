* supply coupling into vdim: the regulation loop with vdim on the filter's vdim-side capacitance,
* vdd ramped from zero with the amplifier off, then enabled at the end of the ramp
.param t_ramp = 20u

.include $ROOT/spice/warlume.spice

* supply and board
vsupply vdd_s 0 pwl(0 0 {t_ramp} {vdd})
rsupply vdd_s vdd 0.1
vled cath_s 0 {vcath}
rled cath_s cath 5
rpgnd pgnd 0 0.05
vrefsrc vref_s vrefn 0.2
rrefsrc vref_s vref 100

* the filter's capacitance at vdim. The keeper only gives the operating point a path, and sheds
* 1e-6 of the charge over the run.
cfilter vdim vrefn {c_filter}
rkeep vdim vrefn 1e12

* sequencer's outputs: bias on at the end of the ramp, the rest low
ven_u en_u 0 pulse(0 1 {t_ramp} 5n 5n 1 2)
ben en_d 0 v = v(en_u) * v(vdd_s)
ren en_d l_bias_en 50
rcal l_cal 0 50
rhold l_hold 0 50
rpol l_pol 0 50
rmag4 l_mag4 0 50
rmag3 l_mag3 0 50
rmag2 l_mag2 0 50
rmag1 l_mag1 0 50
rmag0 l_mag0 0 50
rhalf l_half 0 50
rhpol l_hpol 0 50
rtst tst 0 50
catest atest 0 2p

xreg vdd 0 pgnd cath vdim kh vref vrefn atest tst gate gate
+ l_bias_en l_cal l_hold l_pol l_mag4 l_mag3 l_mag2 l_mag1 l_mag0 l_half l_hpol det warlume_regulator

.control
set num_threads=1
save v(vdim) v(vrefn) v(vdd)
tran 100n 30u 0 100n
let vdim_kl = v(vdim) - v(vrefn)
meas tran vdim_start find vdim_kl at=0
meas tran vdim_ramped find vdim_kl at=19.9u
meas tran vdim_enabled avg vdim_kl from=28u to=30u
meas tran supply_start find v(vdd) at=0
meas tran supply_end find v(vdd) at=19.9u
meas tran supply_final avg v(vdd) from=28u to=30u
let supply_coupling = (vdim_ramped - vdim_start) / (supply_end - supply_start)
echo "supply_coupling = $&supply_coupling"
echo "supply_v = $&supply_final"
let vdim_ramp_step = vdim_ramped - vdim_start
echo "vdim_ramp_step_v = $&vdim_ramp_step"
let vdim_enable_step = vdim_enabled - vdim_ramped
echo "vdim_enable_step_v = $&vdim_enable_step"
.endc

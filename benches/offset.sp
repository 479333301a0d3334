warlume_ea offset: residual offset of the drawn amplifier after the sequencer's calibration search
.include ../build/xschem/warlume_bias.spice
.include ../build/xschem/warlume_sink.spice
.include ../build/xschem/warlume_rsense.spice

vsupply vdd 0 {vdd}
vcathode cathode_in 0 {vcath}
rcathode cathode_in cath 5

* reference and vdim over kl, vdim through the filter's output section
vreference reference_in kl 0.2
rreference reference_in vref 100
vdimsrc dim_in kl 0.1
rdim dim_in vdim 10meg
cdim vdim kl 50p

* logic pins through 50 ohm
vhigh logic_high 0 {vdd}
ren logic_high en 50
vcal cal_in 0 0
rcal cal_in cal 50
vhold hold_in 0 0
rhold hold_in hold 50
vtst tst_in 0 0
rtst tst_in tst 50
vpol pol_in 0 0
rpol pol_in pol 50
vmag4 mag4_in 0 0
rmag4 mag4_in mag4 50
vmag3 mag3_in 0 0
rmag3 mag3_in mag3 50
vmag2 mag2_in 0 0
rmag2 mag2_in mag2 50
vmag1 mag1_in 0 0
rmag1 mag1_in mag1 50
vmag0 mag0_in 0 0
rmag0 mag0_in mag0 50
vhalf half_in 0 0
rhalf half_in half 50
vhpol hpol_in 0 0
rhpol hpol_in hpol 50

xbias en ib1 ib2 vdd 0 warlume_bias
xea vdim kh out cmp vth cal pol mag4 mag3 mag2 mag1 mag0 half hpol tst atest vref kl
+ ib1 ib2 en vdd 0 warlume_ea
xsink out cath src hold vdd 0 warlume_sink
xrsense src kh kl 0 warlume_rsense
xdet cmp cal 0 0 vdd vdd det sky130_fd_sc_hd__nand2_1
xrep vth cal 0 0 vdd vdd vth sky130_fd_sc_hd__nand2_1

.control
set num_threads=1
.endc
.include offset.ctl
.end

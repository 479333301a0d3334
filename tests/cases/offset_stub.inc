* stand-in amplifier: an input offset of offset_mv, trimmed by lsb_mv a code step;
* pol and hpol high trim downwards, det reads the open-loop output through the cal-gated nand,
* and kh follows vdim plus the trimmed offset once cal and hold are low
vhigh logic_high 0 1.8
vcal cal 0 0
vhold hold 0 0
vpol pol 0 0
vmag4 mag4 0 0
vmag3 mag3 0 0
vmag2 mag2 0 0
vmag1 mag1 0 0
vmag0 mag0 0 0
vhalf half 0 0
vhpol hpol 0 0
vdimsrc vdim 0 0.1
bsign sign 0 v = v(pol) > 0.9 ? -1 : 1
bmagnitude magnitude 0 v = 16 * (v(mag4) > 0.9) + 8 * (v(mag3) > 0.9) + 4 * (v(mag2) > 0.9) + 2 * (v(mag1) > 0.9) + (v(mag0) > 0.9)
bhalf halfstep 0 v = (v(half) > 0.9) * (v(hpol) > 0.9 ? -0.5 : 0.5)
beffective effective 0 v = {offset_mv} + {lsb_mv} * (v(sign) * v(magnitude) + v(halfstep))
bcmp cmp 0 v = v(effective) > 0 ? 1.8 : 0
rcmp cmp 0 1meg

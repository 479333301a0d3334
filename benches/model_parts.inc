* channel model's part runs: the regulator at the 200 mV reference (loaded gain) and the filter with pwm high

* regulator closed at its joint through a probe, for the amplifier's loaded gain
vprobe gate out dc 0 ac 0

* filter, driven as in the channel with pwm high, its own reference from a low-impedance source
vfpwm fpwm_s 0 {vdd}
rfpwm fpwm_s fpwm 50
vfref fref_s frefn 0.2 ac 0
rfref fref_s fref 100
vfrefn frefn 0 0
xfilter fpwm fref frefn fvdim vdd 0 warlume_d2v

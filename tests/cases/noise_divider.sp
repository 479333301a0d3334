* noise: two 1k resistors halve the input, so the input-referred density is twice that of 500 ohm
* 4kT x 500 ohm at 27 C gives 2.878 nV/rtHz at out and 5.756 nV/rtHz at the input
* 1 Hz to 1 MHz gives 5.756 uV; a 1 us average keeps 451.4 kHz of the band in its main lobe, 3.867 uV
* expect noise_density_nv_1khz 5.756 0.02
* expect noise_density_nv_100khz 5.756 0.02
* expect input_noise_uv 5.756 0.02
* expect decision_noise_uv 3.867 0.06
.param decision_time = 1u
.csparam decision_time = {decision_time}
.temp 27
vdimsrc vdim 0 dc 0 ac 1
rtop vdim out 1k
rbottom out 0 1k
.control
noise v(out) vdimsrc dec 20 1 1meg
.endc
.include $ROOT/benches/noise.ctl
.end

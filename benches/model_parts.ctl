.control
set num_threads=1
op
let filter_ref_v = v(fref) - v(frefn)
let filter_mid_offset_v = v(xfilter.mid) - v(fref)
let filter_vdim_offset_v = v(fvdim) - v(xfilter.mid)
echo "filter_ref_v = $&filter_ref_v"
echo "filter_mid_offset_v = $&filter_mid_offset_v"
echo "filter_vdim_offset_v = $&filter_vdim_offset_v"

* loaded open-loop gain at 10 Hz: the probe drives the sink gate, the amplifier answers at out
alter @vprobe[acmag] = 1
ac lin 1 10 10
let gain = mag(v(out) / (v(kh) - v(vdim)))
echo "ea_gain = $&gain"
alter @vprobe[acmag] = 0

* filter sections at 100 Hz: both nodes and the reference current
alter @vfref[acmag] = 1
ac lin 1 100 100
let hm = v(xfilter.mid) / (v(fref) - v(frefn))
let hv = (v(fvdim) - v(frefn)) / (v(fref) - v(frefn))
let current = -i(vfref) / (v(fref) - v(frefn))
let hm_re = real(hm)
let hm_im = imag(hm)
let hv_re = real(hv)
let hv_im = imag(hv)
let current_re = real(current)
let current_im = imag(current)
echo "filter_hm_re = $&hm_re"
echo "filter_hm_im = $&hm_im"
echo "filter_hv_re = $&hv_re"
echo "filter_hv_im = $&hv_im"
echo "filter_current_re = $&current_re"
echo "filter_current_im = $&current_im"
echo "filter_frequency_hz = 100"
.endc

.control
* loop gain at the joint from a voltage and a current injection (Tian's method)
* the deck leaves v_first, i_first (vprobe driven) and v_second, i_second (iinj driven) in the ac plot
let loop_gain = -1 / (1 - 1 / (2 * (i_first * v_second - v_first * i_second) + v_first + i_second))
let gain_magnitude = mag(loop_gain)
let gain_phase = 180 / pi * cph(loop_gain)
meas ac crossover_hz when gain_magnitude=1 fall=1
meas ac phase_crossover find gain_phase at=crossover_hz
meas ac low_gain find gain_magnitude at=10
* a loop whose low-frequency gain is negative starts at 180 degrees and is counted from -180
let phase_start = gain_phase[0]
let phase_margin_deg = 180 + phase_crossover - 360 * (phase_start gt 90)
let low_gain_db = 20 * log10(low_gain)
echo "phase_margin_deg = $&phase_margin_deg"
echo "crossover_hz = $&crossover_hz"
echo "low_gain_db = $&low_gain_db"
.endc

.control
set num_threads=1

* the sequencer's search, one operating point a code
* the state is made in the const plot first, since let then updates it from every op plot,
* and an included file loses each unquoted $ reference
setplot const
let level = 0
let half_level = 0
let raw_offset_mv = 0
let polarity = 0
let decision = 0
let held = 31
let flipped = 0
let magnitude = 1
let b4 = 0
let b3 = 0
let b2 = 0
let b1 = 0
let b0 = 0
let half_polarity = 0
let residual_signed_mv = 0
let residual_offset_mv = 0
let held_code = 0

* raw offset with code 0 and the loop closed
op
let level = v(logic_high)
let half_level = v(logic_high) / 2
let raw_offset_mv = (v(kh) - v(vdim)) * 1000

* sign decision, cal and hold high
alter vcal dc = level
alter vhold dc = level
op
let polarity = 1 - (v(det) gt half_level)
alter vpol dc = polarity * level

* count up from 1; the first code at which det equals pol is held
while magnitude le 31
  let b4 = floor(magnitude / 16)
  let b3 = floor(magnitude / 8) - 2 * floor(magnitude / 16)
  let b2 = floor(magnitude / 4) - 2 * floor(magnitude / 8)
  let b1 = floor(magnitude / 2) - 2 * floor(magnitude / 4)
  let b0 = magnitude - 2 * floor(magnitude / 2)
  alter vmag4 dc = b4 * level
  alter vmag3 dc = b3 * level
  alter vmag2 dc = b2 * level
  alter vmag1 dc = b1 * level
  alter vmag0 dc = b0 * level
  op
  let decision = v(det) gt half_level
  if decision eq polarity
    let held = magnitude
    let flipped = 1
    break
  end
  let magnitude = magnitude + 1
end

* half cell against the held direction, with it when nothing flipped, then release
let half_polarity = 1 - polarity
if flipped eq 0
  let half_polarity = polarity
end
alter vhalf dc = level
alter vhpol dc = half_polarity * level
alter vcal dc = 0
alter vhold dc = 0
op
let residual_signed_mv = (v(kh) - v(vdim)) * 1000
let residual_offset_mv = abs(residual_signed_mv)
let held_code = held * (1 - 2 * polarity)

echo "residual_offset_mv = $&residual_offset_mv"
echo "residual_signed_mv = $&residual_signed_mv"
echo "raw_offset_mv = $&raw_offset_mv"
echo "held_code = $&held_code"
.endc

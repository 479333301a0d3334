.control
* input-referred noise of the deck's noise analysis, run at 20 points a decade from 1 Hz to 1 MHz, so that
* 1 and 100 kHz fall on the grid; noise1 holds the densities and noise2 the total
setplot noise1
let density = inoise_spectrum
let points = length(density)
let positive_points = mean(density gt 0) * points
let finite_points = mean(density lt 1) * points
let noise_density_nv_1khz = density[60] * 1e9
let noise_density_nv_100khz = density[100] * 1e9
let grid_1khz = frequency[60]
let grid_100khz = frequency[100]
let input_noise_uv = noise2.inoise_total * 1e6

* one decision averages the input over decision_time, which weights the density by sinc squared
let window = pi * frequency * decision_time
let weight = (sin(window) / window) ^ 2
let power = density ^ 2 * weight
let upper = power[1, points - 1]
let lower = power[0, points - 2]
let steps = frequency[1, points - 1] - frequency[0, points - 2]
let decision_power = mean((upper + lower) / 2 * steps) * (points - 1)
let decision_noise_uv = sqrt(decision_power) * 1e6

* a switch with negative thermal noise in the path reads low or nan, so only a positive, finite result stands
if positive_points ne points
  echo "Error: input noise density not positive at every frequency"
end
if finite_points ne points
  echo "Error: input noise density not finite at every frequency"
end
if abs(grid_1khz / 1k - 1) gt 1e-6
  echo "Error: 1 kHz is not on the noise grid"
end
if abs(grid_100khz / 100k - 1) gt 1e-6
  echo "Error: 100 kHz is not on the noise grid"
end
if (input_noise_uv gt 0) and (input_noise_uv lt 1e6)
  echo "input_noise_uv = $&input_noise_uv"
else
  echo "Error: integrated input noise not positive and finite"
end
echo "noise_density_nv_1khz = $&noise_density_nv_1khz"
echo "noise_density_nv_100khz = $&noise_density_nv_100khz"
echo "decision_noise_uv = $&decision_noise_uv"
.endc

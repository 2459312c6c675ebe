.control
* frozen noise: cycle k's noise reaches the bodies with weight g_k times (1 - g_j) for every later
* cycle j, where g_k is the measured loop gain times the pump's share in that cycle
let share = vector(6)
let share[0] = pump1
let share[1] = pump2
let share[2] = pump3
let share[3] = pump4
let share[4] = pump5
let share[5] = pump6
let cycle_gain = $loop_gain*share
let weight = cycle_gain
let k = 0
while k < 6
  let j = k + 1
  while j < 6
    let weight[k] = weight[k]*(1 - cycle_gain[j])
    let j = j + 1
  end
  let k = k + 1
end
let frozen_sigma_mv = noise_mv*sqrt(6*mean(weight*weight))
let residual_mv = $residual
let residual_total_mv = residual_mv + 3*frozen_sigma_mv
print frozen_sigma_mv residual_total_mv
.endc

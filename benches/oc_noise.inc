* ngspice has no periodic noise analysis and its devices are silent in transient, so the noise is an
* estimate: the first stage is frozen at its mid-integration operating point, its input-referred
* noise is integrated from 2.5 kHz (the 200 us refresh removes slower noise) to the window's noise
* bandwidth 1/(2 t_int), and the second stage's noise, taken at its switching point with the latch
* open, is divided by the first stage's gain. The noise runs start from reset with the bodies
* precharged to VDD, not at the cancelled body voltages.
.control
* integration window and first-stage gain from one evaluation with each probe sign
* a 0.5 ns step limit, since ngspice would hold the step to the 0.05 ns print step
alterparam inject=$&probe_v
alterparam window=1
reset
tran 0.05n $&one 0 0.5n
meas tran tp_pos when v(xcore.outp)=half fall=1
meas tran tn_pos when v(xcore.outn)=half fall=1
let fall_pos = min(tp_pos, tn_pos)
let mid_pos = start + (fall_pos - start)/2
meas tran xp_mid_pos find v(xcore.xcomparator.xp) at=$&mid_pos
meas tran xn_mid_pos find v(xcore.xcomparator.xn) at=$&mid_pos
meas tran xp_fall_pos find v(xcore.xcomparator.xp) at=$&fall_pos
meas tran xn_fall_pos find v(xcore.xcomparator.xn) at=$&fall_pos
set window_pos = $&fall_pos
let spread = xp_fall_pos - xn_fall_pos
set spread_pos = $&spread
let common = (xp_mid_pos + xn_mid_pos)/2
set mid_level_pos = $&common
let common = (xp_fall_pos + xn_fall_pos)/2
set trip_level_pos = $&common
alterparam inject=-$&probe_v
reset
tran 0.05n $&one 0 0.5n
meas tran tp_neg when v(xcore.outp)=half fall=1
meas tran tn_neg when v(xcore.outn)=half fall=1
let fall_neg = min(tp_neg, tn_neg)
let mid_neg = start + (fall_neg - start)/2
meas tran xp_mid_neg find v(xcore.xcomparator.xp) at=$&mid_neg
meas tran xn_mid_neg find v(xcore.xcomparator.xn) at=$&mid_neg
meas tran xp_fall_neg find v(xcore.xcomparator.xp) at=$&fall_neg
meas tran xn_fall_neg find v(xcore.xcomparator.xn) at=$&fall_neg
let t_int = ($window_pos + fall_neg)/2 - start
let gain1 = abs($spread_pos - (xp_fall_neg - xn_fall_neg))/(2*probe_v)
let level_mid = ($mid_level_pos + (xp_mid_neg + xn_mid_neg)/2)/2
let level_trip = ($trip_level_pos + (xp_fall_neg + xn_fall_neg)/2)/2
let f_high = 1/(2*t_int)
let window_ns = t_int*1e9
set first_gain = $&gain1
set window = $&window_ns
set high = $&f_high
set trip_level = $&level_trip

* first stage, frozen at mid-integration
alterparam inject=0
alterparam hold=1
alterparam level=$&level_mid
reset
noise v(xcore.xcomparator.xp, xcore.xcomparator.xn) vin dec 20 2.5k $high
let first_mv = inoise_total*1e3
set first = $&first_mv

* second stage at its switching point, referred to its input and divided by the first-stage gain
* the stiff hold shorts the first stage's own noise
alterparam level=$trip_level
reset
noise v(xcore.outp, xcore.outn) vref dec 20 2.5k $high
let second_mv = inoise_total*1e3
let noise_mv = sqrt($first^2 + (second_mv/$first_gain)^2)
let first_mv = $first
let gain1 = $first_gain
let window_ns = $window
print window_ns gain1 first_mv second_mv noise_mv
.endc

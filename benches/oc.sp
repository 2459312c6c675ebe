ARGOT core: offset after six cancellation cycles, loop gain, comparator noise and frozen noise
* ngspice has no periodic noise analysis and its devices are silent in transient, so the noise is an
* estimate: the first stage is frozen at its mid-integration operating point, its input-referred
* noise is integrated from 2.5 kHz (the 200 us refresh removes slower noise) to the window's noise
* bandwidth 1/(2 t_int), and the second stage's noise, taken at its switching point with the latch
* open, is divided by the first stage's gain. The noise runs start from reset with the bodies
* precharged to VDD, not at the cancelled body voltages.
.include $ROOT/spice/core.spice
.options sparse

.param tclk=83.333n edge=0.1n
* the search starts at 4 mV after two warm-up decisions and halves its step every second cycle, so one wrong decision can be undone
.param step=4m search='14*tclk'
* inject is a differential input held through the run; window > 0 fires one evaluation with the
* latch open; hold > 0 holds the first-stage outputs at level for .noise
.param inject=0 window=0 hold=0 level=0.3 ghold=1m
* loop-gain injection, and the first-stage gain's probes, of either sign and well above a raw offset
.param gain_input=10m probe=20m

.subckt driver y a vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends

vdd vdd 0 {vdd}
vss vss 0 0
vcm cm 0 {vcm}
rinp cm inp_r 50
rinn cm inn_r 50
rvcm cm vcm_r 50
* noise reference of the input
vin inp_s inp_r dc 0 ac 1
binp inp inp_s v='v(trial)/2 + inject/2'
binn inn inn_r v='-v(trial)/2 - inject/2'

* refresh frame: pre in cycles 0 to 4, cal in 5 to 10, then the comparator fires every cycle
vclk clkn 0 pulse(0 1 '0.5*tclk' {edge} {edge} '0.5*tclk-edge' {tclk})
ven en 0 pwl(0 0 '5*tclk' 0 '5*tclk+edge' 1 '11*tclk' 1 '11*tclk+edge' 0 '12*tclk' 0 '12*tclk+edge' 1)
beval evaln 0 v='hold > 0 ? 0 : vdd*(1 - v(clkn)*max(v(en), window))'
vcal calframe 0 pwl(0 {vdd} '5*tclk' {vdd} '5*tclk+edge' 0 '11*tclk' 0 '11*tclk+edge' {vdd})
bcal caln 0 v='window > 0 ? 0 : v(calframe)'
vpre pren 0 pwl(0 0 '5*tclk' 0 '5*tclk+edge' {vdd})
xdrive_eval eval evaln vdd vss driver
xdrive_cal cal caln vdd vss driver
xdrive_pre pre pren vdd vss driver
* pump steps to 1/2, 1/3 and 1/4 in cycles 8, 9 and 10
vfull fulln 0 pwl(0 0 '8*tclk' 0 '8*tclk+edge' {vdd} '11*tclk' {vdd} '11*tclk+edge' 0)
vhalf halfn 0 pwl(0 0 '9*tclk' 0 '9*tclk+edge' {vdd} '11*tclk' {vdd} '11*tclk+edge' 0)
vthird thirdn 0 pwl(0 0 '10*tclk' 0 '10*tclk+edge' {vdd} '11*tclk' {vdd} '11*tclk+edge' 0)
xdrive_full pump_full fulln vdd vss driver
xdrive_half pump_half halfn vdd vss driver
xdrive_third pump_third thirdn vdd vss driver

xcore inp inn vcm_r eval cal pre pump_full pump_half pump_third dec bp bn vdd vss core
* stand-in for the n-well to substrate junctions of the two bodies: the kit has no plain n-well
* diode, and its ddnwpsub models that junction by area and perimeter; each drawn well is 7.64 x 3.78 um
xwell_p bp vss ddnwpsub w=7.64u l=3.78u
xwell_n bn vss ddnwpsub w=7.64u l=3.78u
* controller input buffer
xload decn dec vdd vss driver

* binary search of the trip point, updated 2 ns after each decision
ctrial trial 0 1
* a dc path for the operating points of the noise runs
rtrial trial 0 1e12
vupdate update 0 pulse(0 1 '15*tclk+2n' {edge} {edge} 10n {tclk} 24)
bsearch 0 trial i='v(update)*(v(dec) > 0.5*vdd ? -1 : 1)*step*pow(2, -(time-search)/(2*tclk))/10n'
.ic v(trial)=0

* noiseless hold of the first-stage outputs, reaching the nodes by their hierarchical names
vref ref 0 dc 0 ac 1
bhold_p xcore.xcomparator.xp 0 i='hold > 0 ? ghold*(v(xcore.xcomparator.xp) - level - v(ref)/2) : 0'
bhold_n xcore.xcomparator.xn 0 i='hold > 0 ? ghold*(v(xcore.xcomparator.xn) - level + v(ref)/2) : 0'
* the operating point of a held evaluation may settle with the comparator's stop latch set, which
* cuts the first-stage tail, so the latch is held clear
bhold_run xcore.xcomparator.run 0 i='hold > 0 ? ghold*(v(xcore.xcomparator.run) - vdd) : 0'

.csparam half='vdd/2' stop='39*tclk' end='39*tclk-1n' frame='12*tclk' gain_stop='7*tclk'
.csparam start='0.5*tclk' one='tclk' probe_v=probe gain_v=gain_input
* pump current of each cancellation cycle, as a share of the full current
.csparam pump1=1 pump2=1 pump3=1 pump4='1/2' pump5='1/3' pump6='1/4'

.control
* every node, for the stress figure of argot.stress
save all

* six cancellation cycles, then the trip point; steps of up to 0.5 ns between edges, where
* the truncation error sets the step, move the trip point by at most 5 uV against 0.1 ns
tran 0.1n $&stop 0 0.5n
write stress.raw
meas tran tp1 when v(xcore.outp)=half fall=1
meas tran tn1 when v(xcore.outn)=half fall=1
meas tran tp2 when v(xcore.outp)=half fall=2
meas tran tn2 when v(xcore.outn)=half fall=2
meas tran tp3 when v(xcore.outp)=half fall=3
meas tran tn3 when v(xcore.outn)=half fall=3
meas tran tp4 when v(xcore.outp)=half fall=4
meas tran tn4 when v(xcore.outn)=half fall=4
meas tran tp5 when v(xcore.outp)=half fall=5
meas tran tn5 when v(xcore.outn)=half fall=5
meas tran tp6 when v(xcore.outp)=half fall=6
meas tran tn6 when v(xcore.outn)=half fall=6
meas tran trip find v(trial) at=end
meas tran body_p find v(bp) at=frame
meas tran body_n find v(bn) at=frame
let dt1_ps = (tp1 - tn1)*1e12
let dt2_ps = (tp2 - tn2)*1e12
let dt3_ps = (tp3 - tn3)*1e12
let dt4_ps = (tp4 - tn4)*1e12
let dt5_ps = (tp5 - tn5)*1e12
let dt6_ps = (tp6 - tn6)*1e12
let residual_mv = abs(trip)*1e3
let trip_mv = trip*1e3
let body_drop_mv = (2*half - min(body_p, body_n))*1e3
print dt1_ps dt2_ps dt3_ps dt4_ps dt5_ps dt6_ps residual_mv trip_mv body_drop_mv
set residual = $&residual_mv
set first_delay = $&dt1_ps

* loop gain about the settled delay: the sample's own offset cancels between the two signs
alterparam inject=$&gain_v
reset
tran 0.1n $&gain_stop 0 0.5n
meas tran tp1_pos when v(xcore.outp)=half fall=1
meas tran tn1_pos when v(xcore.outn)=half fall=1
meas tran tp2_pos when v(xcore.outp)=half fall=2
meas tran tn2_pos when v(xcore.outn)=half fall=2
let step1 = tp1_pos - tn1_pos
let step2 = tp2_pos - tn2_pos
set step1_pos = $&step1
set step2_pos = $&step2
alterparam inject=-$&gain_v
reset
tran 0.1n $&gain_stop 0 0.5n
meas tran tp1_neg when v(xcore.outp)=half fall=1
meas tran tn1_neg when v(xcore.outn)=half fall=1
meas tran tp2_neg when v(xcore.outp)=half fall=2
meas tran tn2_neg when v(xcore.outn)=half fall=2
let gain = 1 - ($step2_pos - (tp2_neg - tn2_neg))/($step1_pos - (tp1_neg - tn1_neg))
* raw offset as a trip point: the first delay over the delay per volt of the two injections
let raw_offset_mv = -1e3*$first_delay*1e-12*2*gain_v/($step1_pos - (tp1_neg - tn1_neg))
print gain raw_offset_mv
set loop_gain = $&gain

* integration window and first-stage gain from one evaluation with each probe sign
alterparam inject=$&probe_v
alterparam window=1
reset
tran 0.05n $&one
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
tran 0.05n $&one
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
.end

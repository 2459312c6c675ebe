.control
* six cancellation cycles, then the trip point; steps of up to 0.5 ns between edges, where
* the truncation error sets the step, move the trip point by at most 5 uV against 0.1 ns
tran 0.1n $&stop 0 0.5n
* the stress figure's raw file, in the oc bench only
if stress > 0
  write stress.raw
end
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
* steps of up to 2 ns move the loop gain by at most 1.2% and the frozen noise's total by 1 uV
alterparam inject=$&gain_v
reset
tran 0.1n $&gain_stop 0 2n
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
tran 0.1n $&gain_stop 0 2n
meas tran tp1_neg when v(xcore.outp)=half fall=1
meas tran tn1_neg when v(xcore.outn)=half fall=1
meas tran tp2_neg when v(xcore.outp)=half fall=2
meas tran tn2_neg when v(xcore.outn)=half fall=2
let gain = 1 - ($step2_pos - (tp2_neg - tn2_neg))/($step1_pos - (tp1_neg - tn1_neg))
* raw offset as a trip point: the first delay over the delay per volt of the two injections
let raw_offset_mv = -1e3*$first_delay*1e-12*2*gain_v/($step1_pos - (tp1_neg - tn1_neg))
print gain raw_offset_mv
set loop_gain = $&gain
.endc

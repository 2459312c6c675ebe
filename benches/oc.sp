ARGOT core: offset after six cancellation cycles
.include $ROOT/spice/core.spice

.param tclk=83.333n edge=0.1n
* the search starts at 4 mV after two warm-up decisions and halves its step every second cycle, so one wrong decision can be undone
.param step=4m search='14*tclk'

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
binp inp inp_r v=v(trial)/2
binn inn inn_r v=-v(trial)/2

* refresh frame: pre in cycles 0 to 4, cal in 5 to 10, then the comparator fires every cycle
vclk clkn 0 pulse(0 1 '0.5*tclk' {edge} {edge} '0.5*tclk-edge' {tclk})
ven en 0 pwl(0 0 '5*tclk' 0 '5*tclk+edge' 1 '11*tclk' 1 '11*tclk+edge' 0 '12*tclk' 0 '12*tclk+edge' 1)
beval evaln 0 v='vdd*(1-v(clkn)*v(en))'
vcal caln 0 pwl(0 {vdd} '5*tclk' {vdd} '5*tclk+edge' 0 '11*tclk' 0 '11*tclk+edge' {vdd})
vpre pren 0 pwl(0 0 '5*tclk' 0 '5*tclk+edge' {vdd})
xdrive_eval eval evaln vdd vss driver
xdrive_cal cal caln vdd vss driver
xdrive_pre pre pren vdd vss driver

xcore inp inn vcm_r eval cal pre dec vdd vss core
* controller input buffer
xload decn dec vdd vss driver

* binary search of the trip point, updated 2 ns after each decision
ctrial trial 0 1
vupdate update 0 pulse(0 1 '15*tclk+2n' {edge} {edge} 10n {tclk} 24)
bsearch 0 trial i='v(update)*(v(dec) > 0.5*vdd ? -1 : 1)*step*pow(2, -(time-search)/(2*tclk))/10n'
.ic v(trial)=0

.csparam half='vdd/2' stop='39*tclk' end='39*tclk-1n' frame='12*tclk'

.control
save v(xcore.outp) v(xcore.outn) v(xcore.bp) v(xcore.bn) v(trial) v(dec)
tran 0.1n $&stop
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
meas tran body_p find v(xcore.bp) at=frame
meas tran body_n find v(xcore.bn) at=frame
let dt1_ps = (tp1 - tn1)*1e12
let dt2_ps = (tp2 - tn2)*1e12
let dt3_ps = (tp3 - tn3)*1e12
let dt4_ps = (tp4 - tn4)*1e12
let dt5_ps = (tp5 - tn5)*1e12
let dt6_ps = (tp6 - tn6)*1e12
let residual_mv = abs(trip)*1e3
let body_drop_mv = (2*half - min(body_p, body_n))*1e3
print dt1_ps dt2_ps dt3_ps dt4_ps dt5_ps dt6_ps residual_mv body_drop_mv
* a first delay under 0.5 ps (a part with no mismatch) gives no loop gain
if abs(dt1_ps) > 0.5
  let gain = 1 - dt2_ps/dt1_ps
  print gain
else
  echo "gain not taken: the first delay is under 0.5 ps"
end
.endc
.end

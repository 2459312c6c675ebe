ARGOT core: offset drift over a 200 us hold with a 15 mV offset cancelled
* the comparator is held in reset through the hold: a stopped evaluation leaves the first stage as in
* reset, and a clocked hold drifted alike (-89 against -91 uV over 14.8 us), so one state serves
.include $ROOT/spice/core.spice
* long steps through the hold are safe only with a tight truncation error; with trtol 7 the decisions near the trip point came out wrong
.options trtol=1

.param tclk=83.333n edge=0.1n
.param offset=15m
* the hold spans 2400 cycles (200 us), from cycle 39 to cycle 2439
.param held='39*tclk' release='2439*tclk'
* each search starts after two warm-up decisions and halves its step every second cycle, so one wrong decision can be undone
.param step1=4m search1='14*tclk' step2=2m search2='2441*tclk'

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
* injected offset, kept throughout, plus the search's trial input
binp inp inp_r v='offset/2 + v(trial)/2'
binn inn inn_r v='-offset/2 - v(trial)/2'

* refresh frame, first trip point, hold, second trip point
* the clock stops through the hold, so the quiet part takes long steps
vclk_before clk_before 0 pulse(0 1 '0.5*tclk' {edge} {edge} '0.5*tclk-edge' {tclk} 40)
vclk_after clk_after 0 pulse(0 1 'release+0.5*tclk' {edge} {edge} '0.5*tclk-edge' {tclk} 27)
bclk clkn 0 v='v(clk_before) + v(clk_after)'
ven en 0 pwl(0 0 '5*tclk' 0 '5*tclk+edge' 1 '11*tclk' 1 '11*tclk+edge' 0 '12*tclk' 0 '12*tclk+edge' 1
+ 'held+tclk' 1 'held+tclk+edge' 0 release 0 'release+edge' 1)
beval evaln 0 v='vdd*(1 - v(clkn)*v(en))'
vcal caln 0 pwl(0 {vdd} '5*tclk' {vdd} '5*tclk+edge' 0 '11*tclk' 0 '11*tclk+edge' {vdd})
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

* binary searches, updated 2 ns after each decision
ctrial trial 0 1
vupdate_before update_before 0 pulse(0 1 'search1+tclk+2n' {edge} {edge} 10n {tclk} 24)
vupdate_after update_after 0 pulse(0 1 'search2+tclk+2n' {edge} {edge} 10n {tclk} 24)
bupdate update 0 v='v(update_before) + v(update_after)'
bsearch 0 trial i='v(update)*(v(dec) > 0.5*vdd ? -1 : 1)/10n
+ *(time < release ? step1*pow(2, -(time-search1)/(2*tclk)) : step2*pow(2, -max(time-search2, 0)/(2*tclk)))'
.ic v(trial)=0

.csparam offset_v=offset stop='search2+25*tclk' first='held-1n' second='search2+25*tclk-1n' late='release-1n'

.control
* every node, for the stress figure of argot.stress
save all
* steps of up to 1 us through the quiet hold, where a limit of 20 ns took 10000 steps; the edges
* are breakpoints of the sources, and between them the truncation error sets the step
tran 0.1n $&stop 0 1u
write stress.raw
meas tran trip_first find v(trial) at=first
meas tran trip_second find v(trial) at=second
meas tran bp_start find v(bp) at=first
meas tran bn_start find v(bn) at=first
meas tran bp_end find v(bp) at=late
meas tran bn_end find v(bn) at=late
let drift_mv = abs(trip_second - trip_first)*1e3
let droop_mv = (bp_start + bn_start - bp_end - bn_end)*0.5e3
let split_mv = ((bp_end - bn_end) - (bp_start - bn_start))*1e3
* the kit gives leakage no mismatch: a 10% difference of the bodies' leakage splits them by a tenth
* of the common droop, referred to the input by the body coefficient that the cancellation set
let body_coefficient = offset_v/abs(bp_start - bn_start)
let leak_difference_mv = 0.1*droop_mv*body_coefficient
print drift_mv droop_mv split_mv body_coefficient leak_difference_mv
.endc
.end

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

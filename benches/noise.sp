ARGOT core: comparator input-referred noise, an estimate from .noise
* ngspice has no periodic noise analysis and its devices are silent in transient, so this figure is
* an estimate: the first stage is frozen at its mid-integration operating point, its input-referred
* noise is integrated from 2.5 kHz (the 200 us refresh removes slower noise) to the window's noise
* bandwidth 1/(2 t_int), and the second stage's noise, taken at its switching point with the latch
* open, is divided by the first stage's gain.
.include $ROOT/spice/core.spice
.options sparse

.param tclk=83.333n edge=0.1n
.param probe=1m
* hold = 0 runs the comparator freely; otherwise the first-stage outputs are held at level
.param hold=0 level=0.3 ghold=1m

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
vin inp inp_r dc {probe/2} ac 1
vinn inn_r inn {probe/2}

* one evaluation at 0.5 tclk, or evaluation held on for the frozen operating point
vclk clkn 0 pulse(0 1 '0.5*tclk' {edge} {edge} '0.5*tclk-edge' {tclk})
beval evaln 0 v='hold > 0 ? 0 : vdd*(1-v(clkn))'
* cal high opens the latch, so the second stage is linear at its switching point; pre holds the bodies
vcal caln 0 0
vpre pren 0 0
xdrive_eval eval evaln vdd vss driver
xdrive_cal cal caln vdd vss driver
xdrive_pre pre pren vdd vss driver

xcore inp inn vcm_r eval cal pre dec vdd vss core
xload decn dec vdd vss driver

* noiseless hold of the first-stage outputs, reaching the nodes by their hierarchical names
vref ref 0 dc 0 ac 1
bhold_p xcore.xcomparator.xp 0 i='hold > 0 ? ghold*(v(xcore.xcomparator.xp) - level - v(ref)/2) : 0'
bhold_n xcore.xcomparator.xn 0 i='hold > 0 ? ghold*(v(xcore.xcomparator.xn) - level + v(ref)/2) : 0'
* the operating point of a held evaluation may settle with the comparator's stop latch set, which
* cuts the first-stage tail, so the latch is held clear
bhold_run xcore.xcomparator.run 0 i='hold > 0 ? ghold*(v(xcore.xcomparator.run) - vdd) : 0'

.csparam half='vdd/2' start='0.5*tclk' stop='tclk' probe_v=probe

.control
save v(xcore.xcomparator.xp) v(xcore.xcomparator.xn) v(xcore.outp) v(xcore.outn)
tran 0.05n $&stop

* window: from the evaluation edge to the first second-stage output at mid supply
meas tran t_fall when v(xcore.outn)=half fall=1
let t_int = t_fall - start
let t_mid = start + t_int/2
meas tran level_mid find v(xcore.xcomparator.xp) at=$&t_mid
meas tran level_trip find v(xcore.xcomparator.xn) at=t_fall
meas tran xp_trip find v(xcore.xcomparator.xp) at=t_fall
let gain1 = abs(xp_trip - level_trip)/probe_v

* first stage, frozen at mid-integration
alterparam hold=1
alterparam level=$&level_mid
reset
let f_high = 1/(2*t_int)
noise v(xcore.xcomparator.xp, xcore.xcomparator.xn) vin dec 20 2.5k $&f_high

* second stage at its switching point, referred to its input and divided by the first-stage gain
setplot tran1
* the stiff hold shorts the first stage's own noise
alterparam level=$&level_trip
reset
noise v(xcore.outp, xcore.outn) vref dec 20 2.5k $&f_high
let first_mv = noise2.inoise_total*1e3
let second_mv = noise4.inoise_total*1e3
let gain = tran1.gain1
let window_ns = tran1.t_int*1e9
let noise_mv = sqrt(first_mv^2 + (second_mv/gain)^2)
print window_ns gain first_mv second_mv noise_mv
.endc
.end

ARGOT core: loop gain with a 10 mV input
.include $ROOT/spice/core.spice

.param tclk=83.333n edge=0.1n
.param offset=10m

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
vinp inp inp_r {offset/2}
vinn inn_r inn {offset/2}

* refresh frame, stopped after two cal cycles
vclk clkn 0 pulse(0 1 '0.5*tclk' {edge} {edge} '0.5*tclk-edge' {tclk})
ven en 0 pwl(0 0 '5*tclk' 0 '5*tclk+edge' 1 '11*tclk' 1 '11*tclk+edge' 0 '12*tclk' 0 '12*tclk+edge' 1)
beval evaln 0 v='vdd*(1-v(clkn)*v(en))'
vcal caln 0 pwl(0 {vdd} '5*tclk' {vdd} '5*tclk+edge' 0 '11*tclk' 0 '11*tclk+edge' {vdd})
vpre pren 0 pwl(0 0 '5*tclk' 0 '5*tclk+edge' {vdd})
xdrive_eval eval evaln vdd vss driver
xdrive_cal cal caln vdd vss driver
xdrive_pre pre pren vdd vss driver
* pump at 1/2, 1/3 and 1/4 in cycles 8 to 10
vfull fulln 0 pwl(0 0 '8*tclk' 0 '8*tclk+edge' {vdd} '11*tclk' {vdd} '11*tclk+edge' 0)
vhalf halfn 0 pwl(0 0 '9*tclk' 0 '9*tclk+edge' {vdd} '11*tclk' {vdd} '11*tclk+edge' 0)
vthird thirdn 0 pwl(0 0 '10*tclk' 0 '10*tclk+edge' {vdd} '11*tclk' {vdd} '11*tclk+edge' 0)
xdrive_full pump_full fulln vdd vss driver
xdrive_half pump_half halfn vdd vss driver
xdrive_third pump_third thirdn vdd vss driver

xcore inp inn vcm_r eval cal pre pump_full pump_half pump_third dec bp bn vdd vss core
* each body's well junction, as ddnwpsub of the drawn 7.64 x 3.78 um well; the kit has no
* plain n-well diode
xwell_p bp vss ddnwpsub w=7.64u l=3.78u
xwell_n bn vss ddnwpsub w=7.64u l=3.78u
* controller input buffer
xload decn dec vdd vss driver

.csparam half='vdd/2' stop='7*tclk'

.control
save v(xcore.outp) v(xcore.outn)
tran 0.1n $&stop
meas tran tp1 when v(xcore.outp)=half fall=1
meas tran tn1 when v(xcore.outn)=half fall=1
meas tran tp2 when v(xcore.outp)=half fall=2
meas tran tn2 when v(xcore.outn)=half fall=2
let dt1_ps = (tp1 - tn1)*1e12
let dt2_ps = (tp2 - tn2)*1e12
let gain = 1 - dt2_ps/dt1_ps
print dt1_ps dt2_ps gain
.endc
.end

ARGOT charge pump: delivered charge against pulse-width difference

* 5 ps gives about 150 uV on 1.1 V: reltol 1e-4 read that slope 40% high, 3e-7 is within 1%
.options reltol=3e-7 vntol=3e-9

.param tclk=83.333n edge=20p
* detector's common pulse, up wider by skew
.param common=220p skew=0

.subckt driver y a vdd vss
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends

vdd vdd 0 {vdd}
vss vss 0 0
vcm cm 0 {vcm}
rvcm cm vcm_r 50

* precharge to 10 ns, then cal, so the mirror settles as in the first cycle
vcal caln 0 pwl(0 {vdd} 10n {vdd} '10n+edge' 0)
vpre pren 0 pwl(0 0 10n 0 '10n+edge' {vdd})
xdrive_cal cal caln vdd vss driver
xdrive_pre pre pren vdd vss driver

* first evaluation's timing
.param start='10n+0.5*tclk'
vupn upn 0 pwl(0 {vdd} {start} {vdd} 'start+edge' 0 'start+common+skew' 0 'start+common+skew+edge' {vdd})
vdnn dnn 0 pwl(0 {vdd} {start} {vdd} 'start+edge' 0 'start+common' 0 'start+common+edge' {vdd})
xdrive_up up upn vdd vss driver
xdrive_dn dn dnn vdd vss driver

* full pump current
xpump up dn cal pre vcm_r bp bn vdd vdd vdd vdd vss charge_pump
* core storage and wire loads
xstore_p1 bp vdd cap_cmim w=28.3u l=28.3u m=1
xstore_p2 bp vdd cap_cmim w=28.3u l=28.3u m=1
xstore_p3 bp vdd cap_cmim w=28.3u l=28.3u m=1
xstore_p4 bp vdd cap_cmim w=28.3u l=28.3u m=1
xstore_n1 bn vdd cap_cmim w=28.3u l=28.3u m=1
xstore_n2 bn vdd cap_cmim w=28.3u l=28.3u m=1
xstore_n3 bn vdd cap_cmim w=28.3u l=28.3u m=1
xstore_n4 bn vdd cap_cmim w=28.3u l=28.3u m=1
cwire_p bp vss 5f
cwire_n bn vss 5f

.csparam before='start-1n' after='start+20n' stop='start+25n'

.control
save v(bp) v(bn)
* skew 0 for equal pulses
foreach skew 0 5 10 20 50
  alterparam skew={$skew}p
  reset
  tran 1p $&stop 0 20p
  meas tran bp_before_s$skew find v(bp) at=before
  meas tran bn_before_s$skew find v(bn) at=before
  meas tran bp_after_s$skew find v(bp) at=after
  meas tran bn_after_s$skew find v(bn) at=after
  let split = ((bp_before_s$skew - bp_after_s$skew) - (bn_before_s$skew - bn_after_s$skew))*1e6
  set split_$skew = "$&split"
end

* slopes in uV per ps
let offset_uv = $split_0
let slope_5ps_uv = ($split_5 - $split_0)/5
let slope_10ps_uv = ($split_10 - $split_0)/10
let slope_20ps_uv = ($split_20 - $split_0)/20
let slope_50ps_uv = ($split_50 - $split_0)/50
let small_to_large = slope_5ps_uv/slope_50ps_uv
print offset_uv slope_5ps_uv slope_10ps_uv slope_20ps_uv slope_50ps_uv small_to_large
.endc
.end

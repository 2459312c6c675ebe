cdac weights: both sides sampled at mid-scale, then each group stepped alone with the top plates floating

.param vin=0.6 vr={vrefp - vrefn}
.param t_track=134n t_sample=176n t_first=300n slot=80n

* supplies and 50 ohm sources
vdd vdd 0 {vdd}
vvin vin_source 0 {vin}
rvin vin_source vin 50
vrefp vrefp_source 0 {vrefp}
rrefp vrefp_source vrefp 50
vrefn vrefn_source 0 {vrefn}
rrefn vrefn_source vrefn 50
vvcm vcm_source 0 {vcm}
rvcm vcm_source vcm 50

* inverter drivers for real edges
.subckt driver in out vdd
xp out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xn out in 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends

* operating point in hold
vsample sample_in 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 {t_sample} 0 {t_sample + 0.1n} {vdd})
xsample sample_in sample vdd driver
vtrack track_in 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 {t_track} 0 {t_track + 0.1n} {vdd})
xtrack track_in track vdd driver

* code 511 with each dummy at its tie (P low, N high) keeps the top plates within 0.1 to
* 0.7 V, where no top-switch junction conducts; level is the bit outside the slot
.subckt stepper in vdd start=0 slot=80n level=0
vstep step 0 pwl(0 {vdd*(1 - level)} {start} {vdd*(1 - level)} {start + 0.1n} {vdd*level}
+ {start + slot/2} {vdd*level} {start + slot/2 + 0.1n} {vdd*(1 - level)})
xdrive step in vdd driver
.ends

xp9 p9 vdd stepper start={t_first} slot={slot} level=0
xp8 p8 vdd stepper start={t_first + slot} slot={slot} level=1
xp7 p7 vdd stepper start={t_first + 2*slot} slot={slot} level=1
xp6 p6 vdd stepper start={t_first + 3*slot} slot={slot} level=1
xp5 p5 vdd stepper start={t_first + 4*slot} slot={slot} level=1
xp4 p4 vdd stepper start={t_first + 5*slot} slot={slot} level=1
xp3 p3 vdd stepper start={t_first + 6*slot} slot={slot} level=1
xp2 p2 vdd stepper start={t_first + 7*slot} slot={slot} level=1
xp1 p1 vdd stepper start={t_first + 8*slot} slot={slot} level=1
xp0 p0 vdd stepper start={t_first + 9*slot} slot={slot} level=1
xpdummy pdummy vdd stepper start={t_first + 10*slot} slot={slot} level=0
xn9 n9 vdd stepper start={t_first} slot={slot} level=0
xn8 n8 vdd stepper start={t_first + slot} slot={slot} level=1
xn7 n7 vdd stepper start={t_first + 2*slot} slot={slot} level=1
xn6 n6 vdd stepper start={t_first + 3*slot} slot={slot} level=1
xn5 n5 vdd stepper start={t_first + 4*slot} slot={slot} level=1
xn4 n4 vdd stepper start={t_first + 5*slot} slot={slot} level=1
xn3 n3 vdd stepper start={t_first + 6*slot} slot={slot} level=1
xn2 n2 vdd stepper start={t_first + 7*slot} slot={slot} level=1
xn1 n1 vdd stepper start={t_first + 8*slot} slot={slot} level=1
xn0 n0 vdd stepper start={t_first + 9*slot} slot={slot} level=1
xndummy ndummy vdd stepper start={t_first + 10*slot} slot={slot} level=1

* both sides as in argot
xss_p vin sample gate_p vdd 0 sample_switch
xss_n vin sample gate_n vdd 0 sample_switch
xdac_p top_p vin gate_p sample track p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 pdummy vcm vrefp vrefn vdd 0 cdac
xdac_n top_n vin gate_n sample track n9 n8 n7 n6 n5 n4 n3 n2 n1 n0 ndummy vcm vrefp vrefn vdd 0 cdac

* comparator wiring and input gates
ccomparator_p top_p 0 20f
xinput_p vdd top_p vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
ccomparator_n top_n 0 20f
xinput_n vdd top_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1

* top-plate probes for kT/C
iprobe_p 0 top_p dc 0 ac 1
iprobe_n 0 top_n dc 0 ac 1

* dc path for the floating top plates; 1 Tohm draws at most 1.3 pA
.options rshunt=1e12
.save v(top_p) v(top_n) v(vrefp) v(vrefn) v(vin) v(vcm)

.csparam t_first={t_first} slot={slot} vr={vr} vin_level={vin} hold_at={t_first - 1n} stop={t_first + 11*slot + 1n}

.control
* top-plate capacitance at 1 MHz
ac lin 1 1meg 1meg
let ctop_p_ff = 1e15/(2*pi*1e6*mag(v(top_p)))
let ctop_n_ff = 1e15/(2*pi*1e6*mag(v(top_n)))
print ctop_p_ff ctop_n_ff

tran 0.1n $&stop 0 0.5n
meas tran top_p_hold find v(top_p) at=$&hold_at
meas tran top_n_hold find v(top_n) at=$&hold_at
let sampled_v = vin_level
print top_p_hold top_n_hold sampled_v

* weight less half the slot's drift: junction leakage in the 40 ns before the read
let k = 0
foreach group 512 256 128 64 32 16 8 4 2 1 dummy
  let before = t_first + k*slot - 1n
  let after = t_first + (k + 0.5)*slot - 1n
  let next = t_first + (k + 1)*slot - 1n
  meas tran p_before find v(top_p) at=$&before
  meas tran p_after find v(top_p) at=$&after
  meas tran p_next find v(top_p) at=$&next
  meas tran n_before find v(top_n) at=$&before
  meas tran n_after find v(top_n) at=$&after
  meas tran n_next find v(top_n) at=$&next
  * MSB and P dummy rise
  let sign_p = -1
  let sign_n = -1
  if k = 0
    let sign_p = 1
    let sign_n = 1
  end
  if k = 10
    let sign_p = 1
  end
  let weight_p = sign_p*(p_after - p_before - (p_next - p_before)/2)/vr
  let weight_n = sign_n*(n_after - n_before - (n_next - n_before)/2)/vr
  let drift_p = (p_next - p_before)/slot
  let drift_n = (n_next - n_before)/slot
  echo "weight_p_$group = $&weight_p"
  echo "weight_n_$group = $&weight_n"
  echo "drift_p_$group = $&drift_p"
  echo "drift_n_$group = $&drift_n"
  let k = k + 1
end
.endc
.end

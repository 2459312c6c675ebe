dac settling: one sample_switch and one cdac side, MSB-heavy code after two tracking cycles

.param vin=0.6 code=768
.param period=83.333n t0=20n
.param t_track={t0 + 1.5*period} t_code={t0 + 2*period}
.param t_hold={t_code - 1n} t_settle={t_code + period/2} t_final={t_settle + 400n}
.param lsb_side={0.8/1024}

* top-plate load beyond the array: comparator below, cdac wiring and top switch
.param cpar=127f
.param carray={1024*6.32f}

.param b9={floor(code/512)}
.param b8={floor(code/256) - 2*floor(code/512)}
.param b7={floor(code/128) - 2*floor(code/256)}
.param b6={floor(code/64) - 2*floor(code/128)}
.param b5={floor(code/32) - 2*floor(code/64)}
.param b4={floor(code/16) - 2*floor(code/32)}
.param b3={floor(code/8) - 2*floor(code/16)}
.param b2={floor(code/4) - 2*floor(code/8)}
.param b1={floor(code/2) - 2*floor(code/4)}
.param b0={code - 2*floor(code/2)}
.param high_units={512*b9 + 256*b8 + 128*b7 + 64*b6 + 32*b5 + 16*b4 + 8*b3 + 4*b2 + 2*b1 + b0}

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

vsample sample_in 0 pulse({vdd} 0 {t0} 100p 100p {2*period} 1)
xsample sample_in sample vdd driver
vtrack track_in 0 pwl(0 0 {t_track} 0 {t_track + 100p} {vdd})
xtrack track_in track vdd driver

* complement until the code edge
vb9 b9_in 0 pwl(0 {vdd*b9} {t_code} {vdd*b9} {t_code + 100p} {vdd*(1 - b9)})
vb8 b8_in 0 pwl(0 {vdd*b8} {t_code} {vdd*b8} {t_code + 100p} {vdd*(1 - b8)})
vb7 b7_in 0 pwl(0 {vdd*b7} {t_code} {vdd*b7} {t_code + 100p} {vdd*(1 - b7)})
vb6 b6_in 0 pwl(0 {vdd*b6} {t_code} {vdd*b6} {t_code + 100p} {vdd*(1 - b6)})
vb5 b5_in 0 pwl(0 {vdd*b5} {t_code} {vdd*b5} {t_code + 100p} {vdd*(1 - b5)})
vb4 b4_in 0 pwl(0 {vdd*b4} {t_code} {vdd*b4} {t_code + 100p} {vdd*(1 - b4)})
vb3 b3_in 0 pwl(0 {vdd*b3} {t_code} {vdd*b3} {t_code + 100p} {vdd*(1 - b3)})
vb2 b2_in 0 pwl(0 {vdd*b2} {t_code} {vdd*b2} {t_code + 100p} {vdd*(1 - b2)})
vb1 b1_in 0 pwl(0 {vdd*b1} {t_code} {vdd*b1} {t_code + 100p} {vdd*(1 - b1)})
vb0 b0_in 0 pwl(0 {vdd*b0} {t_code} {vdd*b0} {t_code + 100p} {vdd*(1 - b0)})
xb9 b9_in b9 vdd driver
xb8 b8_in b8 vdd driver
xb7 b7_in b7 vdd driver
xb6 b6_in b6 vdd driver
xb5 b5_in b5 vdd driver
xb4 b4_in b4 vdd driver
xb3 b3_in b3 vdd driver
xb2 b2_in b2 vdd driver
xb1 b1_in b1 vdd driver
xb0 b0_in b0 vdd driver

* P-side dummy low
vdummy dummy_in 0 {vdd}
xdummy dummy_in dummy vdd driver

xswitch vin sample gate vdd 0 sample_switch
xdac top vin gate sample track b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 dummy vcm vrefp vrefn vdd 0 cdac

* comparator wiring and input gate
ccomparator top 0 20f
xinput vdd top vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1

.options method=gear reltol=1e-4
* no operating point at ss_cold, vin 0.2 V, without a shunt; 1 Tohm draws at most 1.3 pA
.options rshunt=1e12
.save v(top) v(gate) v(vin) v(sample) v(track) v(vdd) v(vrefp) v(vrefn) v(vcm)
.save v(b9) v(b8) v(b7) v(b6) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0) v(dummy)
.save v(xswitch.sample_bar) v(xswitch.pull) v(xswitch.bottom_hold) v(xswitch.hold_stack) v(xswitch.hold_bar) v(xswitch.hold_late) v(xswitch.pull_stack) v(xswitch.delay1) v(xswitch.delay2) v(xswitch.boot_top) v(xswitch.boot_bottom) v(xswitch.pass_gate)
.save v(xdac.delay1) v(xdac.delay2) v(xdac.late_bar) v(xdac.sample_late) v(xdac.enable_middle) v(xdac.enable) v(xdac.enable_bar) v(xdac.pfoot) v(xdac.nhead)
.save v(xdac.slow) v(xdac.startbar_middle) v(xdac.start_bar) v(xdac.track_bar) v(xdac.start_middle) v(xdac.start)
.save v(xdac.bar512) v(xdac.pready512_middle) v(xdac.pready512) v(xdac.pgate512) v(xdac.nready512_middle) v(xdac.nready512) v(xdac.ngate512) v(xdac.plate512)
.save v(xdac.bar256) v(xdac.pready256_middle) v(xdac.pready256) v(xdac.pgate256) v(xdac.nready256_middle) v(xdac.nready256) v(xdac.ngate256) v(xdac.plate256)
.save v(xdac.bar128) v(xdac.pready128_middle) v(xdac.pready128) v(xdac.pgate128) v(xdac.nready128_middle) v(xdac.nready128) v(xdac.ngate128) v(xdac.plate128)
.save v(xdac.bar64) v(xdac.pready64_middle) v(xdac.pready64) v(xdac.pgate64) v(xdac.nready64_middle) v(xdac.nready64) v(xdac.ngate64) v(xdac.plate64)
.save v(xdac.bar32) v(xdac.pready32_middle) v(xdac.pready32) v(xdac.pgate32) v(xdac.nready32_middle) v(xdac.nready32) v(xdac.ngate32) v(xdac.plate32)
.save v(xdac.bar16) v(xdac.pready16_middle) v(xdac.pready16) v(xdac.pgate16) v(xdac.nready16_middle) v(xdac.nready16) v(xdac.ngate16) v(xdac.plate16)
.save v(xdac.bar8) v(xdac.pready8_middle) v(xdac.pready8) v(xdac.pgate8) v(xdac.nready8_middle) v(xdac.nready8) v(xdac.ngate8) v(xdac.plate8)
.save v(xdac.bar4) v(xdac.pready4_middle) v(xdac.pready4) v(xdac.pgate4) v(xdac.nready4_middle) v(xdac.nready4) v(xdac.ngate4) v(xdac.plate4)
.save v(xdac.bar2) v(xdac.pready2_middle) v(xdac.pready2) v(xdac.pgate2) v(xdac.nready2_middle) v(xdac.nready2) v(xdac.ngate2) v(xdac.plate2)
.save v(xdac.bar1) v(xdac.pready1_middle) v(xdac.pready1) v(xdac.pgate1) v(xdac.nready1_middle) v(xdac.nready1) v(xdac.ngate1) v(xdac.plate1)
.save v(xdac.bardummy) v(xdac.preadydummy_middle) v(xdac.preadydummy) v(xdac.pgatedummy) v(xdac.nreadydummy_middle) v(xdac.nreadydummy) v(xdac.ngatedummy) v(xdac.platedummy)

.csparam t_hold={t_hold} t_settle={t_settle} t_final={t_final} stop={t_final + 1n}
.csparam half={vdd/2} lsb_side={lsb_side} carray={carray} cpar={cpar} high_units={high_units}
.csparam vin_level={vin} vrefp_level={vrefp} vrefn_level={vrefn}

.control
tran 20p $&stop

meas tran top_hold find v(top) at=$&t_hold
meas tran top_settle find v(top) at=$&t_settle
meas tran top_final find v(top) at=$&t_final
let gate_vin = v(gate) - v(vin)
meas tran gate_drive find gate_vin at=$&t_hold

* gate line as switches close
meas tran gate_at_vrefp find v(gate) when v(xdac.pgate512)=$&half fall=1
meas tran gate_at_vrefn find v(gate) when v(xdac.ngate128)=$&half rise=1

* gate line as switches open
meas tran gate_at_vrefp_open find v(gate) when v(xdac.pgate128)=$&half rise=1
meas tran gate_at_vrefn_open find v(gate) when v(xdac.ngate512)=$&half fall=1

let top_ideal = top_hold + carray/(carray + cpar)*(high_units*(vrefp_level - vin_level) + (1024 - high_units)*(vrefn_level - vin_level))/1024
let settle_error_lsb = abs(top_settle - top_final)/lsb_side
let static_error_lsb = abs(top_final - top_ideal)/lsb_side
let top_v = top_settle
print top_ideal settle_error_lsb static_error_lsb top_v

* stress rows: name, drain, gate, source, body, then 1 for NMOS or -1 for PMOS
define larger(a, b) (a + b + abs(a - b))/2
define pair(a, b) vecmax(abs(a - b))
let stress = 0
let reverse = 0
let forward = 0
let field = 0
let outer = 0

foreach word b9 512 b8 256 b7 128 b6 64 b5 32 b4 16 b3 8 b2 4 b1 2 b0 1 dummy dummy none shared
  let outer = outer + 1
  if outer = 1
    set bit = $word
  end
  if outer = 2
    set group = $word
    set table = ( )

    * one cdac group
    strcmp shared $bit none
    if $shared ne 0
      set table = ( mpbit v(xdac.bar{$group}) v($bit) v(vdd) v(vdd) -1 )
      set table = ( $table mnbit v(xdac.bar{$group}) v($bit) 0 0 1 )
      set table = ( $table mppreadya v(xdac.pready{$group}_middle) v(xdac.bar{$group}) v(vdd) v(vdd) -1 )
      set table = ( $table mppreadyb v(xdac.pready{$group}) v(xdac.ngate{$group}) v(xdac.pready{$group}_middle) v(vdd) -1 )
      set table = ( $table mnpreadyb v(xdac.pready{$group}) v(xdac.ngate{$group}) 0 0 1 )
      set table = ( $table mnpreadya v(xdac.pready{$group}) v(xdac.bar{$group}) 0 0 1 )
      set table = ( $table mppgatea v(xdac.pgate{$group}) v(xdac.pready{$group}) v(vdd) v(vdd) -1 )
      set table = ( $table mppgateb v(xdac.pgate{$group}) v(xdac.enable) v(vdd) v(vdd) -1 )
      set table = ( $table mnpgate v(xdac.pgate{$group}) v(xdac.pready{$group}) v(xdac.pfoot) 0 1 )
      set table = ( $table mpnreadya v(xdac.nready{$group}) v(xdac.bar{$group}) v(vdd) v(vdd) -1 )
      set table = ( $table mpnreadyb v(xdac.nready{$group}) v(xdac.pgate{$group}) v(vdd) v(vdd) -1 )
      set table = ( $table mnnreadyb v(xdac.nready{$group}) v(xdac.pgate{$group}) v(xdac.nready{$group}_middle) 0 1 )
      set table = ( $table mnnreadya v(xdac.nready{$group}_middle) v(xdac.bar{$group}) 0 0 1 )
      set table = ( $table mpngate v(xdac.ngate{$group}) v(xdac.nready{$group}) v(xdac.nhead) v(vdd) -1 )
      set table = ( $table mnngatea v(xdac.ngate{$group}) v(xdac.nready{$group}) 0 0 1 )
      set table = ( $table mnngateb v(xdac.ngate{$group}) v(xdac.enable_bar) 0 0 1 )
      set table = ( $table mvin v(vin) v(gate) v(xdac.plate{$group}) 0 1 )
      set table = ( $table mvrefp v(vrefp) v(xdac.pgate{$group}) v(xdac.plate{$group}) v(vdd) -1 )
      set table = ( $table mvrefn v(xdac.plate{$group}) v(xdac.ngate{$group}) v(vrefn) 0 1 )
      set prefix = xdac.
    end

    * shared devices and sample switch
    if $shared eq 0
      set group = ""
      set table = ( xdac.mpdelay1 v(xdac.delay1) v(sample) v(vdd) v(vdd) -1 )
      set table = ( $table xdac.mndelay1 v(xdac.delay1) v(sample) 0 0 1 )
      set table = ( $table xdac.mpdelay2 v(xdac.delay2) v(xdac.delay1) v(vdd) v(vdd) -1 )
      set table = ( $table xdac.mndelay2 v(xdac.delay2) v(xdac.delay1) 0 0 1 )
      set table = ( $table xdac.mpdelay3 v(xdac.late_bar) v(xdac.delay2) v(vdd) v(vdd) -1 )
      set table = ( $table xdac.mndelay3 v(xdac.late_bar) v(xdac.delay2) 0 0 1 )
      set table = ( $table xdac.mplate v(xdac.sample_late) v(xdac.late_bar) v(vdd) v(vdd) -1 )
      set table = ( $table xdac.mnlate v(xdac.sample_late) v(xdac.late_bar) 0 0 1 )
      set table = ( $table xdac.mpenablea v(xdac.enable_middle) v(sample) v(vdd) v(vdd) -1 )
      set table = ( $table xdac.mpenableb v(xdac.enable) v(xdac.sample_late) v(xdac.enable_middle) v(vdd) -1 )
      set table = ( $table xdac.mnenableb v(xdac.enable) v(xdac.sample_late) 0 0 1 )
      set table = ( $table xdac.mnenablea v(xdac.enable) v(sample) 0 0 1 )
      set table = ( $table xdac.mpenablebar v(xdac.enable_bar) v(xdac.enable) v(vdd) v(vdd) -1 )
      set table = ( $table xdac.mnenablebar v(xdac.enable_bar) v(xdac.enable) 0 0 1 )
      set table = ( $table xdac.mfoot v(xdac.pfoot) v(xdac.enable) 0 0 1 )
      set table = ( $table xdac.mhead v(xdac.nhead) v(xdac.enable_bar) v(vdd) v(vdd) -1 )
      set table = ( $table xdac.mpslow v(xdac.slow) v(sample) v(vdd) v(vdd) -1 )
      set table = ( $table xdac.mnslow v(xdac.slow) v(sample) 0 0 1 )
      set table = ( $table xdac.mpstartbara v(xdac.start_bar) v(xdac.slow) v(vdd) v(vdd) -1 )
      set table = ( $table xdac.mpstartbarb v(xdac.start_bar) v(sample) v(vdd) v(vdd) -1 )
      set table = ( $table xdac.mnstartbarb v(xdac.start_bar) v(sample) v(xdac.startbar_middle) 0 1 )
      set table = ( $table xdac.mnstartbara v(xdac.startbar_middle) v(xdac.slow) 0 0 1 )
      set table = ( $table xdac.mptrackbar v(xdac.track_bar) v(track) v(vdd) v(vdd) -1 )
      set table = ( $table xdac.mntrackbar v(xdac.track_bar) v(track) 0 0 1 )
      set table = ( $table xdac.mpstarta v(xdac.start_middle) v(xdac.start_bar) v(vdd) v(vdd) -1 )
      set table = ( $table xdac.mpstartb v(xdac.start) v(xdac.track_bar) v(xdac.start_middle) v(vdd) -1 )
      set table = ( $table xdac.mnstartb v(xdac.start) v(xdac.track_bar) 0 0 1 )
      set table = ( $table xdac.mnstarta v(xdac.start) v(xdac.start_bar) 0 0 1 )
      set table = ( $table xdac.mtop v(top) v(track) v(vcm) 0 1 )
      set table = ( $table xdac.mtopstart v(top) v(xdac.start) v(vcm) 0 1 )
      set table = ( $table xswitch.mpinv v(xswitch.sample_bar) v(sample) v(vdd) v(vdd) -1 )
      set table = ( $table xswitch.mninv v(xswitch.sample_bar) v(sample) 0 0 1 )
      set table = ( $table xswitch.mpbuf v(xswitch.pull) v(xswitch.sample_bar) v(vdd) v(vdd) -1 )
      set table = ( $table xswitch.mnbuf v(xswitch.pull_stack) v(xswitch.sample_bar) 0 0 1 )
      set table = ( $table xswitch.mnlate v(xswitch.pull) v(xswitch.hold_late) v(xswitch.pull_stack) 0 1 )
      set table = ( $table xswitch.mpholdbar v(xswitch.hold_bar) v(xswitch.bottom_hold) v(vdd) v(vdd) -1 )
      set table = ( $table xswitch.mnholdbar v(xswitch.hold_bar) v(xswitch.bottom_hold) 0 0 1 )
      set table = ( $table xswitch.mpholdlate v(xswitch.hold_late) v(xswitch.hold_bar) v(vdd) v(vdd) -1 )
      set table = ( $table xswitch.mnholdlate v(xswitch.hold_late) v(xswitch.hold_bar) 0 0 1 )
      set table = ( $table xswitch.mpdelay1 v(xswitch.delay1) v(xswitch.pull) v(vdd) v(vdd) -1 )
      set table = ( $table xswitch.mndelay1 v(xswitch.delay1) v(xswitch.pull) 0 0 1 )
      set table = ( $table xswitch.mpdelay2 v(xswitch.delay2) v(xswitch.delay1) v(vdd) v(vdd) -1 )
      set table = ( $table xswitch.mndelay2 v(xswitch.delay2) v(xswitch.delay1) 0 0 1 )
      set table = ( $table xswitch.mpholda v(xswitch.bottom_hold) v(sample) v(vdd) v(vdd) -1 )
      set table = ( $table xswitch.mpholdb v(xswitch.bottom_hold) v(xswitch.delay2) v(vdd) v(vdd) -1 )
      set table = ( $table xswitch.mnholda v(xswitch.hold_stack) v(sample) 0 0 1 )
      set table = ( $table xswitch.mnholdb v(xswitch.bottom_hold) v(xswitch.delay2) v(xswitch.hold_stack) 0 1 )
      set table = ( $table xswitch.mcascode v(gate) v(vdd) v(xswitch.pull) 0 1 )
      set table = ( $table xswitch.mcharge v(xswitch.boot_top) v(gate) v(vdd) v(xswitch.boot_top) -1 )
      set table = ( $table xswitch.mpass v(gate) v(xswitch.pass_gate) v(xswitch.boot_top) v(xswitch.boot_top) -1 )
      set table = ( $table xswitch.minput v(vin) v(gate) v(xswitch.boot_bottom) 0 1 )
      set table = ( $table xswitch.mdischarge v(xswitch.boot_bottom) v(xswitch.bottom_hold) 0 0 1 )
      set table = ( $table xswitch.mrelease v(xswitch.pass_gate) v(xswitch.pull) v(vdd) v(vdd) -1 )
      set table = ( $table xswitch.mstart v(xswitch.pass_gate) v(xswitch.pull) v(xswitch.boot_bottom) 0 1 )
      set table = ( $table xswitch.mfollow v(xswitch.pass_gate) v(gate) v(xswitch.boot_bottom) 0 1 )
      set prefix = ""
    end

    foreach entry $table
      let field = field + 1
      if field = 1
        set name = $entry
      end
      if field = 2
        let d = $entry
      end
      if field = 3
        let g = $entry
      end
      if field = 4
        let s = $entry
      end
      if field = 5
        let b = $entry
      end
      if field = 6
        let kind = $entry
        let device_stress = larger(larger(pair(g, s), pair(g, d)), pair(d, s))
        let device_reverse = larger(vecmax(kind*(d - b)), vecmax(kind*(s - b)))
        let device_forward = larger(vecmax(kind*(b - d)), vecmax(kind*(b - s)))
        echo "stress $prefix$name$group $&device_stress reverse $&device_reverse forward $&device_forward"
        let stress = larger(stress, device_stress)
        let reverse = larger(reverse, device_reverse)
        let forward = larger(forward, device_forward)
        let field = 0
      end
    end
    let outer = 0
  end
end

echo "max_stress_v = $&stress"
echo "junction_reverse_v = $&reverse"
echo "junction_forward_v = $&forward"
.endc
.end

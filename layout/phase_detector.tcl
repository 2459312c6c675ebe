set out build/layout
set scratch $out/phase_detector.defs
file mkdir $out $scratch
drc off
snap internal
load phase_detector -silent
cellname filepath phase_detector $out
source layout/common.tcl

set axis 72.0
set width 144.0
set slot 0.6
# mirror pairs
set pairs {ina inb a b a1 b1 c d c1 d1 up dn s1 s3 s2 s4}
set gap 0.45
set railw 1.2

# gate contact on the channel side, no gate via: on narrow devices the generator's lands
# within 0.22 um of the diffusion vias, which are moved out there, clear of the gate's metal1
set narrow 0.5
proc options {type w dummy} {
    set side [expr {$type eq "sg13_lv_nmos" ? "botc" : "topc"}]
    if {$dummy} {
        set side [expr {$type eq "sg13_lv_nmos" ? "topc" : "botc"}]
        return [list $side 0 viagate 0 viasrc 0 viadrn 0]
    }
    if {$w < $::narrow} {return [list $side 0 viagate 0 viasrc 0 viadrn 0]}
    return [list $side 0 viagate 0]
}

# device at the origin
proc generate {name type w l nf dummy} {
    set s [generated $name $type $w $l $nf [options $type $w $dummy]]
    # extent less own n-well
    lassign [bounds $s {} nwell] x0 y0 x1 y1
    lassign [bounds $s] fx fy
    set diffc [expr {[dict exists $s ndiffc] ? [dict get $s ndiffc] : [dict get $s pdiffc]}]
    return [list $x0 $y0 $x1 $y1 [centres $diffc] [centres [dict get $s polycont]] $fx $fy]
}

set widths [dict create]
proc measure {type w l nf dummy} {
    set key [list $type $w $l $nf $dummy]
    if {![dict exists $::widths $key]} {
        set g [generate probe $type $w $l $nf $dummy]
        select cell probe
        delete
        dict set ::widths $key [expr {[lindex $g 2] - [lindex $g 0]}]
    }
    return [dict get $::widths $key]
}

# gate via clear of diffusion vias
set reach 0.35

# gates face the channel
proc mos {name type w l nf edge x y cols gates sdch gch} {
    set dummy [expr {$cols eq "dummy"}]
    lassign [generate $name $type $w $l $nf $dummy] x0 y0 x1 y1 columns gatelist fx fy
    set dir [expr {$type eq "sg13_lv_nmos" ? 1 : -1}]
    if {$dummy} {set dir [expr {-$dir}]}
    # gate via outside the extent
    set extra [expr {$::reach + 0.1}]
    if {$dir < 0} {set bottom [expr {$y0 - $extra}]} {set bottom $y0}
    set ox [expr {$edge eq "l" ? $x - $x0 : $x - $x1}]
    set oy [expr {$y - $bottom}]
    select cell $name
    move to [format %.3fum [expr {$ox + $fx}]] [format %.3fum [expr {$oy + $fy}]]
    if {$dummy} {
        # dummy tied in one block
        set rail [expr {$type eq "sg13_lv_nmos" ? "vss@rail_vss" : "vdd@rail_vdd"}]
        set cy [expr {$oy + [lindex $columns 0 1]}]
        set gy [expr {$oy + [lindex $gatelist 0 1]}]
        set vy [expr {$gy + $dir * $::reach}]
        paint_um metal1 [expr {$ox + [lindex $columns 0 0] - 0.15}] [expr {min($cy, $vy - 0.15)}] \
            [expr {$ox + [lindex $columns end 0] + 0.15}] [expr {max($cy, $vy + 0.15)}]
        set gx [expr {$ox + [lindex $gatelist 0 0]}]
        paint_um metal2 [expr {$gx - 0.1}] [expr {$vy - 0.15}] [expr {$gx + 0.1}] [expr {$vy + 0.15}]
        lappend ::cuts [list via1 $gx $vy]
        stub $rail - $gx $vy
    } else {
        if {[llength $columns] != [llength $cols]} {error "$name: [llength $columns] columns"}
        foreach c $columns net $cols {
            set cx [expr {$ox + [lindex $c 0]}]
            set cy [expr {$oy + [lindex $c 1]}]
            # contact metal1 under 0.09 um2
            if {$w < $::narrow} {
                set vy [expr {$cy - $dir * 0.25}]
                paint_um metal1 [expr {$cx - 0.15}] [expr {min($cy, $vy - 0.15)}] \
                    [expr {$cx + 0.15}] [expr {max($cy, $vy + 0.15)}]
                paint_um metal2 [expr {$cx - 0.1}] [expr {$vy - 0.15}] [expr {$cx + 0.1}] [expr {$vy + 0.15}]
                lappend ::cuts [list via1 $cx $vy]
                set cy $vy
            }
            stub $net $sdch $cx $cy
        }
        if {[llength $gates] == 1} {set gates [lrepeat [llength $gatelist] $gates]}
        foreach g $gatelist net $gates {
            set gx [expr {$ox + [lindex $g 0]}]
            set gy [expr {$oy + [lindex $g 1]}]
            set vy [expr {$gy + $dir * $::reach}]
            paint_um metal1 [expr {$gx - 0.13}] [expr {min($gy - $dir * 0.08, $vy - 0.15)}] \
                [expr {$gx + 0.13}] [expr {max($gy - $dir * 0.08, $vy + 0.15)}]
            paint_um metal2 [expr {$gx - 0.1}] [expr {$vy - 0.15}] [expr {$gx + 0.1}] [expr {$vy + 0.15}]
            lappend ::cuts [list via1 $gx $vy]
            stub $net $gch $gx $vy
        }
    }
    set top [expr {$dir > 0 ? $oy + $y1 + $extra : $oy + $y1}]
    return $top
}

# left half; the right mirrors it with a and b exchanged. Buffers split in mirrored halves
# are merged by LVS. A last number shifts a device out, clearing the gate stub across.
set plan {
    trunk hold
    dev {S1 sg13_lv_pmos 0.3 0.13 2 {vdd@rail_vdd s1 hold} {a b} 0.2}
        {S3 sg13_lv_nmos 0.15 0.3 2 {hold s2 vss@rail_vss} {a b}}
    trunk s1
    trunk s2
    dev {S11 sg13_lv_pmos 0.15 0.13 1 {s2 hold} b}
        {S9 sg13_lv_nmos 0.15 0.13 1 {s1 hold} a 0.45}
    trunk k
    dev {K1 sg13_lv_pmos 0.3 0.13 1 {k vdd@rail_vdd} hold}
        {K2 sg13_lv_nmos 0.15 0.13 1 {k vss@rail_vss} hold}
    dev {K3 sg13_lv_pmos 1 0.13 1 {s vdd@rail_vdd} k}
        {K4 sg13_lv_nmos 0.5 0.13 1 {s vss@rail_vss} k}
    trunk s
    trunk a
    trunk ina
    dev {AP1 sg13_lv_pmos 1.6 0.39 1 dummy -}
        {AN1 sg13_lv_nmos 1.6 0.39 1 dummy -}
    dev {A1 sg13_lv_pmos 1.6 0.39 1 {a vdd@rail_vdd} ina}
        {A3 sg13_lv_nmos 1.6 0.39 1 {a1 a} ina}
    dev {AP2 sg13_lv_pmos 1.6 0.39 1 dummy -}
        {AN2 sg13_lv_nmos 1.6 0.39 1 dummy -}
    dev {A2 sg13_lv_pmos 0.3 0.13 1 {vdd@rail_vdd a} cal}
        {A4 sg13_lv_nmos 0.3 0.5 1 {vss@rail_vss a1} cal}
    trunk c
    dev {C1 sg13_lv_pmos 1 0.13 2 {vdd@rail_vdd c vdd@rail_vdd} {a s}}
        {C3 sg13_lv_nmos 1 0.13 4 {vss@rail_vss c1 c c1 vss@rail_vss} {s a a s}}
    dev {U1 sg13_lv_pmos 1 0.13 2 {vdd@rail_vdd up vdd@rail_vdd} c}
        {U2 sg13_lv_nmos 1 0.13 1 {up vss@rail_vss} c}
}
set twins {S1 S5 S3 S7 S11 S12 S9 S10 K1 K1R K2 K2R K3 K3R K4 K4R
    AP1 BP1 AN1 BN1 A1 B1 A3 B3 AP2 BP2 AN2 BN2 A2 B2 A4 B4 C1 D1 C3 D3 U1 V1 U2 V2}

# slot x from measured widths
set cursor [expr {$gap}]
set slots {}
set trunkx [dict create]
set list $plan
while {[llength $list]} {
    if {[lindex $list 0] eq "trunk"} {
        dict set trunkx [lindex $list 1] [expr {$axis - $cursor - 0.3}]
        set cursor [expr {$cursor + 0.75}]
        set list [lrange $list 2 end]
        continue
    }
    set size 0
    foreach d [lrange $list 1 2] {
        lassign $d name type w l nf cols gates shift
        if {$shift eq ""} {set shift 0}
        set size [expr {max($size, $shift + [measure $type $w $l $nf [expr {$cols eq "dummy"}]])}]
    }
    lappend slots [list $cursor [lindex $list 1] [lindex $list 2]]
    set cursor [expr {$cursor + $size + $gap}]
    set list [lrange $list 3 end]
}
set outer [expr {$axis - $cursor}]

set stubs {}
set cuts {}
set track [dict create]
set trunks {}
set twin [dict create {*}$twins]

proc row {which y sdch gch} {
    set top $y
    foreach s $::slots {
        set inner [lindex $s 0]
        lassign [lindex $s $which] name type w l nf cols gates shift
        if {$shift ne ""} {set inner [expr {$inner + $shift}]}
        set t [mos $name $type $w $l $nf r [expr {$::axis - $inner}] $y $cols $gates $sdch $gch]
        if {$cols ne "dummy"} {
            set cols [swap [lreverse $cols]]
            set gates [swap [lreverse $gates]]
        }
        mos [dict get $::twin $name] $type $w $l $nf l [expr {$::axis + $inner}] $y $cols $gates $sdch $gch
        set top [expr {max($top, $t)}]
    }
    return $top
}

# vss rail and ties
vss_rail

# channel 1 for nmos diffusions
set top [channel ch1 [expr {$railw + 0.2}] {
    {up dn} {c1 d1} {c d} {a1 b1} {a b} s k {s2 s4} {s1 s3} hold
}]
set rown [expr {$top + 0.6}]
set top [row 2 $rown ch1 ch2]

# a and b cross the axis on neighbouring tracks, each with a cal track on its other side
set top [channel ch2 [expr {$top + 0.4}] {
    hold k {ina inb} s cal a b shield {c d}
}]
set rowp [expr {$top + 0.6}]
set top [row 1 $rowp ch3 ch2]

# channel 3 for pmos diffusions
set top [channel ch3 [expr {$top + 0.4}] {
    hold {s1 s3} {s2 s4} k s {a b} {c d} {up dn}
}]
set vddy [expr {$top + 0.4 + $railw / 2}]
vdd_rail $vddy
paint_um nwell 0 [expr {$rowp - 0.4}] $width [expr {$vddy + $railw / 2 + 0.4}]
set height [expr {$vddy + $railw / 2 + 0.6}]

# metal3 trunks and edge ports
proc trunk {net x channels {port ""}} {
    lappend ::trunks [list $net $x $channels $port]
}
set joins {
    hold {ch1 ch2 ch3} s1 {ch1 ch3} s2 {ch1 ch3} k {ch1 ch2 ch3} s {ch1 ch2 ch3}
    a {ch1 ch2 ch3} ina {ch2} c {ch1 ch2 ch3}
}
foreach {net channels} $joins {
    set port [expr {$net eq "ina" ? "top" : ""}]
    set x [dict get $trunkx $net]
    trunk $net $x $channels $port
    trunk [swap $net] [expr {2 * $axis - $x}] $channels $port
}
trunk cal $axis {ch2} top
trunk shield $axis {ch2}
trunk up 47.2 {ch1 ch3} bottom
trunk dn 96.8 {ch1 ch3} bottom
if {$outer < 47.2 + 0.6} {error "devices reach the up pin: $outer"}

# painting rule checks
set segments [stub_segments]
set stacks [trunk_stacks]
set conflicts [expr {[stub_conflicts $segments] + [stack_conflicts $segments $stacks]}]
set extent [extents [concat $segments $stacks]]
set span [concat [dict get $extent ch2 a] [dict get $extent ch2 b]]
foreach net {cal shield} {
    dict set extent ch2 $net [list [tcl::mathfunc::min {*}$span] [tcl::mathfunc::max {*}$span]]
}
incr conflicts [track_conflicts $extent]
puts "conflicts $conflicts"

# metal before vias
paint_tracks $extent
paint_stubs $segments
foreach t $trunks {
    lassign $t net x channels port
    set ys [trunk_landings $net $x $channels]
    set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.25}]
    set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
    if {$port eq "top"} {set y1 $height}
    if {$port eq "bottom"} {set y0 0}
    paint_um metal3 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1
}
paint_cuts

# port labels
set ports {}
foreach t $trunks {
    lassign $t net x channels port
    if {$port eq ""} continue
    set y0 [expr {$port eq "top" ? $height - 0.3 : 0}]
    box_um [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] [expr {$y0 + 0.3}]
    label $net c metal3
    lappend ports [format "%-4s metal3 x %.3f, y %.3f to %.3f" $net $x $y0 [expr {$y0 + 0.3}]]
}
label_rails $vddy
foreach p $ports {puts "port $p"}
puts [format "size %.3f x %.3f, devices from x %.3f to %.3f" $width $height $outer [expr {2 * $axis - $outer}]]

write_leaf phase_detector

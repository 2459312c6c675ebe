set out build/layout
set scratch $out/comparator.defs
file mkdir $out $scratch
drc off
snap internal
load comparator -silent
cellname filepath comparator $out
source layout/common.tcl

set axis 36.0
set width 72.0
set slot 0.6
# mirror pairs
set pairs {xp xn sp sn outp outn cp cn rp rn q qb inp inn bp bn rail_bp rail_bn}

# transistor, vias off; xa c, l or r puts the centre, left or right edge at x, the bottom at y;
# "-" leaves a column or gate unwired
proc mos {name type w l nf xa x y cols gates sdch gch {up ""}} {
    set nmos [string match *nmos $type]
    if {$up eq ""} {set up $nmos}
    # over l 0.13 the generator puts a narrow gate's contact within 0.14 of the
    # widened diffusion, so those gates get their own
    set own [expr {$w < 0.3 && $l > 0.13}]
    set options {viasrc 0 viadrn 0 viagate 0}
    if {$own} {
        lappend options topc 0 botc 0
    } elseif {$up} {
        lappend options botc 0
    } else {
        lappend options topc 0
    }
    set s [generated $name $type $w $l $nf $options]
    lassign [bounds $s] x0 y0 x1 y1
    lassign [bounds $s {ndiff pdiff ndiffc pdiffc}] - dy0 - dy1
    set diff [expr {$nmos ? "ndiffc" : "pdiffc"}]
    set columns [centres [dict get $s $diff]]
    switch $xa {
        c {set ox [expr {$x - ($x0 + $x1) / 2.0}]}
        l {set ox [expr {$x - $x0}]}
        r {set ox [expr {$x - $x1}]}
    }
    set oy [expr {$y - $y0}]
    select cell $name
    move to [format %.3fum [expr {$ox + $x0}]] [format %.3fum [expr {$oy + $y0}]]
    if {[llength $columns] != [llength $cols]} {error "$name: [llength $columns] columns"}
    # up puts gates above
    set d [expr {$up ? 1 : -1}]
    if {$own} {
        set gatelist {}
        set edge [expr {$up ? $dy1 : $dy0}]
        foreach g [centres [dict get $s [expr {$nmos ? "nmos" : "pmos"}]]] {
            set gx [expr {$ox + [lindex $g 0]}]
            set gy [expr {$oy + $edge + 0.23 * $d}]
            paint_um poly [expr {$gx - $l / 2.0}] [expr {min($gy - 0.15, $oy + $edge)}] \
                [expr {$gx + $l / 2.0}] [expr {max($gy + 0.15, $oy + $edge)}]
            paint_um polycont [expr {$gx - 0.08}] [expr {$gy - 0.08}] [expr {$gx + 0.08}] [expr {$gy + 0.08}]
            lappend gatelist [list [lindex $g 0] [expr {$gy - $oy}]]
        }
    } else {
        set gatelist [centres [dict get $s polycont]]
    }
    foreach c $columns net $cols {
        set cx [expr {$ox + [lindex $c 0]}]
        set cy [expr {$oy + [lindex $c 1]}]
        # islands grown to 0.09 um2
        paint_um metal1 [expr {$cx - 0.13}] [expr {min($cy - 0.3 * $d, $cy + 0.08 * $d)}] \
            [expr {$cx + 0.13}] [expr {max($cy - 0.3 * $d, $cy + 0.08 * $d)}]
        if {$net eq "-"} continue
        set cy [expr {$cy - 0.1 * $d}]
        lappend ::pads [list $cx $cy]
        stub $net $sdch $cx $cy
    }
    if {[llength $gates] == 1} {set gates [lrepeat [llength $gatelist] $gates]}
    foreach g $gatelist net $gates {
        set gx [expr {$ox + [lindex $g 0]}]
        if {[dict exists $::gateshift $name]} {set gx [expr {$gx + [dict get $::gateshift $name]}]}
        set gy [expr {$oy + [lindex $g 1]}]
        # gate via moved clear
        paint_um metal1 [expr {$gx - 0.13}] [expr {min($gy - 0.08 * $d, $gy + 0.3 * $d)}] \
            [expr {$gx + 0.13}] [expr {max($gy - 0.08 * $d, $gy + 0.3 * $d)}]
        set gy [expr {$gy + 0.15 * $d}]
        if {$net eq "-"} continue
        lappend ::pads [list $gx $gy]
        stub $net $gch $gx $gy
    }
    set ::last [list [expr {$ox + $x0}] [expr {$oy + $y0}] [expr {$ox + $x1}] [expr {$oy + $y1}]]
    dict set ::geometry $name $::last
    lappend ::placed [concat $name $::last]
}

# mirrored rows from inner
proc side_row {devices inner gap y sdch gch} {
    set x $inner
    foreach d $devices {
        lassign $d name twin type w l nf cols gates
        mos $name $type $w $l $nf r [expr {$::axis - $x}] $y $cols $gates $sdch $gch
        set size [expr {[lindex $::last 2] - [lindex $::last 0]}]
        mos $twin $type $w $l $nf l [expr {$::axis + $x}] $y \
            [swap [lreverse $cols]] [swap [lreverse $gates]] $sdch $gch
        set x [expr {$x + $size + $gap}]
    }
    return $x
}

# shared devices from the axis
proc shared_row {centre left right gap y sdch gch} {
    lassign $centre name type w l nf cols gates
    mos $name $type $w $l $nf c $::axis $y $cols $gates $sdch $gch
    set x0 [lindex $::last 0]
    set x1 [lindex $::last 2]
    foreach d $left {
        lassign $d name type w l nf cols gates
        mos $name $type $w $l $nf r [expr {$x0 - $gap}] $y $cols $gates $sdch $gch
        set x0 [lindex $::last 0]
    }
    foreach d $right {
        lassign $d name type w l nf cols gates
        mos $name $type $w $l $nf l [expr {$x1 + $gap}] $y $cols $gates $sdch $gch
        set x1 [lindex $::last 2]
    }
    return [expr {max($::axis - $x0, $x1 - $::axis)}]
}

proc top_of {from} {
    set top 0
    foreach p [lrange $::placed $from end] {set top [expr {max($top, [lindex $p 4])}]}
    return $top
}

set stubs {}
set pads {}
# tail gate via clear of eval
set gateshift [dict create XTAIL 0.75]
set geometry [dict create]
set placed {}
set track [dict create]
set trunks {}
set reaches {}

# vss rail and ties
set railw 1.2
vss_rail

# channel 1 for nmos diffusions
set ch1 [expr {$railw + 0.3}]
set top [channel ch1 $ch1 {
    {xp xn} {sp sn} {rp rn} {q qb} {outp outn} evalb rst calb doneb dn2 late1 late2 done stop run dec
}]

set rown [expr {$top + 0.5}]

# nmos row
set inner 17.5
set rown [expr {$top + 0.5}]
set reach [shared_row {XDN2 sg13_lv_nmos 0.3 0.13 2 {vss@rail_vss dn2 vss@rail_vss} {rp rn}} {
    {XDN1 sg13_lv_nmos 0.3 0.13 1 {doneb dn2} calb}
    {XNS3 sg13_lv_nmos 0.6 0.13 2 {rst - vss@rail_vss} {eval run}}
    {XIE2 sg13_lv_nmos 0.3 0.13 1 {evalb vss@rail_vss} eval}
    {XCI2 sg13_lv_nmos 0.15 0.13 1 {calb vss@rail_vss} cal}
    {XSA3 sg13_lv_nmos 0.15 0.13 2 {vss@rail_vss stop vss@rail_vss} {evalb run}}
    {XRA3 sg13_lv_nmos 0.15 0.13 2 {vss@rail_vss run vss@rail_vss} {done stop}}
} {
    {XDL2 sg13_lv_nmos 0.15 0.5 1 {late1 vss@rail_vss} doneb}
    {XDL4 sg13_lv_nmos 0.15 1 1 {late2 vss@rail_vss} late1}
    {XDL6 sg13_lv_nmos 0.15 1 1 {done vss@rail_vss} late2}
} 1.2 $rown ch1 ch2]
if {$reach > $inner - 0.6} {error "nmos shared gates reach $reach"}
set outer [side_row {
    {XRS1 XRS2 sg13_lv_nmos 0.3 0.13 1 {xp vss@rail_vss} rst}
    {XNI1 XNI2 sg13_lv_nmos 1 0.5 1 {vss@rail_vss sp} xp}
    {XNL1 XNL2 sg13_lv_nmos 2 0.6 1 {sp outp} outn}
    {XNB1 XNB2 sg13_lv_nmos 2 0.13 1 {outp sp} cal}
    {XG4 XG2 sg13_lv_nmos 0.3 0.13 1 {rp vss@rail_vss} outp}
    {XA3 XB3 sg13_lv_nmos 0.3 0.13 2 {q vss@rail_vss q} {rp qb}}
} $inner 0.6 $rown ch1 ch2]
# output inverter outside the latch
mos XO2 sg13_lv_nmos 0.3 0.13 1 l [expr {$axis + $outer + 1.2}] $rown {vss@rail_vss dec} qb ch1 ch2
set top [top_of 0]

# channel 2 for gates
set ch2 [expr {$top + 0.4}]
# mirror-image stack between vss shields, so each net and its twin see the same neighbours
set top [channel ch2 $ch2 {
    cal rst {xp xn} {evalb late1} vss q rp outp outn rn qb shield doneb calb late2 stop run eval done
}]
# upper vss shield on a channel of its own: one track per net and channel
dict set track ch2top vss [tracky ch2 shield]
dict unset track ch2 shield

# pmos row in vdd n-well
set rowp [expr {$top + 0.4}]
set count [llength $placed]
# tail gate up to channel 3, away from rn
set reach [shared_row {XTAIL sg13_lv_pmos 0.3 2 1 {tail vdd@rail_vdd} rst@ch3} {
    {XNS1 sg13_lv_pmos 0.6 0.13 2 {rst vdd@rail_vdd rst} {eval run}}
    {XIE sg13_lv_pmos 0.6 0.13 1 {evalb vdd@rail_vdd} eval}
    {XCI1 sg13_lv_pmos 0.3 0.13 1 {calb vdd@rail_vdd} cal}
    {XSA1 sg13_lv_pmos 0.3 0.13 2 {vdd@rail_vdd - stop} {evalb run}}
    {XRA1 sg13_lv_pmos 0.3 0.13 2 {vdd@rail_vdd - run} {done stop}}
} {
    {XDP1 sg13_lv_pmos 0.3 0.13 3 {doneb vdd@rail_vdd - doneb} {calb rp rn}}
    {XDL1 sg13_lv_pmos 0.15 0.5 1 {late1 vdd@rail_vdd} doneb}
    {XDL3 sg13_lv_pmos 0.15 1 1 {late2 vdd@rail_vdd} late1}
    {XDL5 sg13_lv_pmos 0.15 1 1 {done vdd@rail_vdd} late2}
} 1.2 $rowp ch3 ch2]
if {$reach > $inner - 0.6} {error "pmos shared gates reach $reach"}
set outer [side_row {
    {XPR1 XPR2 sg13_lv_pmos 0.5 0.13 1 {outp vdd@rail_vdd} xp}
    {XPL1 XPL2 sg13_lv_pmos 1.2 0.6 1 {outp cp} outn}
    {XPS1 XPS2 sg13_lv_pmos 0.5 0.13 1 {cp vdd@rail_vdd} cal}
    {XG3 XG1 sg13_lv_pmos 0.3 0.13 1 {rp vdd@rail_vdd} outp}
    {XA1 XB1 sg13_lv_pmos 0.6 0.13 2 {q - vdd@rail_vdd} {qb rp}}
} $inner 0.6 $rowp ch3 ch2]
# XA1 and XB1 stack outwards from q and qb, their rp and rn gate stubs facing those of
# XA3 and XB3, so q never runs beside rn longer than qb beside rp
mos XO1 sg13_lv_pmos 0.6 0.13 1 l [expr {$axis + $outer + 1.2}] $rowp {vdd@rail_vdd dec} qb ch3 ch2
set top [top_of $count]

# channel 3 for pmos diffusions
set ch3 [expr {$top + 0.4}]
set top [channel ch3 $ch3 {
    {outp outn} {cp cn} {rp rn} {q qb} tail evalb rst calb doneb late1 late2 done stop run dec
}]
set vddy [expr {$top + 0.4 + $railw / 2}]
vdd_rail $vddy
set welltop [expr {$vddy + $railw / 2 + 0.4}]
paint_um nwell 0 [expr {$rowp - 0.4}] $width $welltop

# input drain and tail channel
set ch4 [expr {$welltop + 0.3}]
set top [channel ch4 $ch4 {{xp xn} tail}]

# one matched well per input
set gapwell 2.4
set rowi [expr {max($top + 0.3, $welltop + 1.9)}]
proc input_well {side} {
    if {$side eq "p"} {
        lassign {bp rail_bp inp xp {XDUMMY2 XIN1 XDUMMY1} r} body rail in drain names xa
        set x [expr {$::axis - $::gapwell / 2}]
    } else {
        lassign {bn rail_bn inn xn {XDUMMY3 XIN2 XDUMMY4} l} body rail in drain names xa
        set x [expr {$::axis + $::gapwell / 2}]
    }
    set tie $body@$rail
    foreach name $names {
        if {[string match XIN* $name]} {
            mos $name sg13_lv_pmos 2 1 2 $xa $x $::rowi [list $drain tail $drain] $in ch4 ch5 1
        } else {
            mos $name sg13_lv_pmos 2 1 1 $xa $x $::rowi [list $tie $tie] $tie ch4 ch5 1
        }
        # diffusions 0.3 apart, near the inner gate pitch
        set x [expr {$xa eq "r" ? [lindex $::last 0] + 0.32 : [lindex $::last 2] - 0.32}]
        lappend boxes $::last
    }
    set left [tcl::mathfunc::min {*}[lmap b $boxes {lindex $b 0}]]
    set right [tcl::mathfunc::max {*}[lmap b $boxes {lindex $b 2}]]
    set bottom [lindex $::last 1]
    set yt [expr {[lindex $::last 3] + 0.55}]
    dict set ::track $rail $body $yt
    paint_um nsubdiff [expr {$left + 0.5}] [expr {$yt - 0.2}] [expr {$right - 0.5}] [expr {$yt + 0.2}]
    paint_um nsc [expr {$left + 0.6}] [expr {$yt - 0.08}] [expr {$right - 0.6}] [expr {$yt + 0.08}]
    paint_um metal1 [expr {$left + 0.2}] [expr {$yt - 0.15}] [expr {$right - 0.2}] [expr {$yt + 0.15}]
    set well [list $left $bottom $right [expr {$yt + 0.55}]]
    paint_um nwell {*}$well
    return $well
}
set wellp [input_well p]
set welln [input_well n]
puts [format "well bp %.3f x %.3f at %.3f %.3f" [expr {[lindex $wellp 2] - [lindex $wellp 0]}] \
    [expr {[lindex $wellp 3] - [lindex $wellp 1]}] [lindex $wellp 0] [lindex $wellp 1]]
puts [format "well bn %.3f x %.3f at %.3f %.3f" [expr {[lindex $welln 2] - [lindex $welln 0]}] \
    [expr {[lindex $welln 3] - [lindex $welln 1]}] [lindex $welln 0] [lindex $welln 1]]

# channel 5 for input gates
set ch5 [expr {[lindex $wellp 3] + 0.2}]
set top [channel ch5 $ch5 {{inp inn}}]

puts "rows: ch1 $ch1 nmos $rown ch2 $ch2 pmos $rowp ch3 $ch3 vdd $vddy ch4 $ch4 input $rowi ch5 $ch5 top $top"
foreach p $placed {puts [format "%-8s %8.3f %8.3f %8.3f %8.3f" {*}$p]}
foreach s $stubs {puts "stub $s"}

# first-stage capacitors beside wells
proc mim {name w cx cy dir {reach 0}} {
    set a [expr {$w / 2.0}]
    mim_plate $name $w $cx $cy 0.1
    set ix [expr {$cx + $dir * ($a + 2.02 + $reach)}]
    if {$dir > 0} {
        paint_um metal6 [expr {$cx - $a}] [expr {$cy - 0.82}] [expr {$ix + 0.82}] [expr {$cy + 0.82}]
    } else {
        paint_um metal6 [expr {$ix - 0.82}] [expr {$cy - 0.82}] [expr {$cx + $a}] [expr {$cy + 0.82}]
    }
    paint_um metal5 [expr {$ix - 0.82}] [expr {$cy - 0.82}] [expr {$ix + 0.82}] [expr {$cy + 0.82}]
    # top and bottom landings
    return [list $ix [expr {$cx - $dir * ($a + 0.3)}]]
}
set landings {}
set capy [expr {($rowi + [lindex $wellp 3]) / 2.0}]
set a 1.85
set cx [expr {[lindex $wellp 0] - 1.0 - $a - 0.6}]
# tabs 0.5 um longer, so the xp and xn trunks clear the vss stubs of XNI1 and XNI2
set reach 0.5
lassign [mim XCX1 3.7 $cx $capy -1 $reach] xpx vssx
lappend landings [list xp $xpx $capy 1] [list vss $vssx $capy 0]
lassign [mim XCX2 3.7 [expr {2 * $axis - $cx}] $capy 1 $reach] xnx vssx
lappend landings [list xn $xnx $capy 1] [list vss $vssx $capy 0]

# metal3 trunks across channels
proc trunk {net x channels {port ""} {extra ""}} {
    lappend ::trunks [list $net $x $channels $port $extra]
}
trunk xp $xpx {ch1 ch2 ch4} "" $capy
trunk xn $xnx {ch1 ch2 ch4} "" $capy
foreach l $landings {
    lassign $l net x y top
    if {$net eq "vss"} {trunk vss $x {rail_vss} "" $y}
}
trunk tail [expr {$axis - 1.9}] {ch3 ch4}
trunk tail [expr {$axis + 1.9}] {ch3 ch4}

# track extended to match twin
proc reach {net ch x0 x1} {
    lappend ::reaches [list $net $ch $x0 $x1]
}

proc span {t} {
    lassign $t net x channels port extra
    set ys {}
    foreach ch $channels {lappend ys [tracky $ch $net]}
    if {$extra ne ""} {lappend ys $extra}
    if {$port eq "top"} {lappend ys 1e3}
    if {$port eq "bottom"} {lappend ys 0}
    return [list [expr {[tcl::mathfunc::min {*}$ys] - 0.25}] [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]]
}
proc clash {t segments} {
    lassign $t net x channels port extra
    foreach ch $channels {
        set y [tracky $ch $net]
        foreach s $segments {
            lassign $s ns chs xs a0 a1
            if {$ns eq $net || abs($x - $xs) >= 0.46} continue
            if {$y > $a0 - 0.46 && $y < $a1 + 0.46} {return "stub $ns at $xs"}
        }
    }
    lassign [span $t] b0 b1
    foreach u $::trunks {
        if {[lindex $u 0] eq $net || abs([lindex $u 1] - $x) >= 0.52} continue
        lassign [span $u] c0 c1
        if {$b0 < $c1 + 0.3 && $c0 < $b1 + 0.3} {return "trunk [lindex $u 0] at [lindex $u 1]"}
    }
    return ""
}

# cal 1 um left of eval, clear of the shared gates' stubs
trunk eval $axis {ch2} top
trunk cal 35.0 {ch2} bottom
# mirrored latch and reset nets; outputs leave on the far side, the detector taking outn on its left
foreach {net twin x channels port} {
    outp outn 19.95 {ch1 ch2} ""
    outp outn 17.05 {ch2 ch3} ""
    outp outn 59.9 {ch2} bottom
    rp rn 12.75 {ch1 ch2} ""
    rp rn 10.7 {ch2 ch3} ""
    q qb 7.9 {ch1 ch2 ch3} ""
    inp inn 30.29 {ch5} top
    bp bn 28.31 {rail_bp} top
} {
    trunk $net $x $channels $port
    trunk $twin [expr {2 * $axis - $x}] [swap $channels] $port
}
# shared gates in two pieces
foreach {net x channels} {
    rst 32.69 {ch1 ch2 ch3}
    run 27.95 {ch1 ch2}
    run 25.095 {ch2 ch3}
    stop 29.95 {ch1 ch2}
    stop 28.55 {ch2 ch3}
    evalb 28.48 {ch1 ch2}
    evalb 30.55 {ch2 ch3}
    calb 20.65 {ch1 ch2 ch3}
    doneb 37.5 {ch1 ch2}
    doneb 38.48 {ch2 ch3}
    late1 41.17 {ch1 ch2}
    late1 42.96 {ch2 ch3}
    late2 42.35 {ch1 ch2}
    late2 45.0 {ch2 ch3}
    done 47.25 {ch1 ch2}
    done 48.0 {ch2 ch3}
} {
    trunk $net $x $channels
}
trunk dec 67.4 {ch1 ch3} top
# dummy calb beside outn, mirroring the 20.65 trunk; no ch3 via, clear of the vdd stub at 51.02
trunk calb [expr {2 * $axis - 20.65}] {ch1 ch2} "" [tracky ch3 calb]
reach calb ch3 20.65 [expr {2 * $axis - 20.65}]
# shields and twin extents
trunk vss 4.5 {rail_vss ch2 ch2top}
reach vss ch2 4.5 [expr {2 * $axis - 4.5}]
reach vss ch2top 4.5 [expr {2 * $axis - 4.5}]
reach rn ch2 [expr {2 * $axis - 40.075}] 63.315
reach q ch2 [expr {2 * $axis - 66.545}] 62.805

# done delay capacitor on late1; Magic writes MIM contacts on a 1.26 um grid from the
# origin, and a 1.5 um plate holds one only when centred on a grid square
set dcapx [expr {1.26 * 38 + 0.63}]
set dcapy [expr {1.26 * 21 + 0.63}]
lassign [mim XCD1 1.5 $dcapx $dcapy -1 [expr {$dcapx - 42.96 - 2.77}]] x vssx
lappend landings [list late1 $x $dcapy 1] [list vss $vssx $dcapy 0]
trunk vss $vssx {rail_vss} "" $dcapy

set segs [stub_segments]
set conflicts [stub_conflicts $segs]
foreach t $trunks {
    set r [clash $t $segs]
    if {$r ne ""} {puts "conflict: trunk [lrange $t 0 1] with $r"; incr conflicts}
    # a net's own vias closer than 0.46 leave notches
    lassign $t net x channels
    foreach s $segs {
        lassign $s ns chs xs a0 a1 yt
        if {$ns ne $net || $chs ni $channels || abs($x - $xs) >= 0.46 || abs($x - $xs) < 0.001} continue
        # bridged in metal2 below
        if {abs($x - $xs) < 0.25} {puts "conflict: trunk $net at $x notches its stub at $xs"; incr conflicts}
    }
    foreach u $trunks {
        lassign $u nu xu
        if {$nu ne $net || abs($xu - $x) >= 0.6 || abs($xu - $x) < 0.001} continue
        lassign [span $t] b0 b1
        lassign [span $u] c0 c1
        if {$b0 < $c1 + 0.3 && $c0 < $b1 + 0.3} {puts "conflict: trunks $net at $x $xu"; incr conflicts}
    }
}
set stacks [trunk_stacks]
foreach r $reaches {
    lassign $r net ch x0 x1
    lappend stacks [list $net $ch $x0 0] [list $net $ch $x1 0]
}
set extent [extents [concat $segs $stacks]]
incr conflicts [track_conflicts $extent]
puts "conflicts $conflicts"

set height [expr {max($top, [lindex $wellp 3] + 0.6, $capy + 2.45) + 0.6}]

# metal before vias
set cuts {}
paint_tracks $extent
# stubs share trunk vias
set landed {}
foreach t $trunks {
    lassign $t net x channels
    foreach ch $channels {lappend landed [list $net $ch $x 0.25]}
}
foreach s $segs {
    lassign $s net ch x y0 y1 yt
    paint_um metal2 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] $y1
    # shared via for both sides
    set near ""
    foreach v $landed {
        lassign $v nv chv xv half
        if {$nv eq $net && $chv eq $ch && abs($xv - $x) < 0.46} {set near $xv; set h $half}
    }
    if {$near ne ""} {
        # bridge as tall as the 0.5 via pad, leaving no notch
        paint_um metal2 [expr {min($x, $near) - 0.1}] [expr {$yt - $h}] [expr {max($x, $near) + 0.1}] [expr {$yt + $h}]
        continue
    }
    lappend landed [list $net $ch $x 0.15]
    lappend cuts [list via1 $x $yt]
}
foreach t $trunks {
    lassign $t net x channels port extra
    trunk_landings $net $x $channels
    lassign [span $t] y0 y1
    if {$port eq "top"} {set y1 $height}
    if {$port eq "bottom"} {set y0 0}
    paint_um metal3 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1
}
foreach l $landings {
    lassign $l net x y topplate
    paint_um metal4 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    lappend cuts [list via3 $x $y] [list via4 $x $y]
    if {$topplate} {paint_um via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]}
}
# dummy calb stub beside rn
foreach s $segs {
    lassign $s net ch x y0 y1 yt
    if {$net ne "calb" || $ch ne "ch2" || abs($x - 39.565) > 0.01} continue
    # one gate pitch right of the rn stub
    set xm [expr {$x + 3 * 0.51}]
    # 1.5 um below the track, balancing calb beside rp
    paint_um metal2 [expr {$xm - 0.1}] [expr {$y0 - 1.5}] [expr {$xm + 0.1}] $y1
    lappend cuts [list via1 $xm $yt]
}
# dummy q stubs mirroring qb
foreach s $segs {
    lassign $s net ch x y0 y1 yt
    if {$net ne "qb" || $ch ne "ch2" || $x < 64.5} continue
    set xm [expr {2 * $axis - $x}]
    set yq [tracky ch2 q]
    if {$y1 > $yt + 0.2} {set y0 [expr {$yq - 0.15}]} {set y1 [expr {$yq + 0.15}]}
    paint_um metal2 [expr {$xm - 0.1}] $y0 [expr {$xm + 0.1}] $y1
    lappend cuts [list via1 $xm $yq]
}
paint_pads
paint_cuts

# port labels
set ports {}
foreach t $trunks {
    lassign $t net x channels port
    if {$port eq "top"} {
        box_um [expr {$x - 0.15}] [expr {$height - 0.3}] [expr {$x + 0.15}] $height
    } elseif {$port eq "bottom"} {
        box_um [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.3
    } else continue
    label $net c metal3
    lappend ports [format "%-5s metal3 x %.3f y %.3f" $net $x [expr {$port eq "top" ? $height : 0}]]
}
label_rails $vddy
foreach p $ports {puts "port $p"}
puts [format "size %.3f x %.3f" $width $height]
foreach w [list $wellp $welln] {
    puts [format "body well %.3f x %.3f" [expr {[lindex $w 2] - [lindex $w 0]}] [expr {[lindex $w 3] - [lindex $w 1]}]]
}

write_leaf comparator

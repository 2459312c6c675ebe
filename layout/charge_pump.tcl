set out build/layout
set scratch $out/charge_pump.defs
file mkdir $out $scratch
drc off
snap internal
load charge_pump -silent
cellname filepath charge_pump $out
source layout/common.tcl

set axis 72.0
set width 144.0
set slot 0.6
# mirror pairs
set pairs {ta tb ta_full tb_full ta_half tb_half ta_third tb_third tp tn bp bn up dn
    upb dnb pm nm}


# xa c, l or r puts the centre, left or right edge at x; ya b or g the bottom or
# first gate contact at y
proc mos {name type w l nf xa x ya y cols gates sdch gch {options {}}} {
    # the generator's gate via comes within 0.22 of the diffusion vias below 0.6 um, and its
    # gate pads within 0.18 on 0.13 um fingers: these get their own via 0.15 further out;
    # narrow gates of 1 um or longer get their own contact, clear of the diffusion metal1
    set narrow [expr {$w < 0.6}]
    set ownvia [expr {$narrow || ($nf > 1 && $l < 0.3)}]
    set handgate [expr {$narrow && $l >= 1}]
    if {$ownvia} {lappend options viagate 0}
    if {$handgate} {lappend options topc 0 botc 0}
    set s [generated $name $type $w $l $nf $options]
    lassign [bounds $s] x0 y0 x1 y1
    set columns [centres [dict get $s [expr {[dict exists $s ndiffc] ? "ndiffc" : "pdiffc"}]]]
    if {$handgate} {
        set d [expr {[string match *nmos $type] ? 1 : -1}]
        lassign [lindex [dict get $s [string range $type end-3 end]] 0] gx0 gy0 gx1 gy1
        set edge [expr {$d > 0 ? $gy1 : $gy0}]
        set gatelist [list [list [expr {($gx0 + $gx1) / 2.0}] [expr {$edge + 0.35 * $d}]]]
    } else {
        set gatelist [centres [dict get $s polycont]]
    }
    switch $xa {
        c {set ox [expr {$x - ($x0 + $x1) / 2.0}]}
        l {set ox [expr {$x - $x0}]}
        r {set ox [expr {$x - $x1}]}
    }
    if {$ya eq "b"} {set oy [expr {$y - $y0}]} {set oy [expr {$y - [lindex $gatelist 0 1]}]}
    select cell $name
    move to [format %.3fum [expr {$ox + $x0}]] [format %.3fum [expr {$oy + $y0}]]
    if {[llength $columns] != [llength $cols]} {error "$name: [llength $columns] columns"}
    set d [expr {[lindex $gatelist 0 1] > [lindex $columns 0 1] ? 1 : -1}]
    foreach c $columns net $cols {
        set cx [expr {$ox + [lindex $c 0]}]
        set cy [expr {$oy + [lindex $c 1]}]
        stub $net $sdch $cx $cy
        # islands grown to 0.09 um2
        if {$narrow} {paint_um metal1 [expr {$cx - 0.15}] $cy [expr {$cx + 0.15}] [expr {$cy - 0.3 * $d}]}
    }
    if {[llength $gates] == 1} {set gates [lrepeat [llength $gatelist] $gates]}
    foreach g $gatelist net $gates {
        set gx [expr {$ox + [lindex $g 0]}]
        set gy [expr {$oy + [lindex $g 1]}]
        if {$handgate} {
            paint_um poly [expr {$ox + $gx0}] [expr {$gy - 0.35 * $d}] [expr {$ox + $gx1}] [expr {$gy + 0.15 * $d}]
            paint_um polycont [expr {$gx - 0.08}] [expr {$gy - 0.08}] [expr {$gx + 0.08}] [expr {$gy + 0.08}]
        }
        if {$ownvia} {
            paint_um metal1 [expr {$gx - 0.13}] [expr {$gy - 0.08 * $d}] [expr {$gx + 0.13}] [expr {$gy + 0.3 * $d}]
            set gy [expr {$gy + 0.15 * $d}]
            if {$net ne "-"} {lappend ::pads [list $gx $gy]}
        }
        if {$net ne "-"} {stub $net $gch $gx $gy}
    }
    # hand-drawn contact outside the cell
    if {$handgate} {
        if {$d > 0} {set y1 [expr {$edge + 0.65}]} {set y0 [expr {$edge - 0.65}]}
    }
    set ::last [list [expr {$ox + $x0}] [expr {$oy + $y0}] [expr {$ox + $x1}] [expr {$oy + $y1}] $columns $gatelist $ox $oy]
    dict set ::geometry $name $::last
    lappend ::placed [concat $name [lrange $::last 0 3]]
}

proc top_since {first} {
    set top 0
    foreach p [lrange $::placed $first end] {set top [expr {max($top, [lindex $p 4])}]}
    return $top
}

# mirrored rows from inner
proc side_row {devices inner gap base ya sdch gch {options {}}} {
    set x $inner
    foreach d $devices {
        lassign $d name twin type w l nf cols gates
        mos $name $type $w $l $nf r [expr {$::axis - $x}] $ya $base $cols $gates $sdch $gch $options
        set size [expr {[lindex $::last 2] - [lindex $::last 0]}]
        mos $twin $type $w $l $nf l [expr {$::axis + $x}] $ya $base \
            [swap [lreverse $cols]] [swap [lreverse $gates]] $sdch $gch $options
        set x [expr {$x + $size + $gap}]
    }
    return $x
}

set stubs {}
set pads {}
set geometry [dict create]
set placed {}
set track [dict create]
set trunks {}

# vss rail and ties
set railw 1.2
vss_rail

# tail row: centroids of ta and ta_full on the axis, ta_half's half a finger and
# ta_third's three fingers off it
set bar 1.8
side_row {
    {R4_left R4_right sg13_lv_nmos 5.4 4 2 {rd vss@rail_vss rd} -}
    {tail_left1 tail_right1 sg13_lv_nmos 6.4 4 2 {ta_half vss@rail_vss ta_third} -}
    {tail_left2 tail_right2 sg13_lv_nmos 6.4 4 2 {ta vss@rail_vss tb_half} -}
    {tail_left3 tail_right3 sg13_lv_nmos 6.4 4 2 {ta_full vss@rail_vss ta} -}
    {tail_left4 tail_right4 sg13_lv_nmos 6.4 4 2 {ta_full vss@rail_vss tb_full} -}
    {tail_left5 tail_right5 sg13_lv_nmos 6.4 4 2 {tb_full vss@rail_vss tb_full} -}
    {tail_left6 tail_right6 sg13_lv_nmos 6.4 4 2 {ta_full vss@rail_vss tb} -}
    {dummy_left dummy_right sg13_lv_nmos 6.4 4 1 {vss@rail_vss vss@rail_vss} -}
} 0.11 0.22 $bar g ch1 - {topc 0 botc 1 viagate 0}
# rd gate bar
set gy0 [expr {$bar - 0.105}]
set gy1 [expr {$bar + 0.105}]
paint_um metal1 [lindex [dict get $geometry tail_left6] 0] $gy0 [lindex [dict get $geometry tail_right6] 2] $gy1
# netgen drops a dummy only when its gate is shorted too
foreach name {dummy_left dummy_right} {
    lassign [dict get $geometry $name] x0 y0 x1
    set cx [expr {($x0 + $x1) / 2.0}]
    paint_um metal1 [expr {$cx - 1.5}] [expr {$railw - 0.1}] [expr {$cx + 1.5}] $gy1
}
foreach name {R4_left R4_right} {
    lassign [dict get $geometry $name] x0 y0 x1 y1 columns gatelist ox oy
    foreach side {0 2} {
        set cx [expr {$ox + [lindex $columns $side 0]}]
        paint_um metal1 [expr {$cx - 0.13}] $gy0 [expr {$cx + 0.13}] [expr {$oy + [lindex $columns $side 1]}]
    }
}
set top [top_since 0]

# channel 1 for diffusions
set ch1 [expr {$top + 0.4}]
set top [channel ch1 $ch1 {
    ta_full tb_full ta_half tb_half ta_third tb_third ta tb
    rd {tp tn} {bp bn} vdd {upb dnb} calb kick preb pred boost pred1 bx guard lift vcm vss
}]
set vss1 [tracky ch1 vss]
paint_um psubdiff 1.0 [expr {$vss1 - 0.35}] [expr {$width - 1.0}] [expr {$vss1 + 0.35}]
paint_um psc 1.2 [expr {$vss1 - 0.15}] [expr {$width - 1.2}] [expr {$vss1 + 0.15}]
lappend trunks [list vss 0.6 {ch1 rail_vss} 0] [list vss [expr {$width - 0.6}] {ch1 rail_vss} 0]

# nmos row
set rown [expr {$top + 0.5}]
set first [llength $placed]
side_row {
    {W1 W3 sg13_lv_nmos 2 0.13 2 {bp tp vdd} {up upb}}
    {J2 J4 sg13_lv_nmos 0.5 0.13 1 {upb vss} up}
    {C1 C2 sg13_lv_nmos 4 0.13 2 {tp ta tp} rt}
    {E3 E4 sg13_lv_nmos 4 0.13 1 {ta ta_third} pump_third}
    {E5 E6 sg13_lv_nmos 4 0.13 2 {ta ta_half ta} pump_half}
    {E7 E8 sg13_lv_nmos 4 0.13 6 {ta ta_full ta ta_full ta ta_full ta} pump_full}
} 27 1.0 $rown b ch1 ch2 {botc 0}
set column 4.0
proc centre {k} {expr {$::axis + ($k - 4.5) * $::column}}
foreach {k name w l nf cols gates} {
    0 I2 0.3 0.13 1 {calb vss} cal
    1 I4 0.3 0.13 1 {preb vss} pre
    2 R5 0.3 0.13 1 {rd vss} calb
    3 BC 0.3 0.5 2 {boost bx vss} {guard pre}
    4 GD2 0.15 0.13 1 {guard vcm} preb
    5 BU 0.6 0.3 1 {vdd boost} lift
    6 LF3 0.15 0.13 2 {vss lift vcm} {pre kick}
    7 KD2 0.15 1 1 {pred1 vss} pre
    8 KD4 0.3 0.13 1 {pred vss} pred1
    9 KN3 0.3 0.13 2 {vss kick vss} {pre pred}
} {
    mos $name sg13_lv_nmos $w $l $nf c [centre $k] b $rown $cols $gates ch1 ch2 {botc 0}
}
set top [top_since $first]

# channel 2 for gates
set ch2 [expr {$top + 0.4}]
set top [channel ch2 $ch2 {
    pump_full pump_half pump_third rt {upb dnb} lift guard
    {up dn} cal pre calb preb kick pred1 pred boost vcm
}]

# R2 and R3 as sixteen 4 um fingers: the schematic's 32 of 2 um would reach the trunks
set rowp [expr {$top + 0.4}]
side_row {
    {J1 J3 sg13_lv_pmos 1 0.13 1 {upb vdd@rail_vdd} up}
    {P1 P3 sg13_lv_pmos 0.6 0.5 2 {bp pm vdd@rail_vdd} boost}
    {R2 R3 sg13_lv_pmos 4 1 16 {rt rd rt rd rt rd rt rd rt rd rt rd rt rd rt rd rt} vcm}
} 27 1.0 $rowp b ch3 ch2 {topc 0}
foreach {k name w l nf cols gates} {
    0 I1 0.6 0.13 1 {calb vdd@rail_vdd} cal
    1 I3 0.6 0.13 1 {preb vdd@rail_vdd} pre
    2 R1 2.4 2 2 {rt vdd@rail_vdd rt} calb
    3 BH 0.3 0.13 1 {bx vdd@rail_vdd} pre
    4 GD1 0.15 0.13 1 {guard vdd@rail_vdd} preb
    5 LF1 0.3 0.13 2 {vdd@rail_vdd lf lift} {pre kick}
    7 KD1 0.15 1 1 {pred1 vdd@rail_vdd} pre
    8 KD3 0.6 0.13 1 {pred vdd@rail_vdd} pred1
    9 KN1 0.6 0.13 2 {vdd@rail_vdd kn kick} {pre pred}
} {
    mos $name sg13_lv_pmos $w $l $nf c [centre $k] b $rowp $cols $gates ch3 ch2 {topc 0}
}
set top [top_since 0]
foreach p $placed {
    if {[lindex $p 1] < 0 || [lindex $p 3] > $width} {error "[lindex $p 0] outside the cell"}
}

# channel 3 for pmos diffusions
set ch3 [expr {$top + 0.4}]
set top [channel ch3 $ch3 {
    {pm nm} {bp bn} {upb dnb} rd rt calb preb bx guard lf lift pred1 pred kn kick
}]
set vddy [expr {$top + 0.4 + $railw / 2}]
vdd_rail $vddy
paint_um nwell 0 [expr {$rowp - 0.4}] $width [expr {$vddy + $railw / 2 + 0.4}]
set height [expr {$vddy + $railw / 2 + 1.0}]

# metal3 trunks and top ports
proc trunk {net rel channels {port 0}} {
    lappend ::trunks [list $net [expr {$::axis + $rel}] $channels $port]
}
trunk cal -20 {ch2} 1
trunk calb -16 {ch1 ch2 ch3}
# rd is off the 4 um grid, clear of R1's drain columns
trunk rd -11 {ch1 ch3}
trunk bx -8 {ch1 ch3}
trunk boost -4 {ch1 ch2}
trunk lift 0 {ch1 ch2 ch3}
trunk guard 4 {ch1 ch2 ch3}
trunk pred1 8 {ch1 ch2 ch3}
trunk pred 12 {ch1 ch2 ch3}
trunk kick 16 {ch1 ch2 ch3}
trunk pre 20 {ch2} 1
trunk preb -21.2 {ch1 ch2 ch3}
trunk rt -22.4 {ch2 ch3}
trunk upb -23.6 {ch1 ch2 ch3}
trunk up -24.8 {ch2} 1
trunk vcm 21.2 {ch1 ch2} 1
trunk vdd 22.4 {ch1 rail_vdd}
trunk dnb 23.6 {ch1 ch2 ch3}
trunk dn 24.8 {ch2} 1
trunk bp -26 {ch1 ch3} 1
trunk bn 26 {ch1 ch3} 1
trunk pump_full -41 {ch2} 1
trunk pump_half -42.2 {ch2} 1
trunk pump_third -43.4 {ch2} 1

# MIMs over the outer tail units; the right group starts 0.3 off the grid to keep CD's vss
# via clear of a tail via on the rail
set capy 4.0
set landings {}
foreach {start caps} {
    -69.5 {CB 3.6 boost kick CL 3.3 boost vdd CG 1.6 guard vss}
    45.3 {CF 1.6 lift vss CD 5 pred1 vss}
} {
    set capx [expr {$axis + $start}]
    foreach {name w top bottom} $caps {
        set a [expr {$w / 2.0}]
        set cx [expr {$capx + $a + 0.6}]
        mim_plate $name $w $cx $capy 0.2
        set ix [expr {$cx + $a + 1.2 + 0.82}]
        paint_um metal6 [expr {$cx - $a + 0.2}] [expr {$capy - 0.82}] [expr {$ix + 0.82}] [expr {$capy + 0.82}]
        paint_um metal5 [expr {$ix - 0.82}] [expr {$capy - 0.82}] [expr {$ix + 0.82}] [expr {$capy + 0.82}]
        lappend landings [list $top $ix 1] [list $bottom [expr {$cx - $a - 0.3}] 0]
        set capx [expr {$ix + 0.82 + 1.0}]
    }
}
foreach l $landings {
    lassign $l net x topplate
    set ch [expr {$net eq "vss" ? "rail_vss" : "ch1"}]
    lappend trunks [list $net $x [list $ch] 0 $capy]
    paint_um metal4 [expr {$x - 0.15}] [expr {$capy - 0.25}] [expr {$x + 0.15}] [expr {$capy + 0.25}]
}

# painting rule checks
set segments [stub_segments]
set stacks [trunk_stacks]
set extent [extents [concat $segments $stacks]]
set conflicts [expr {[stub_conflicts $segments] + [stack_conflicts $segments $stacks] \
    + [track_conflicts $extent]}]
puts "conflicts $conflicts"

# metal before vias
set cuts {}
paint_tracks $extent
paint_stubs $segments
foreach t $trunks {
    lassign $t net x channels port extra
    set ys [trunk_landings $net $x $channels]
    if {$extra ne ""} {lappend ys $extra; lappend cuts [list via3 $x $extra] [list via4 $x $extra]}
    if {$port} {lappend ys $height}
    set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.25}]
    set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
    if {$port} {set y1 $height}
    paint_um metal3 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1
}
paint_pads
paint_cuts
foreach l $landings {
    lassign $l net x topplate
    if {$topplate} {paint_um via5 [expr {$x - 0.31}] [expr {$capy - 0.31}] [expr {$x + 0.31}] [expr {$capy + 0.31}]}
}

# port labels
set ports {}
foreach t $trunks {
    lassign $t net x channels port
    if {!$port} continue
    box_um [expr {$x - 0.15}] [expr {$height - 0.3}] [expr {$x + 0.15}] $height
    label $net c metal3
    lappend ports [format "%-10s metal3 x %.3f to %.3f, y %.3f to %.3f" $net [expr {$x - 0.15}] [expr {$x + 0.15}] [expr {$height - 0.3}] $height]
}
label_rails $vddy
foreach p $ports {puts "port $p"}
puts [format "size %.3f x %.3f" $width $height]

write_leaf charge_pump

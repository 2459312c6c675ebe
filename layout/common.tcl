proc box_um {x0 y0 x1 y1} {
    box {*}[lmap v [list [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] \
        [expr {max($y0, $y1)}]] {format %.3fum $v}]
}

proc paint_um {layer x0 y0 x1 y1} {
    box_um $x0 $y0 $x1 $y1
    paint $layer
}

# shapes read from .mag
proc shapes {def} {
    cellname filepath $def $::scratch
    writeall force $def
    set f [open $::scratch/$def.mag]
    set text [read $f]
    close $f
    set scale [expr {[regexp {magscale 1 2} $text] ? 0.005 : 0.01}]
    set layer ""
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            dict lappend result $layer [list [expr {$a * $scale}] [expr {$b * $scale}] \
                [expr {$c * $scale}] [expr {$d * $scale}]]
        }
    }
    return $result
}

# kit device at the origin
proc generated {name type w l nf options} {
    box 0um 0um 0um 0um
    magic::gencell sg13g2::$type $name w $w l $l nf $nf {*}$options
    return [shapes [instance list celldef $name]]
}

# bounding box of layers
proc bounds {s {only {}} {skip {}}} {
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    dict for {layer rects} $s {
        if {$layer in {checkpaint labels properties end} || $layer in $skip} continue
        if {$only ne "" && $layer ni $only} continue
        foreach r $rects {
            lassign $r a b c d
            set x0 [expr {min($x0, $a)}]; set y0 [expr {min($y0, $b)}]
            set x1 [expr {max($x1, $c)}]; set y1 [expr {max($y1, $d)}]
        }
    }
    return [list $x0 $y0 $x1 $y1]
}

# trunk via stacks
proc trunk_landings {net x channels} {
    set ys {}
    foreach ch $channels {
        set y [tracky $ch $net]
        lappend ys $y
        paint_um metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
        lappend ::cuts [list via1 $x $y] [list via2 $x $y]
    }
    return $ys
}

# contact column centres
proc centres {rects} {
    set merged [dict create]
    foreach r $rects {
        lassign $r x0 y0 x1 y1
        set key [format %.3f [expr {($x0 + $x1) / 2.0}]]
        if {[dict exists $merged $key]} {
            lassign [dict get $merged $key] a b
            dict set merged $key [list [expr {min($a, $y0)}] [expr {max($b, $y1)}]]
        } else {
            dict set merged $key [list $y0 $y1]
        }
    }
    set list {}
    foreach key [lsort -real [dict keys $merged]] {
        lassign [dict get $merged $key] a b
        lappend list [list $key [expr {($a + $b) / 2.0}]]
    }
    return $list
}

# net@channel overrides the channel
proc stub {net ch x y} {
    if {[regexp {^(.*)@(.*)$} $net -> n c]} {set net $n; set ch $c}
    lappend ::stubs [list $net $ch $x $y]
}

# one slot per group
proc channel {name base groups} {
    set k 0
    foreach group $groups {
        foreach net $group {dict set ::track $name $net [expr {$base + 0.3 + $::slot * $k}]}
        incr k
    }
    return [expr {$base + $::slot * $k}]
}

proc tracky {ch net} {
    if {![dict exists $::track $ch $net]} {error "no track for $net in $ch"}
    return [dict get $::track $ch $net]
}

# mirrored names via ::pairs
proc swap {list} {
    set map [dict create]
    foreach {a b} $::pairs {dict set map $a $b; dict set map $b $a}
    set result {}
    foreach item $list {
        set parts [split $item @]
        set mapped {}
        foreach p $parts {lappend mapped [expr {[dict exists $map $p] ? [dict get $map $p] : $p}]}
        lappend result [join $mapped @]
    }
    return $result
}

# painting rule checks
proc stub_segments {} {
    set segments {}
    foreach s $::stubs {
        lassign $s net ch x y
        set yt [tracky $ch $net]
        if {$yt < $y} {set y0 [expr {$yt - 0.15}]; set y1 $y} {set y0 $y; set y1 [expr {$yt + 0.15}]}
        lappend segments [list $net $ch $x $y0 $y1 $yt]
    }
    return $segments
}

proc trunk_stacks {} {
    set stacks {}
    foreach t $::trunks {
        lassign $t net x channels
        foreach ch $channels {lappend stacks [list $net $ch $x [tracky $ch $net]]}
    }
    return $stacks
}

proc stub_conflicts {segments} {
    set conflicts 0
    foreach a $segments {
        lassign $a na cha xa a0 a1
        foreach b $segments {
            lassign $b nb chb xb b0 b1
            if {$na eq $nb || abs($xa - $xb) >= 0.41 || $xa > $xb} continue
            if {$a0 < $b1 + 0.21 && $b0 < $a1 + 0.21} {puts "conflict: $na $nb at $xa $xb"; incr conflicts}
        }
    }
    return $conflicts
}

proc stack_conflicts {segments stacks} {
    set conflicts 0
    foreach a $segments {
        lassign $a na cha xa a0 a1
        foreach s $stacks {
            lassign $s ns chs xs ys
            if {$na eq $ns || abs($xa - $xs) >= 0.46} continue
            if {$ys > $a0 - 0.46 && $ys < $a1 + 0.46} {puts "conflict: stub $na stack $ns at $xa $xs $ys"; incr conflicts}
        }
    }
    return $conflicts
}

# net extents per channel
proc extents {items} {
    set extent [dict create]
    foreach s $items {
        lassign $s net ch x
        if {[dict exists $extent $ch $net]} {
            lassign [dict get $extent $ch $net] x0 x1
            dict set extent $ch $net [list [expr {min($x0, $x)}] [expr {max($x1, $x)}]]
        } else {
            dict set extent $ch $net [list $x $x]
        }
    }
    return $extent
}

# 0.8 um between shared-track nets
proc track_conflicts {extent} {
    set conflicts 0
    dict for {ch nets} $extent {
        if {[string match rail* $ch]} continue
        dict for {na ea} $nets {
            dict for {nb eb} $nets {
                if {$na >= $nb || [tracky $ch $na] != [tracky $ch $nb]} continue
                if {[lindex $ea 0] < [lindex $eb 1] + 0.8 && [lindex $eb 0] < [lindex $ea 1] + 0.8} {
                    puts "conflict: tracks $na $nb in $ch"; incr conflicts
                }
            }
        }
    }
    return $conflicts
}

# metal1 tracks past outer stubs
proc paint_tracks {extent} {
    dict for {ch nets} $extent {
        if {[string match rail* $ch]} continue
        dict for {net e} $nets {
            set y [tracky $ch $net]
            lassign $e x0 x1
            if {$x1 - $x0 < 0.6} {set x0 [expr {$x0 - 0.3}]; set x1 [expr {$x1 + 0.3}]}
            paint_um metal1 [expr {$x0 - 0.25}] [expr {$y - 0.15}] [expr {$x1 + 0.25}] [expr {$y + 0.15}]
        }
    }
}

# metal2 stubs to tracks
proc paint_stubs {segments} {
    foreach s $segments {
        lassign $s net ch x y0 y1 yt
        paint_um metal2 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] $y1
        lappend ::cuts [list via1 $x $yt]
    }
}

proc paint_pads {} {
    foreach p $::pads {
        lassign $p x y
        paint_um metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
        lappend ::cuts [list via1 $x $y]
    }
}

proc paint_cuts {} {
    foreach c $::cuts {
        lassign $c layer x y
        paint_um $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

proc write_leaf {name} {
    select top cell
    foreach cell [cellname list allcells] {
        if {$cell ne "(UNNAMED)"} {cellname filepath $cell $::out}
    }
    writeall force
    gds write $::out/$name.gds
    file delete -force $::scratch
    quit -noprompt
}

# rails and their ties
proc vss_rail {} {
    paint_um metal1 0 0 $::width $::railw
    paint_um psubdiff 0.5 0.25 [expr {$::width - 0.5}] 0.95
    paint_um psc 0.7 0.45 [expr {$::width - 0.7}] 0.75
    dict set ::track rail_vss vss 0.6
}

proc vdd_rail {y} {
    dict set ::track rail_vdd vdd $y
    paint_um metal1 0 [expr {$y - $::railw / 2}] $::width [expr {$y + $::railw / 2}]
    paint_um nsubdiff 0.5 [expr {$y - 0.35}] [expr {$::width - 0.5}] [expr {$y + 0.35}]
    paint_um nsc 0.7 [expr {$y - 0.15}] [expr {$::width - 0.7}] [expr {$y + 0.15}]
}

# square MIM capacitor
proc mim_plate {name w cx cy inset} {
    set a [expr {$w / 2.0}]
    if {$w >= 2.0} {
        box_um [expr {$cx - $a - 0.6}] [expr {$cy - $a - 0.6}] [expr {$cx - $a - 0.6}] [expr {$cy - $a - 0.6}]
        magic::gencell sg13g2::cap_cmim $name w $w l $w
    } else {
        # below the generator's 2 um minimum, painted as it would draw them
        paint_um metal5 [expr {$cx - $a - 0.6}] [expr {$cy - $a - 0.6}] [expr {$cx + $a + 0.6}] [expr {$cy + $a + 0.6}]
        paint_um mimcap [expr {$cx - $a}] [expr {$cy - $a}] [expr {$cx + $a}] [expr {$cy + $a}]
        paint_um mimcc [expr {$cx - $a + $inset}] [expr {$cy - $a + $inset}] [expr {$cx + $a - $inset}] \
            [expr {$cy + $a - $inset}]
    }
}

# rail pins
proc label_rails {vddy} {
    box_um 0 [expr {$vddy - $::railw / 2}] $::width [expr {$vddy + $::railw / 2}]
    label vdd c metal1
    lappend ::ports [format "%-5s metal1 x 0 to %.3f, y %.3f to %.3f" vdd $::width \
        [expr {$vddy - $::railw / 2}] [expr {$vddy + $::railw / 2}]]
    box_um 0 0 $::width $::railw
    label vss c metal1
    lappend ::ports [format "%-5s metal1 x 0 to %.3f, y 0 to %.3f" vss $::width $::railw]
}

set out build/layout
drc off
snap internal
# leaves as GDS: they share generated cells by name, and a .mag written by one leaf at
# another scale shrank the others' devices
foreach leaf {charge_pump phase_detector comparator} {gds read $out/$leaf.gds}
load core -silent
source layout/common.tcl

proc place {cell x y} {
    box_um $x $y $x $y
    getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
}

# metal4 path of points
proc wire {args} {
    for {set i 0} {$i + 3 < [llength $args]} {incr i 2} {
        lassign [lrange $args $i [expr {$i + 3}]] x0 y0 x1 y1
        paint_um metal4 [expr {min($x0, $x1) - 0.2}] [expr {min($y0, $y1) - 0.2}] \
            [expr {max($x0, $x1) + 0.2}] [expr {max($y0, $y1) + 0.2}]
    }
}

# metal3 jumper between facing pins
proc jumper {x y0 y1} {
    paint_um metal3 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1
}

# metal3 pin up to metal4
proc drop {x y} {
    paint_um metal3 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
    paint_um metal4 [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
    paint_um via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# rail stack to metal4
proc stack {x y} {
    foreach {metal cut} {metal2 via1 metal3 via2 metal4 via3} {
        paint_um $metal [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        paint_um $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# metal4 up to topmetal1
proc lift {x y} {
    paint_um metal4 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    paint_um via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    paint_um metal5 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    paint_um via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    paint_um metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
}

proc pin {name layer x0 y0 x1 y1} {
    box_um $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# leaves stacked on the axis
set axis 72.0
set pump_top 56.13
set detector_y 59.13
set detector_top [expr {$detector_y + 27.0}]
set comparator_y [expr {$detector_top + 3.0}]
set comparator_top [expr {$comparator_y + 46.51}]
place charge_pump 0 0
place phase_detector 0 $detector_y
place comparator [expr {$axis - 36.0}] $comparator_y

# stores, bp left and bn right; each metal5 plate is 1.2 um wider than its MIM, and the
# 0.6 um gap keeps the wide-metal spacing
set unit 28.3
set half [expr {($unit + 1.2) / 2}]
set pitch [expr {$unit + 1.8}]
set store_y [expr {$comparator_top + 4.0}]
foreach {net side} {bp -1 bn 1} {
    foreach column {0 1} {
        foreach row {0 1} {
            set cx [expr {$axis + $side * (2.5 + $half + $column * $pitch)}]
            set cy [expr {$store_y + $half + $row * $pitch}]
            box_um [expr {$cx - $half}] [expr {$cy - $half}] [expr {$cx - $half}] [expr {$cy - $half}]
            magic::gencell sg13g2::cap_cmim store_${net}_${column}_${row} w $unit l $unit
        }
        # plates joined up the column
        set cx [expr {$axis + $side * (2.5 + $half + $column * $pitch)}]
        set cy [expr {$store_y + $half + $pitch / 2}]
        paint_um metal5 [expr {$cx - 1.0}] [expr {$cy - 1.0}] [expr {$cx + 1.0}] [expr {$cy + 1.0}]
        paint_um metal6 [expr {$cx - 1.0}] [expr {$cy - 1.5}] [expr {$cx + 1.0}] [expr {$cy + 1.5}]
    }
    # across the columns
    foreach row {0 1} {
        set cx [expr {$axis + $side * (2.5 + $half + $pitch / 2)}]
        set cy [expr {$store_y + $half + $row * $pitch}]
        paint_um metal5 [expr {$cx - 1.0}] [expr {$cy - 1.0}] [expr {$cx + 1.0}] [expr {$cy + 1.0}]
        paint_um metal6 [expr {$cx - 1.5}] [expr {$cy - 1.0}] [expr {$cx + 1.5}] [expr {$cy + 1.0}]
    }
}
set core_top [expr {$store_y + 2 * $pitch}]


# bodies from the stores down
set lifty [expr {$store_y - 2.2}]
set joggy [expr {$comparator_top + 1.2}]
foreach {net x pin} {bp 46.0 64.31 bn 98.0 79.69} {
    lift $x $lifty
    paint_um metal6 [expr {$x - 1.0}] $lifty [expr {$x + 1.0}] [expr {$store_y + 1.5}]
    wire $x $lifty $x [expr {$pump_top - 0.15}]
    drop $x [expr {$pump_top - 0.15}]
    wire $x $joggy $pin $joggy $pin [expr {$comparator_top - 0.15}]
    drop $pin [expr {$comparator_top - 0.15}]
    pin $net metal4 [expr {$x - 0.2}] [expr {$lifty - 0.2}] [expr {$x + 0.2}] [expr {$lifty + 0.2}]
}

# detector to pump
foreach x {47.2 96.8} {jumper $x [expr {$pump_top - 0.3}] [expr {$detector_y + 0.3}]}

# comparator outputs to the detector, outn to ina and outp to inb
set outy [expr {$detector_top + 0.87}]
foreach {from to} {48.10 60.17 95.90 83.83} {
    drop $from [expr {$comparator_y + 0.15}]
    wire $from [expr {$comparator_y + 0.15}] $from $outy $to $outy $to [expr {$detector_top - 0.15}]
    drop $to [expr {$detector_top - 0.15}]
}

# cal through all three leaves
set caly [expr {$detector_top + 2.07}]
set lowy [expr {$pump_top + 1.47}]
drop 71.0 [expr {$comparator_y + 0.15}]
drop 72.0 [expr {$detector_top - 0.15}]
drop 52.0 [expr {$pump_top - 0.15}]
wire 71.0 [expr {$comparator_y + 0.15}] 71.0 $caly 72.0 $caly 72.0 $lowy 52.0 $lowy 52.0 0
pin cal metal4 51.8 0 52.2 0.4

# pump controls down to ports
foreach {net x} {pump_third 28.6 pump_half 29.8 pump_full 31.0 pre 92.0 vcm 93.2} {
    drop $x [expr {$pump_top - 0.15}]
    wire $x [expr {$pump_top - 0.15}] $x 0
    pin $net metal4 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.4
}

# comparator pins past the stores
set core_top [expr {$store_y + 2 * $pitch}]
foreach {net x} {inp 66.29 eval 72.0 inn 77.71 dec 103.4} {
    drop $x [expr {$comparator_top - 0.15}]
    wire $x [expr {$comparator_top - 0.15}] $x $core_top
    pin $net metal4 [expr {$x - 0.2}] [expr {$core_top - 0.4}] [expr {$x + 0.2}] $core_top
}

# supplies outside the leaves
set comparator_vdd [expr {$comparator_y + 38.03}]
set detector_vdd [expr {$detector_y + 25.2}]
foreach {x0 y} [list 0 53.93 0 $detector_vdd 36.0 $comparator_vdd] {
    paint_um metal1 -2.5 $y $x0 [expr {$y + 1.2}]
}
set platey [expr {$store_y + 5.0}]
paint_um metal1 -2.5 53.93 -1.0 [expr {$platey + 0.5}]
stack -1.75 $platey
paint_um via4 -1.85 [expr {$platey - 0.1}] -1.65 [expr {$platey + 0.1}]
paint_um metal5 -2.5 [expr {$platey - 1.0}] [expr {$axis - 2.5 - $half - $pitch}] [expr {$platey + 1.0}]
# bottom plates joined over eval
foreach row {0 1} {
    set cy [expr {$store_y + $half + $row * $pitch}]
    paint_um metal5 [expr {$axis - 3.0}] [expr {$cy - 1.0}] [expr {$axis + 3.0}] [expr {$cy + 1.0}]
}
pin vdd metal1 -2.5 53.93 -1.0 55.13
foreach {x0 y} [list 144.0 0 144.0 $detector_y 108.0 $comparator_y] {
    paint_um metal1 $x0 $y 146.5 [expr {$y + 1.2}]
}
paint_um metal1 145.0 0 146.5 [expr {$comparator_y + 1.2}]
pin vss metal1 145.0 0 146.5 1.2

select top cell
gds write $out/core.gds
quit -noprompt

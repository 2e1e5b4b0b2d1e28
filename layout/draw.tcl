# SCARF drawing procedures

# Convert um to Magic's internal unit of 5 nm
proc unit {value} {
    return [expr {round($value * 200.0)}]
}

proc on_grid {value} {
    return [expr {[unit $value] / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [unit $x1] [unit $y1] [unit $x2] [unit $y2]
    paint $layer
}

proc hwire {layer y x1 x2 width} {
    set y [on_grid $y]
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 width} {
    set x [on_grid $x]
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# Draw vias centred on a point: cut layer and half size, then each metal's half sizes
set vias {
    via1 {0.13 0.13 metal1 {0.13 0.18} metal2 {0.13 0.18}}
    via2 {0.14 0.14 metal2 {0.14 0.19} metal3 {0.19 0.165}}
    via3 {0.16 0.16 metal3 {0.21 0.16} metal4 {0.165 0.165}}
    via4 {0.59 0.59 metal4 {0.78 0.78} metal5 {0.81 0.81}}
}

# A via1 laid across (direction h) swaps its metal half sizes
proc paint_via {cut x y {direction v}} {
    global vias
    set x [on_grid $x]
    set y [on_grid $y]
    lassign [dict get $vias $cut] dx dy lower lower_size upper upper_size
    foreach {layer size} [list $lower $lower_size $upper $upper_size] {
        lassign $size mx my
        if {$direction eq "h"} {lassign [list $my $mx] mx my}
        rect $layer [expr {$x - $mx}] [expr {$y - $my}] [expr {$x + $mx}] [expr {$y + $my}]
    }
    rect $cut [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

proc via1 {x y {direction v}} {paint_via via1 $x $y $direction}
proc via2 {x y} {paint_via via2 $x $y}
proc via3 {x y} {paint_via via3 $x $y}
proc via4 {x y} {paint_via via4 $x $y}

# Stack metal 1 up to metal 3, where a riser starts
proc stack {x y {direction h}} {
    via1 $x $y $direction
    via2 $x $y
}

# Collect pins, where each row's nets leave for the channel above it
set pins {}

proc pin {row net x y} {
    global pins
    lappend pins [list $row $net [on_grid $x] [on_grid $y]]
}

# Place a kit device from its generator with the lower left of its outline at (x, y).
# Returns its origin and its outline. Every generator used here draws about its origin.
proc place {kind name x y params} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$kind $name {*}$params
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set x2 [expr {$x + ($x2 - $x1) / 200.0}]
    set y2 [expr {$y + ($y2 - $y1) / 200.0}]
    move to [on_grid $x]um [on_grid $y]um
    select clear
    return [list [list [expr {($x + $x2) / 2.0}] [expr {($y + $y2) / 2.0}]] [list $x $y $x2 $y2]]
}

# Follow the finger geometry of the kit's MOSFET generator, about the device origin
proc finger_pitch {l nf} {
    set half [expr {$l / 2.0}]
    if {$nf > 1 && $half < 0.0925} {set half 0.0925}
    return [expr {2 * $half + 0.29}]
}

proc gate_offset {model w} {
    if {$model eq "pfet"} {set reach 0.32} else {set reach 0.275}
    return [expr {$w / 2.0 + $reach}]
}

proc row_pitch {model w} {
    return [expr {2 * [gate_offset $model $w] + 0.33 + 0.21}]
}

proc mos_params {model w l nf m guard} {
    set params [list w $w l $l nf $nf m $m guard $guard topc 1 botc 1 full_metal 1 \
        viasrc 100 viadrn 100 viagate 100 viagr 100 viagl 0 viagt 0 viagb 0]
    return $params
}

# Straps, gate bars and pins of a placed MOSFET (drain strap to the left, source strap
# to the right). Single fingers under 1 um take their straps at mid height and lift the
# gate on metal 1 above the outline. At 1 um the two straps keep exactly the metal 2 spacing.
proc mos_wiring {row model w l nf m nets origin outline {guard 0}} {
    lassign $nets source gate drain
    lassign $origin ox oy
    lassign $outline x1 y1 x2 y2
    set pitch [finger_pitch $l $nf]
    set gy [gate_offset $model $w]
    set dy [row_pitch $model $w]
    set alternate [expr {$nf > 1 && $l < 0.26}]
    set narrow [expr {$w < 1.0}]
    if {$narrow && ($nf > 1 || $m > 1)} {error "$nets: devices under 1 um must be single fingers"}
    set xd [expr {$x1 - 0.75}]
    set xs [expr {$x2 + 0.75}]
    set xg $ox
    if {$nf % 2 == 0} {set xg [expr {$ox + $pitch / 2.0}]}

    for {set r 0} {$r < $m} {incr r} {
        set yc [expr {$oy + ($r - ($m - 1) / 2.0) * $dy}]
        if {$narrow} {
            set yd $yc
            set ys $yc
        } else {
            set yd [expr {$yc + $w / 4.0}]
            set ys [expr {$yc - $w / 4.0}]
        }

        # strap drains and sources
        set last_drain $ox
        set first_source $x2
        for {set k 0} {$k <= $nf} {incr k} {
            set x [expr {$ox + ($k - $nf / 2.0) * $pitch}]
            if {$k % 2 == 0} {
                via1 $x $yd
                set last_drain $x
            } else {
                via1 $x $ys
                if {$x < $first_source} {set first_source $x}
            }
        }
        hwire metal2 $yd $xd $last_drain 0.36
        via2 $xd $yd
        if {$nf == 1} {set first_source [expr {$ox + $pitch / 2.0}]}
        hwire metal2 $ys $first_source $xs 0.36
        via2 $xs $ys
        if {$guard && $source eq [expr {$model eq "pfet" ? "vdd" : "vss"}]} {
            via1 [expr {$ox + $nf * $pitch / 2.0 + 0.57}] $ys
        }

        # join the contacted gates, top and bottom
        foreach side {1 -1} {
            set xs1 {}
            for {set j 0} {$j < $nf} {incr j} {
                if {$alternate && ((($j + $r) % 2 == 1) != ($side == 1))} continue
                lappend xs1 [expr {$ox + ($j - ($nf - 1) / 2.0) * $pitch}]
            }
            set pad [expr {max($l - 0.16, 0.3) / 2.0 + 0.06}]
            set yb [expr {$yc + $side * $gy}]
            hwire metal1 $yb [expr {[lindex $xs1 0] - $pad}] [expr {[lindex $xs1 end] + $pad}] 0.23
            if {$side == 1 && !$narrow} {
                hwire metal1 $yb [expr {min([lindex $xs1 0], $xg) - $pad}] [expr {max([lindex $xs1 end], $xg) + $pad}] 0.23
                stack $xg $yb
            }
            if {$side == -1 && $alternate} {
                hwire metal1 $yb [expr {min([lindex $xs1 0], $xg) - $pad}] [expr {max([lindex $xs1 end], $xg) + $pad}] 0.23
                stack $xg $yb
            }
        }
    }

    set bottom [expr {$oy - ($m - 1) / 2.0 * $dy}]
    if {$narrow} {
        set top [expr {$y2 + 0.5}]
        vwire metal1 $xg [expr {$bottom + $gy}] [expr {$top + 0.2}] 0.26
        stack $xg $top v
        pin $row $gate $xg $top
    } elseif {$alternate} {
        pin $row $gate $xg [expr {$bottom - $gy}]
    } else {
        pin $row $gate $xg [expr {$bottom + $gy}]
    }
    if {$narrow} {
        pin $row $drain $xd $bottom
        pin $row $source $xs $bottom
    } else {
        pin $row $drain $xd [expr {$bottom + $w / 4.0}]
        pin $row $source $xs [expr {$bottom - $w / 4.0}]
    }
    return [expr {$xs + 0.75}]
}

# Tap ring on its centre line, tied to its supply through a pin at its top left corner
proc tap_ring {row model x1 y1 x2 y2} {
    if {$model eq "pfet"} {
        set types {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
        set net vdd
    } else {
        set types {plus_diff_type psd plus_contact_type psc sub_type psub}
        set net vss
    }
    set params [dict merge $sky130::ruleset [sky130::sky130_fd_pr__${model}_01v8_defaults] $types \
        {viagt 100 viagb 0 viagl 0 viagr 0}]
    set cx [unit [expr {($x1 + $x2) / 2.0}]]
    set cy [unit [expr {($y1 + $y2) / 2.0}]]
    box values $cx $cy $cx $cy
    sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] $params
    property FIXED_BBOX ""
    stack [expr {$x1 + 0.3}] $y2
    pin $row $net [expr {$x1 + 0.3}] $y2
}

# One MOSFET with its guard ring, lower left at (x, y). Returns the next free x.
proc mos {row name model w l nf m nets x y {guard 1}} {
    lassign [place ${model}_01v8 $name $x $y [mos_params $model $w $l $nf $m $guard]] origin outline
    return [mos_wiring $row $model $w $l $nf $m $nets $origin $outline $guard]
}

# Resistor in series segments, lower left at (x, y). Returns the next free x.
proc resistor {row name model w l segments nets x y} {
    lassign $nets end_a end_b
    set piece [expr {double($l) / $segments}]
    lassign [place res_high_po_$model $name $x $y [list l $piece nx $segments snake 0 guard 1]] origin outline
    lassign $origin ox oy
    lassign $outline x1 y1 x2 y2
    set pitch [expr {$w + 0.48}]
    set head [expr {$piece / 2.0 + 1.0}]
    for {set i 0} {$i < $segments - 1} {incr i} {
        set side [expr {$i % 2 ? -1 : 1}]
        hwire metal1 [expr {$oy + $side * $head}] [expr {$ox + ($i - ($segments - 1) / 2.0) * $pitch}] \
            [expr {$ox + ($i + 1 - ($segments - 1) / 2.0) * $pitch}] 0.5
    }
    set xa [expr {$ox - ($segments - 1) / 2.0 * $pitch}]
    set xb [expr {$ox + ($segments - 1) / 2.0 * $pitch}]
    set ya [expr {$oy - $head}]
    set yb [expr {$oy + ($segments % 2 ? 1 : -1) * $head}]
    via1 $xa $ya
    hwire metal2 $ya [expr {$x1 - 0.75}] $xa 0.3
    via2 [expr {$x1 - 0.75}] $ya
    pin $row $end_a [expr {$x1 - 0.75}] $ya
    via1 $xb $yb
    hwire metal2 $yb $xb [expr {$x2 + 0.75}] 0.3
    via2 [expr {$x2 + 0.75}] $yb
    pin $row $end_b [expr {$x2 + 0.75}] $yb
    return [expr {$x2 + 1.5}]
}

# Ordinary devices side by side, each in its own guard ring
proc plain_row {row entries x y} {
    set top $y
    foreach entry $entries {
        lassign $entry name model w l nf m count nets
        for {set c 0} {$c < $count} {incr c} {
            set cell ${row}_${name}_$c
            if {$model in {nfet pfet}} {
                set x [expr {[mos $row $cell $model $w $l $nf $m $nets [expr {$x + 1.05}] $y] }]
            } else {
                set x [resistor $row $cell $model $w $l $nf $nets [expr {$x + 1.05}] $y]
            }
            select cell $cell
            set top [expr {max($top, [lindex [box values] 3] / 200.0)}]
            select clear
        }
    }
    return [list $x [expr {$top + 1.0}]]
}

# Run each pin's riser on metal 3 to its track, tracks($channel,$net) for the channel that
# the pin names, and each track along to its net's spine where spine($net) is set.
# A spine's reach, low($net) to high($net), grows to every track that meets it.
proc route_pins {} {
    global pins tracks spine low high
    foreach pin $pins {
        lassign $pin channel net x y
        set track $tracks($channel,$net)
        vwire metal3 $x $y $track 0.4
        via3 $x $track
        lappend ends($channel,$net) $x
    }
    foreach key [array names ends] {
        lassign [split $key ,] channel net
        set track $tracks($key)
        set xs [lsort -real $ends($key)]
        set x2 [lindex $xs end]
        if {[info exists spine($net)]} {
            set x2 $spine($net)
            via3 $x2 $track
            set low($net) [expr {min($low($net), $track)}]
            set high($net) [expr {max($high($net), $track)}]
        }
        hwire metal4 $track [expr {[lindex $xs 0] - 0.2}] [expr {max($x2, [lindex $xs 0] + 0.4) + 0.2}] 0.4
    }
}

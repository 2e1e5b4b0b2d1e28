# SCARF core layout

# Device table. Each row is one device of cells/scarf_csa.spice or cells/scarf_pz.spice:
# placement row, name, kit device, finger width and length (um), fingers, stacked rows,
# separate copies, then its nets (MOSFET: source gate drain; resistor and capacitor: the
# two ends, top plate first). A resistor's fingers are series segments of equal length l/n.
# Fingers keep the schematic's width, since the kit's models shift with width, except the
# output sink (400 um over 200 um), which is folded into fingers of the bias tree's 10 um
# unit. A device too wide for one row takes several table rows on the same nets.
# A name is the schematic device's without its leading x, and without its number too for a
# set of copies (Rd for xrd1 to xrd4). Each placed cell is named row_name_copy, and
# layout/core_netlist.py names the extracted devices after the cell that holds them, so a
# name must not contain an underscore.
set devices {
    input     M1     nfet  5    0.5   180 5  1  {vss in input_drain}
    input     Mv     nfet  5    0.5   1   1  1  {vss xpz.vref xpz.vref}

    feedback  Mf     nfet  2    10    1   1  1  {mf_source vgate in}
    feedback  Mpz    nfet  2    10    1   1  8  {copy_source vgate sum}
    replica   Mrep   nfet  2    10    10  4  1  {xpz.vref vgate vgate}

    cascode   Mc     nfet  5    0.5   67  2  1  {input_drain vcascode xcsa.fold}
    cascode   Cbc    nfet  20   20    2   1  1  {vss vcascode vss}
    cascode   Csf    nfet  20   20    5   1  1  {vss vsink vss}

    sink      Mn4    nfet  10   0.5   40  1  1  {sink vbnc_csa csa_out}
    sink      Mn3    nfet  10   1     20  1  1  {sink_bottom vsink sink}
    sink      Mnr    nfet  15   1     1   1  1  {sink_ref_bottom sink_ref sink_ref}
    sink      Mb1s   nfet  15   1     1   1  1  {vss vbn_csa bias1}
    sink      Mb2c   nfet  7.5  0.15  1   1  1  {bias2s vbnc_csa bias2}
    sink      Mb2s   nfet  15   1     1   1  1  {vss vbn_csa bias2s}
    sink      Mcd    nfet  5    0.5   1   1  1  {shift cascode_feed cascode_feed}
    sink      Mpdc   nfet  10   0.5   1   1  1  {pbiass vbnc_pz pbias}
    sink      Mpds   nfet  10   1     1   1  1  {vss vbn_pz pbiass}

    nwell     Mp1    pfet  5    0.5   120 1  1  {source_top xcsa.vbp1 xcsa.fold}
    nwell     Mb1    pfet  5    0.5   1   1  1  {bias1_top bias1 bias1f}
    nwell     Msr    pfet  5    0.5   1   1  1  {sink_ref_top xcsa.vbp1 sink_ref}
    nwell     Mbc    pfet  5    0.5   1   1  1  {cascode_top xcsa.vbp1 cascode_feed}
    nwell     Mp2    pfet  5    0.15  20  4  1  {xcsa.fold vbp2 csa_out}
    nwell     Mb1k   pfet  5    0.15  6   1  1  {bias1f vbp2 bias1}
    nwell     Mb2    pfet  0.55 0.15  1   1  1  {bias2_top bias2 bias2}
    nwell     Mpd    pfet  20   1     1   1  1  {vdd pbias pbias}
    nwell     Mpv    pfet  0.8  1.5   1   1  1  {vdd pbias xpz.vref}
    nwell     Mpr    pfet  1.6  1     1   1  1  {vdd pbias vgate}

    load1     Cl     nfet  20   20    9   1  1  {csa_out vload csa_out}
    load2     Cl     nfet  20   20    9   1  1  {csa_out vload csa_out}
    load3     Cl     nfet  20   20    5   1  1  {csa_out vload csa_out}
    load3     Cl2    nfet  20   20    5   1  1  {vss vload vss}
    load4     Cl2    nfet  20   20    9   1  1  {vss vload vss}
    load5     Cl2    nfet  20   20    9   1  1  {vss vload vss}
    filters   Cb1    pfet  25   20    5   1  1  {vdd xcsa.vbp1 vdd}
    filters   Cb2    pfet  20   20    3   1  1  {vdd vbp2 vdd}

    resistors Rb1    0p35  0.35 1000  40  1  1  {bias1 xcsa.vbp1}
    resistors Rb2    0p35  0.35 1000  40  1  1  {bias2 vbp2}
    resistors Rl     0p35  0.35 200   8   1  1  {vdd vload}
    resistors Rsf    0p35  0.35 100   4   1  1  {sink_ref vsink}
    resistors Rbc    0p35  0.35 1000  40  1  1  {cascode_feed vcascode}
    resistors Rshift 0p35  0.35 16    1   1  1  {shift vss}
    resistors R0     0p35  0.35 496   8   1  1  {mf_chain1 fb}
    resistors Rc     0p35  0.35 62    1   1  1  {copy_source csa_out}
    resistors Rm     0p35  0.35 45    1   1  1  {mf_source mf_chain1}
    resistors Rs     5p73  5.73 3.75  1   1  1  {sink_bottom vss}
    resistors Rd     5p73  5.73 2.25  1   1  4  {vdd source_top}
    resistors Rdb1   0p35  0.35 6.1   1   1  1  {vdd bias1_top}
    resistors Rdb2   0p35  0.35 6.1   1   1  1  {vdd bias2_top}
    resistors Rdbc   0p35  0.35 6.1   1   1  1  {vdd cascode_top}
    resistors Rsrt   0p35  0.35 6.1   1   1  1  {vdd sink_ref_top}
    resistors Rsr    0p35  0.35 3.05  1   1  1  {sink_ref_bottom vss}

    capacitor Cf     mim   11   11    1   1  4  {fb in}
    capacitor Cpz    mim   11   11    1   1  32 {csa_out sum}
    capacitor Ct     mim   7    7     1   1  1  {inj in}
}

# List ports in the order of cells/scarf_core.spice, then inner nets that benches read
set ports {in csa_out fb sum inj vbn_csa vbnc_csa vbn_pz vbnc_pz vdd vss}
set probes {xpz.vref xcsa.fold xcsa.vbp1}

# Guard nets with a supply wire on each side. A wire that follows vdd beside a summing node
# puts a supply step on the charge that the chain measures, and at ff_cold every 10 fF that
# the source gate vbp1 has to anything but vdd moves out by about 0.3 mV for a 10 mV step.
set shielded {in vss sum vss xcsa.vbp1 vdd}

# Stack rows from the bottom up
set row_order {load1 load2 load3 load4 load5 filters resistors cascode sink nwell replica feedback input capacitor}

# Set spacings in um
set row_gap 2.0
set track_pitch 0.9
set spine_pitch 1.5
set unit_gap 3.0

random seed 1
drc off
snap internal
load scarf_core -silent
select top cell
erase *

# Drawing procedures shared by every block
source layout/draw.tcl

# Fingers of one device in rows, split in two mirrored halves with a dummy at each end of
# each half. The centre row holds a reference finger between the halves, flanked by dummies,
# with its own source.
# Every row is one device to the generator in a tap ring of its own, so that no diffusion
# lies far from a tap.
proc finger_array {row main reference x y} {
    lassign $main name model w l fingers rows - nets
    lassign $reference reference_name - - - - - - reference_nets
    lassign $nets source gate drain
    lassign $reference_nets ref_source ref_gate ref_drain
    set half [expr {$fingers / 2}]
    if {$fingers % 2} {error "$nets: the fingers of a row must split in two halves"}
    set nf [expr {$half + 2}]
    set pitch [finger_pitch $l $nf]
    set gy [gate_offset $model $w]
    set pad [expr {max($l - 0.16, 0.17) / 2.0 + 0.06}]

    # name the strips from the outer end inwards
    set strips [list $source]
    for {set i 0} {$i <= $half} {incr i} {
        lappend strips [expr {$i % 2 ? $drain : $source}]
    }
    set inner [lindex $strips end]
    lappend strips $inner

    set ring_x1 [expr {$x + 0.9}]
    set slot_pitch [finger_pitch $l 3]
    set y_row [expr {$y + 0.7}]
    set centre_row [expr {$rows / 2}]
    set top 0
    for {set r 0} {$r < $rows} {incr r} {
        set params [mos_params $model $w $l $nf 1 0]
        set cursor [expr {$ring_x1 + 1.4}]
        lassign [place ${model}_01v8 ${row}_${name}_left$r $cursor $y_row $params] left_origin left_outline
        set xd_left [expr {[lindex $left_outline 2] + 0.75}]
        set edge [expr {[lindex $left_outline 2] - [lindex $left_outline 0] - $nf * $pitch}]
        set slot_x [expr {$xd_left + 0.75}]
        set slot_params [mos_params $model $w $l 3 1 0]
        if {$r == $centre_row} {
            lassign [place ${model}_01v8 ${row}_$reference_name $slot_x $y_row $slot_params] slot_origin slot_outline
        }
        set slot_right [expr {$slot_x + 3 * $slot_pitch + $edge}]
        set xd_right [expr {$slot_right + 0.75}]
        lassign [place ${model}_01v8 ${row}_${name}_right$r [expr {$xd_right + 0.75}] $y_row $params] right_origin right_outline
        set yc [lindex $left_origin 1]
        set ys [expr {$yc + $w / 4.0}]
        set yd [expr {$yc - $w / 4.0}]
        set right_end [lindex $right_outline 2]
        set ring_x2 [expr {$right_end + 1.4}]
        set top [lindex $right_outline 3]

        # strap the sources and drains of each half out to its own risers
        foreach origin [list $left_origin $right_origin] side {left right} {
            set ox [lindex $origin 0]
            set drains {}
            set sources {}
            for {set k 0} {$k <= $nf} {incr k} {
                set net [lindex $strips [expr {$side eq "left" ? $k : $nf - $k}]]
                set xk [expr {$ox + ($k - $nf / 2.0) * $pitch}]
                if {$net eq $source} {via1 $xk $ys; lappend sources $xk} else {via1 $xk $yd; lappend drains $xk}
            }
            if {$side eq "left"} {
                hwire metal2 $ys [expr {$ring_x1 - 0.9}] [expr {[lindex $sources end] + 0.13}] 0.36
                hwire metal2 $yd [lindex $drains 0] $xd_left 0.36
                via2 $xd_left $yd
            } else {
                hwire metal2 $ys [expr {[lindex $sources 0] - 0.13}] [expr {$ring_x2 + 0.9}] 0.36
                hwire metal2 $yd $xd_right [lindex $drains end] 0.36
                via2 $xd_right $yd
            }

            # join the active gates, and tie each dummy to its neighbour strip
            set first [expr {$ox + (1 - ($nf - 1) / 2.0) * $pitch}]
            set last [expr {$ox + ($half - ($nf - 1) / 2.0) * $pitch}]
            hwire metal1 [expr {$yc + $gy}] [expr {$first - $pad}] [expr {$last + $pad}] 0.23
            hwire metal1 [expr {$yc - $gy}] [expr {$first - $pad}] [expr {$last + $pad}] 0.23
            set xg [expr {$ox + (($half + 1) / 2 - ($nf - 1) / 2.0) * $pitch}]
            stack $xg [expr {$yc + $gy}]
            if {$r == 0} {pin $row $gate $xg [expr {$yc + $gy}]}
            foreach j [list 0 [expr {$nf - 1}]] {
                set xj [expr {$ox + ($j - ($nf - 1) / 2.0) * $pitch}]
                set outer [expr {($j == 0) == ($side eq "left")}]
                if {$outer || $inner eq $source} {
                    via1 $xj [expr {$yc + $gy}] h
                    vwire metal2 $xj $ys [expr {$yc + $gy}] 0.26
                } else {
                    via1 $xj [expr {$yc - $gy}] h
                    vwire metal2 $xj [expr {$yc - $gy}] $yd 0.26
                }
            }
        }

        # wire the reference finger and its dummies
        if {$r == $centre_row} {
            set ox [lindex $slot_origin 0]
            set rp $slot_pitch
            foreach k {0 1} {via1 [expr {$ox + ($k - 1.5) * $rp}] $ys}
            foreach k {2 3} {via1 [expr {$ox + ($k - 1.5) * $rp}] $yd}
            set x2 [expr {$ox + $rp}]
            set x0 [expr {$ox - $rp}]
            hwire metal2 $ys [expr {$ox - 1.5 * $rp - 0.13}] [expr {$ox - 0.5 * $rp + 0.13}] 0.36
            via2 $x0 $ys
            pin $row $ref_source $x0 $ys
            set start [expr {$ref_gate eq $ref_drain ? $ox - 0.13 : $ox + 0.5 * $rp - 0.13}]
            hwire metal2 $yd $start [expr {$ox + 1.5 * $rp + 0.13}] 0.36
            via2 $x2 $yd
            pin $row $ref_drain $x2 $yd
            via1 $x0 [expr {$yc + $gy}] h
            vwire metal2 $x0 $ys [expr {$yc + $gy}] 0.26
            via1 $x2 [expr {$yc - $gy}] h
            vwire metal2 $x2 [expr {$yc - $gy}] $yd 0.26
            if {$ref_gate eq $ref_drain} {
                via1 $ox [expr {$yc - $gy}] h
                vwire metal2 $ox [expr {$yc - $gy}] $yd 0.26
            } else {
                stack $ox [expr {$yc + $gy}]
                pin $row $ref_gate $ox [expr {$yc + $gy}]
            }
        }

        if {$r == 0} {
            via2 [expr {$ring_x1 - 0.9}] $ys
            via2 [expr {$ring_x2 + 0.9}] $ys
            pin $row $source [expr {$ring_x1 - 0.9}] $ys
            pin $row $source [expr {$ring_x2 + 0.9}] $ys
            pin $row $drain $xd_left $yd
            pin $row $drain $xd_right $yd
        } else {
            via2 [expr {$ring_x1 - 0.9}] $ys
            via2 [expr {$ring_x2 + 0.9}] $ys
            via2 $xd_left $yd
            via2 $xd_right $yd
        }
        tap_ring $row $model $ring_x1 [expr {$y_row - 0.7}] $ring_x2 [expr {$top + 0.7}]
        set y_row [expr {$top + 1.4}]
    }
    return [list [expr {$ring_x2 + 1.8}] [expr {$top + 1.0}]]
}

# Feedback resistor and its copies: equal devices in one row and one orientation, the
# first copy of the table in the middle, a dummy at each end, and one poly strap over
# all their gates
proc matched_row {row entries x y} {
    set order {}
    foreach entry $entries {
        lassign $entry name model w l nf m count nets
        for {set c 0} {$c < $count} {incr c} {lappend order [list ${name}_$c $nets]}
    }
    set middle [lindex $order 0]
    set copies [lrange $order 1 end]
    set half [expr {[llength $copies] / 2}]
    set order [concat [lrange $copies 0 [expr {$half - 1}]] [list $middle] [lrange $copies $half end]]
    set order [concat [list [list dummy_left {vss vss vss}]] $order [list [list dummy_right {vss vss vss}]]]

    set ring_x1 [expr {$x + 0.9}]
    set cursor [expr {$ring_x1 + 2.15}]
    set gates {}
    set top 0
    foreach device $order {
        lassign $device name nets
        lassign [place ${model}_01v8 ${row}_$name $cursor [expr {$y + 1.4}] [mos_params $model $w $l $nf $m 0]] origin outline
        set cursor [expr {[mos_wiring $row $model $w $l $nf $m $nets $origin $outline] + 1.05}]
        if {![string match dummy* $name]} {lappend gates [lindex $origin 0]}
        set yc [lindex $origin 1]
        set top [lindex $outline 3]
    }
    set gy [gate_offset $model $w]
    hwire poly [expr {$yc + $gy}] [expr {[lindex $gates 0] - $l / 2.0}] [expr {[lindex $gates end] + $l / 2.0}] 0.33
    set ring_x2 [expr {$cursor - 1.05 + 0.65}]
    tap_ring $row $model $ring_x1 $y $ring_x2 [expr {$top + 0.9}]
    return [list [expr {$ring_x2 + 1.8}] [expr {$top + 1.2}]]
}

# Capacitor array. Units nearest the centre are the first entry's (Cf), the next ones the
# second's (Cpz), and a ring of dummy units surrounds them. Every unit's top plate takes one
# via to one of two metal 5 lines over its row, and bottom plates of one net are bridged on
# metal 3. The first entry's bottom plate leaves through the gap between its middle rows.
set exits {}

proc capacitor_array {row entries x y} {
    global unit_gap exits
    lassign [lindex $entries 0] inner_name - w l - - inner_count inner_nets
    lassign [lindex $entries 1] outer_name - - - - - outer_count outer_nets

    # Size the smallest square of active units. Its side is even, so that its centre
    # falls between units when the inner count is even.
    set columns [expr {int(ceil(sqrt($inner_count + $outer_count)))}]
    if {($columns - $inner_count) % 2} {incr columns}
    set rows $columns
    set px [expr {$w + 1.86 + $unit_gap}]
    set py [expr {$l + 0.4 + $unit_gap}]
    set grid_columns [expr {$columns + 2}]
    set grid_rows [expr {$rows + 2}]

    # assign units by distance from the centre
    set places {}
    for {set i 1} {$i <= $rows} {incr i} {
        for {set j 1} {$j <= $columns} {incr j} {
            set distance [expr {hypot($i - ($grid_rows - 1) / 2.0, $j - ($grid_columns - 1) / 2.0)}]
            lappend places [list $distance $i $j]
        }
    }
    set places [lsort -real -index 0 $places]
    array set kind {}
    for {set i 0} {$i < $grid_rows} {incr i} {
        for {set j 0} {$j < $grid_columns} {incr j} {set kind($i,$j) dummy}
    }
    foreach place $places {
        lassign $place - i j
        if {$inner_count > 0} {
            set kind($i,$j) inner
            incr inner_count -1
        } elseif {$outer_count > 0} {
            set kind($i,$j) outer
            incr outer_count -1
        }
    }

    # place units, each cell named after its entry
    array set unit_name [list inner $inner_name outer $outer_name dummy dummy]
    set rows_with_inner {}
    for {set i 0} {$i < $grid_rows} {incr i} {
        for {set j 0} {$j < $grid_columns} {incr j} {
            set ox($j) [expr {$x + $j * $px + $w / 2.0 + 0.93}]
            set oy($i) [expr {$y + $i * $py + $l / 2.0 + 0.2}]
            place cap_mim_m3_1 ${row}_$unit_name($kind($i,$j))_$i.$j [expr {$ox($j) - $w / 2.0 - 0.93}] [expr {$oy($i) - $l / 2.0 - 0.2}] [list w $w l $l]
            if {$kind($i,$j) eq "dummy"} {
                rect metal4 [expr {$ox($j) + $w / 2.0 - 1.0}] [expr {$oy($i) - 0.5}] [expr {$ox($j) + $w / 2.0 + 0.5}] [expr {$oy($i) + 0.5}]
            }
            if {$kind($i,$j) eq "inner" && $i ni $rows_with_inner} {lappend rows_with_inner $i}
        }
    }
    set right [expr {$x + $grid_columns * $px - $unit_gap}]

    # join the dummies on metal 4 around the ring, tied to vss at the top right
    for {set i 0} {$i < $grid_rows} {incr i} {
        for {set j 0} {$j < $grid_columns} {incr j} {
            if {$kind($i,$j) ne "dummy"} continue
            set j2 [expr {$j + 1}]
            set i2 [expr {$i + 1}]
            if {$j2 < $grid_columns && $kind($i,$j2) eq "dummy"} {
                rect metal4 [expr {$ox($j) + $w / 2.0 + 0.8}] [expr {$oy($i) - 0.5}] [expr {$ox($j2) - $w / 2.0 - 0.435}] [expr {$oy($i) + 0.5}]
            }
            if {$i2 < $grid_rows && $kind($i2,$j) eq "dummy"} {
                rect metal4 [expr {$ox($j) - 1.23}] [expr {$oy($i) + $l / 2.0 - 0.295}] [expr {$ox($j) - 0.23}] [expr {$oy($i2) - $l / 2.0 + 0.295}]
            }
        }
    }
    set top_row [expr {$grid_rows - 1}]
    lappend exits [list vss metal4 $oy($top_row) [expr {$ox([expr {$grid_columns - 1}]) + $w / 2.0 + 0.6}]]

    # wire top plates, the outer units to the upper line and the inner ones to the lower
    set line [expr {($l - 0.39) / 2.0 - 0.81 - 0.3}]
    for {set i 1} {$i <= $rows} {incr i} {
        set lower [expr {$i in $rows_with_inner ? [lindex $inner_nets 0] : [lindex $outer_nets 0]}]
        hwire metal5 [expr {$oy($i) + $line}] $x $right 1.6
        hwire metal5 [expr {$oy($i) - $line}] $x $right 1.6
        lappend exits [list [lindex $outer_nets 0] metal5 [expr {$oy($i) + $line}] $right]
        lappend exits [list $lower metal5 [expr {$oy($i) - $line}] $right]
        for {set j 1} {$j <= $columns} {incr j} {
            if {$kind($i,$j) eq "inner"} {via4 [expr {$ox($j) - 0.73}] [expr {$oy($i) - $line}]}
            if {$kind($i,$j) eq "outer"} {via4 [expr {$ox($j) - 0.73}] [expr {$oy($i) + $line}]}
        }
    }

    # bridge bottom plates, leaving the inner net a way out between its middle rows
    set exit_row [lindex $rows_with_inner 0]
    set inner_columns {}
    for {set j 0} {$j < $grid_columns} {incr j} {
        if {$kind($exit_row,$j) eq "inner"} {lappend inner_columns $j}
    }
    set last_inner [lindex $inner_columns end]
    set half_x [expr {$w / 2.0 + 0.93}]
    set half_y [expr {$l / 2.0 + 0.2}]
    for {set i 0} {$i < $grid_rows} {incr i} {
        for {set j 0} {$j < $grid_columns} {incr j} {
            if {$kind($i,$j) eq "dummy"} continue
            if {$j + 1 < $grid_columns && $kind($i,[expr {$j + 1}]) eq $kind($i,$j)} {
                rect metal3 [expr {$ox($j) + $half_x - 0.1}] [expr {$oy($i) - 1.5}] [expr {$ox([expr {$j + 1}]) - $half_x + 0.1}] [expr {$oy($i) + 1.5}]
            }
            set crossing [expr {$i == $exit_row && $j > $last_inner}]
            if {$i + 1 < $grid_rows && $kind([expr {$i + 1}],$j) eq $kind($i,$j) && !$crossing} {
                rect metal3 [expr {$ox($j) - 1.5}] [expr {$oy($i) + $half_y - 0.1}] [expr {$ox($j) + 1.5}] [expr {$oy([expr {$i + 1}]) - $half_y + 0.1}]
            }
        }
    }
    set corridor [expr {$oy($exit_row) + $py / 2.0}]
    hwire metal3 $corridor [expr {$ox($last_inner) - 1.5}] [expr {$right + 1.0}] 0.6
    via3 [expr {$right + 0.8}] $corridor
    lappend exits [list [lindex $inner_nets 1] metal4 $corridor [expr {$right + 0.8}]]

    # lead the outer net out between the first two active rows
    set outer_exit [expr {$oy(1) + $py / 2.0}]
    hwire metal3 $outer_exit [expr {$ox($columns) - 1.5}] [expr {$right + 1.0}] 0.6
    via3 [expr {$right + 0.8}] $outer_exit
    lappend exits [list [lindex $outer_nets 1] metal4 $outer_exit [expr {$right + 0.8}]]
    return [list [expr {$right + 2.0}] [expr {$y + $grid_rows * $py}]]
}

# A single capacitor beside the array, lower left at (x, y): top plate out on metal 5,
# bottom plate out on metal 4
proc capacitor {row name w l nets x y} {
    global exits
    lassign $nets top_net bottom_net
    lassign [place cap_mim_m3_1 $name $x $y [list w $w l $l]] origin outline
    lassign $origin ox oy
    via4 [expr {$ox - 0.73}] $oy
    hwire metal5 $oy [expr {$ox - 0.73}] [expr {$ox + $w / 2.0 + 2.0}] 1.6
    lappend exits [list $top_net metal5 $oy [expr {$ox + $w / 2.0 + 2.0}]]
    set yb [expr {$oy - $l / 2.0 + 0.4}]
    hwire metal4 $yb [expr {$ox + $w / 2.0 + 0.43}] [expr {$ox + $w / 2.0 + 2.0}] 0.4
    lappend exits [list $bottom_net metal4 $yb [expr {$ox + $w / 2.0 + 2.0}]]
    return [lindex $outline 2]
}

# Sort nets with vdd beside vss, so that no signal wire runs along the supply
proc supplies_first {nets} {
    set order {}
    foreach supply {vdd vss} {
        if {$supply in $nets} {lappend order $supply}
    }
    foreach net [lsort $nets] {
        if {$net ni {vdd vss}} {lappend order $net}
    }
    return $order
}

# Put a shield on each side of the guarded nets in a list of wires
proc with_shields {nets} {
    global shielded
    set order {}
    foreach net $nets {
        if {[dict exists $shielded $net]} {
            set shield shield/[dict get $shielded $net]
            lappend order $shield $net $shield
        } else {
            lappend order $net
        }
    }
    return $order
}

# Assign the channel above a row one metal 4 track for each net of its pins
proc channel_tracks {row base} {
    global pins track_pitch tracks shields
    set nets {}
    foreach pin $pins {
        if {[lindex $pin 0] eq $row && [lindex $pin 1] ni $nets} {lappend nets [lindex $pin 1]}
    }
    set k 0
    foreach net [with_shields [supplies_first $nets]] {
        set y [expr {$base + 0.45 + $k * $track_pitch}]
        if {[string match shield/* $net]} {
            lappend shields [list [string range $net 7 end] $y]
        } else {
            set tracks($row,$net) $y
        }
        incr k
    }
    return [expr {$base + $k * $track_pitch + 0.45}]
}

# Draw the rows from the bottom up
set shields {}
set y 0
set right 0
foreach row $row_order {
    set entries {}
    foreach {place_row name model w l nf m count nets} $devices {
        if {$place_row eq $row} {lappend entries [list $name $model $w $l $nf $m $count $nets]}
    }
    puts "drawing row $row"
    switch $row {
        input {
            lassign [finger_array $row [lindex $entries 0] [lindex $entries 1] 0 $y] x_end top
        }
        nwell {
            lassign [finger_array $row [lindex $entries 0] [lindex $entries 1] 0 $y] x_end top
            lassign [plain_row $row [lrange $entries 2 end] $x_end $y] x_end top_plain
            rect nwell 0 [expr {$y - 0.4}] [expr {$x_end - 0.3}] [expr {max($top, $top_plain) - 0.2}]
            set top [expr {max($top, $top_plain)}]
        }
        feedback {
            lassign [matched_row $row $entries 0 $y] x_end top
        }
        capacitor {
            lassign [capacitor_array $row [lrange $entries 0 1] 0 [expr {$y + 2.0}]] x_end top
            lassign [lindex $entries 2] name - w l - - - nets
            set x_end [capacitor $row ${row}_$name $w $l $nets [expr {$x_end + 1.0}] [expr {$y + 2.0 + $unit_gap / 2.0}]]
        }
        default {
            lassign [plain_row $row $entries 0 $y] x_end top
        }
    }
    set right [expr {max($right, $x_end)}]
    set y [expr {[channel_tracks $row [expr {$top + 0.8}]] + $row_gap}]
}

# Give each net that leaves its row a metal 3 spine at the right
set spine_nets {}
foreach pin $pins {
    set net [lindex $pin 1]
    set seen($net,[lindex $pin 0]) 1
}
foreach key [array names seen] {
    lassign [split $key ,] net row
    lappend rows_of($net) $row
}
foreach exit $exits {lappend rows_of([lindex $exit 0]) capacitor}
foreach net [lreverse [supplies_first [array names rows_of]]] {
    if {[llength [lsort -unique $rows_of($net)]] > 1 || $net in $ports || $net in $probes} {
        lappend spine_nets $net
    }
}
set slots [with_shields $spine_nets]
set shield_spines {}
for {set k 0} {$k < [llength $slots]} {incr k} {
    set net [lindex $slots $k]
    set x [expr {$right + 2.0 + $k * $spine_pitch}]
    if {[string match shield/* $net]} {
        set guarded [lindex $slots [expr {$k + 1}]]
        if {![dict exists $shielded $guarded]} {set guarded [lindex $slots [expr {$k - 1}]]}
        lappend shield_spines [list $x $guarded [string range $net 7 end]]
    } else {
        set spine($net) $x
        set low($net) 1e9
        set high($net) -1e9
    }
}

# Run risers from the pins to their tracks, and tracks along the channel to the spines
route_pins
foreach exit $exits {
    lassign $exit net layer y x
    set x2 $spine($net)
    if {$layer eq "metal5"} {
        hwire metal5 $y $x $x2 1.6
        via4 $x2 $y
    } else {
        hwire metal4 $y $x $x2 0.4
    }
    via3 $x2 $y
    set low($net) [expr {min($low($net), $y)}]
    set high($net) [expr {max($high($net), $y)}]
}

# Run shield tracks to their supply's spine
foreach shield $shields {
    lassign $shield supply y
    hwire metal4 $y 0 [expr {$spine($supply) + 0.2}] 0.4
    via3 $spine($supply) $y
    set low($supply) [expr {min($low($supply), $y)}]
    set high($supply) [expr {max($high($supply), $y)}]
}
foreach net $spine_nets {
    vwire metal3 $spine($net) [expr {$low($net) - 1.0}] [expr {$high($net) + 0.3}] 0.6
}

# Tie shield spines to every wire of their supply that they cross
foreach shield $shield_spines {
    lassign $shield x net supply
    set y1 [expr {$low($net) - 1.0}]
    set y2 [expr {$high($net) + 0.3}]
    vwire metal3 $x $y1 $y2 0.6
    set crossings {}
    foreach track $shields {
        if {[lindex $track 0] eq $supply} {lappend crossings [lindex $track 1]}
    }
    foreach key [array names tracks *,$supply] {lappend crossings $tracks($key)}
    foreach y $crossings {
        if {$y > $y1 + 0.3 && $y < $y2 - 0.3 && $x < $spine($supply)} {via3 $x $y}
    }
}

# Label the ports in the schematic's order, then the probed inner nets
set index 1
foreach net [concat $ports $probes] {
    set x $spine($net)
    set y [expr {$low($net) - 0.7}]
    box values [unit $x] [unit $y] [unit $x] [unit $y]
    label $net c metal3
    if {$net in $ports} {
        port make $index
        incr index
    }
}

select top cell
puts "core outline [box size]"
file mkdir build/layout
gds write build/layout/scarf_core.gds
quit -noprompt

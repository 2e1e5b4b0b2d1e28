# SCARF bias tree layout

# Reference leg, one row from the left: name, kit device, width and length (um), fingers or
# series segments, then its nets (MOSFET: source gate drain; resistor: the two ends)
set reference {
    cascode nfet 10   0.5 1 {mirror_drain iref vbn}
    mirror  nfet 10   1   1 {vss vbn mirror_drain}
    shift   0p35 0.35 20  1 {iref vbn}
}

# Filters of one channel, one column each from the left: block, input, resistor kit device,
# width, length and series segments, then MIM unit width, length and count. The output is
# named after the input and the block. Each block's pair sits together, in the order that
# the blocks follow along the channel, and every output leaves at the top edge, which faces
# the blocks. Five segments of 66 um stand as tall as two units. A length that the segments do
# not divide must be written as a decimal, because Tcl would cut the quotient to an integer.
set filters {
    csa    vbn  0p35 0.35 330 5 30 30 2
    csa    vbnc 0p35 0.35 330 5 30 30 2
    pz     vbn  0p35 0.35 330 5 30 30 2
    pz     vbnc 0p35 0.35 330 5 30 30 2
    shaper vbn  0p35 0.35 330 5 30 30 2
    shaper vbnc 0p35 0.35 330 5 30 30 2
    disc   vbn  0p35 0.35 330 5 30 30 2
    disc   vbnc 0p35 0.35 330 5 30 30 2
}

# Ports of each cell in the order of cells/scarf_bias.spice
set reference_ports {iref vbn vss}
set branch_ports {vbn vbnc vbn_csa vbnc_csa vbn_pz vbnc_pz vbn_shaper vbnc_shaper vbn_disc vbnc_disc vss}
set ports {iref vbn_csa vbnc_csa vbn_pz vbnc_pz vbn_shaper vbnc_shaper vbn_disc vbnc_disc vdd vss}

# Bus along the bottom of both cells, one metal 4 track a net. The reference leg's iref track
# lies at the height of the branches' vbnc track, so the top cell joins them straight across.
# vss is the highest shared track, so that the bottom plates come down to it on metal 4.
set bus {
    reference {vbn 0.45 iref 1.35 vss 2.25 mirror_drain 3.15}
    branches  {vbn 0.45 vbnc 1.35 vss 2.25}
}

# Set spacings in um
set device_y 4.5
set unit_gap 3.0
set pair_gap 6.0
set cell_gap 2.0

random seed 1
drc off
snap internal

# Drawing procedures shared by every block
source layout/draw.tcl

proc pins_of {row} {
    global pins
    set found {}
    foreach pin $pins {
        if {[lindex $pin 0] eq $row} {lappend found [lrange $pin 1 end]}
    }
    return $found
}

# Drop a metal 3 riser from a pin to its bus track
proc to_track {tracks net x y} {
    set track [dict get $tracks $net]
    vwire metal3 $x $y $track 0.4
    via3 $x $track
}

# Label a net on a metal 4 patch centred on (x, y), as a port when index is given
proc port_label {net x y {index ""}} {
    rect metal4 [expr {$x - 0.3}] [expr {$y - 0.2}] [expr {$x + 0.3}] [expr {$y + 0.2}]
    box values [unit $x] [unit $y] [unit $x] [unit $y]
    label $net c metal4
    if {$index ne ""} {port make $index}
}

# Outline of the cell being drawn, in um
proc cell_box {} {
    select top cell
    set outline [lmap value [box values] {expr {$value / 200.0}}]
    select clear
    lassign $outline x1 y1 x2 y2
    puts [format "%s outline %.2f x %.2f um" [cellname list self] [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    return $outline
}

# One filter column, left edge at x: the resistor standing at the left with its input at its
# foot, dropped to the bus, and the MIM units stacked at its right. The output leaves the
# resistor's head on metal 4 and runs through the units' top plates to the top edge. Bottom
# plates come down to the vss track on metal 4 from the contact strip at the right of each
# unit, because metal 3 must keep 1.34 um from a MIM (capm.11).
# Returns the x of the output, the top edge and the right edge.
proc filter_column {column x} {
    global bus device_y unit_gap
    lassign $column output input model w l segments cap_w cap_l units
    set tracks [dict get $bus branches]
    resistor $output ${output}_resistor $model $w $l $segments [list $input $output] [expr {$x + 1.0}] $device_y
    foreach pin [pins_of $output] {
        lassign $pin net px py
        if {$net eq $input} {to_track $tracks $net $px $py} else {lassign [list $px $py] out_x out_y}
    }

    # stack the units and join their top plates
    set cap_x [expr {$out_x + 1.9}]
    set plate_x [expr {$cap_x + $cap_w / 2.0 + 0.2}]
    set y $device_y
    set from {}
    for {set u 0} {$u < $units} {incr u} {
        lassign [place cap_mim_m3_1 ${output}_unit$u $cap_x $y [list w $cap_w l $cap_l]] origin outline
        set cy [lindex $origin 1]
        if {$from ne ""} {vwire metal4 $plate_x $from [expr {$cy - $cap_l / 2.0 + 1.0}] 2.0}
        set from [expr {$cy + $cap_l / 2.0 - 1.0}]
        set y [expr {[lindex $outline 3] + $unit_gap}]
        set unit_top [lindex $outline 3]
    }
    set right [lindex $outline 2]

    # run the output from the resistor's head over the top plate to the top edge
    rect metal3 [expr {$out_x - 0.3}] [expr {$out_y - 0.3}] [expr {$out_x + 0.3}] [expr {$out_y + 0.3}]
    via3 $out_x $out_y
    hwire metal4 $out_y [expr {$out_x - 0.3}] [expr {$plate_x + 1.0}] 0.6
    set top [expr {max($out_y + 0.3, $unit_top) + 1.5}]
    vwire metal4 $plate_x $from $top 2.0

    # bottom plates down to vss
    vwire metal4 [expr {$right - 0.26}] [expr {[dict get $tracks vss] - 0.2}] [expr {$unit_top - 0.3}] 0.48
    return [list $plate_x $top $right]
}

# Reference leg
puts "drawing scarf_bias_ref"
load scarf_bias_ref -silent
select top cell
erase *
set entries {}
foreach {name model w l segments nets} $reference {
    lappend entries [list $name $model $w $l $segments 1 1 $nets]
}
set right [lindex [plain_row reference $entries 0 $device_y] 0]
set tracks [dict get $bus reference]
set ends {}
foreach pin [pins_of reference] {
    lassign $pin net x y
    to_track $tracks $net $x $y
    dict lappend ends $net $x
}

# run the ports' tracks out to the right edge, where the top cell meets them
dict for {net y} $tracks {
    set xs [lsort -real [dict get $ends $net]]
    set x2 [expr {$net in $reference_ports ? $right : [lindex $xs end] + 0.2}]
    hwire metal4 $y [expr {[lindex $xs 0] - 0.2}] $x2 0.4
}
set index 1
foreach net $reference_ports {
    port_label $net [expr {$right - 0.3}] [dict get $tracks $net] $index
    incr index
}
lassign [cell_box] - - reference_right reference_top

# Branches of one channel
puts "drawing scarf_bias_branches"
load scarf_bias_branches -silent
select top cell
erase *
set tracks [dict get $bus branches]
set x 1.0
set outputs {}
set previous [lindex $filters 0]
foreach {block input model w l segments cap_w cap_l units} $filters {
    if {$block ne $previous} {set x [expr {$x + $pair_gap - $unit_gap}]}
    set previous $block
    set output ${input}_$block
    lassign [filter_column [list $output $input $model $w $l $segments $cap_w $cap_l $units] $x] out_x top right
    dict set outputs $output [list $out_x $top]
    set x [expr {$right + $unit_gap}]
}
dict for {net y} $tracks {
    hwire metal4 $y 0 $right 0.4
}
set index 1
foreach net $branch_ports {
    if {[dict exists $tracks $net]} {
        port_label $net 0.3 [dict get $tracks $net] $index
    } else {
        lassign [dict get $outputs $net] px py
        port_label $net $px [expr {$py - 0.2}] $index
    }
    incr index
}
cell_box

# Top cell: the reference leg at the left, the branches beside it on the same bus
puts "drawing scarf_bias"
load scarf_bias -silent
select top cell
erase *
set branches_x [on_grid [expr {$reference_right + $cell_gap}]]
getcell scarf_bias_ref child 0 0 parent 0um 0um
getcell scarf_bias_branches child 0 0 parent ${branches_x}um 0um

# join the bus
foreach net {vbn iref vss} {
    set y [dict get $bus reference $net]
    hwire metal4 $y [expr {$reference_right - 0.6}] [expr {$branches_x + 0.6}] 0.4
    set join_x($net) [expr {($reference_right + $branches_x) / 2.0}]
}

# Label the ports in the schematic's order. vdd is not used inside the tree and gets a
# patch of its own at the top left.
set index 1
foreach net $ports {
    if {$net eq "vdd"} {
        port_label $net 0.5 [expr {$reference_top + 1.0}] $index
    } elseif {[info exists join_x($net)]} {
        port_label $net $join_x($net) [dict get $bus reference $net] $index
    } else {
        lassign [dict get $outputs $net] px py
        port_label $net [expr {$branches_x + $px}] [expr {$py - 0.2}] $index
    }
    incr index
}

cell_box
file mkdir build/layout
gds write build/layout/scarf_bias.gds
quit -noprompt

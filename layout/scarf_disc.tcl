# SCARF discriminator layout

# Device table. Each row is one device of cells/scarf_disc.spice: placement row, name, kit
# device, width and length (um), fingers (a resistor's series segments), then its nets
# (MOSFET: source gate drain; resistor: its two ends; capacitor: top plate, bottom plate).
# A row is placed left to right in table order with its capacitors last, and a row's
# interdigitated group is drawn where its first device stands in the table.
set devices {
    mirror xrfd 0p69 0.69 15   3  {src_fd vss}
    mirror xrfm 0p69 0.69 15   3  {src_fm vss}
    mirror xfd  nfet 2    1    4  {src_fd fold fold}
    mirror xfm  nfet 2    1    4  {src_fm fold decision}
    mirror xcl  nfet 1    0.5  1  {vss decision decision}
    mirror xcs  nfet 1    0.5  4  {vss decision cascode}
    mirror xcc  nfet 1    0.15 1  {cascode vbnc flip}
    mirror xi1n nfet 1    0.15 1  {vss flip stage_a}
    mirror xi2n nfet 0.42 0.15 1  {vss stage_a stage_b}
    mirror xon  nfet 1    0.15 1  {vss stage_b trig}
    mirror xcr  mim  14   14   1  {reference vss}

    output xoa  pfet 1    2    20 {src_fold gate_out fold}
    output xob  pfet 1    2    20 {src_decision gate_ref decision}
    output xoh  pfet 0.5  16   1  {vdd gate_ref hysteresis}
    output xsw  pfet 0.42 0.15 1  {hysteresis flip decision}
    output xpl  pfet 8    1    1  {vdd pbias flip}
    output xpc  pfet 1    1.5  1  {vdd pbias decision}
    output xi1p pfet 0.42 0.5  1  {vdd flip stage_a}
    output xi2p pfet 0.42 0.15 1  {vdd stage_a stage_b}
    output xop  pfet 2    0.15 1  {vdd stage_b trig}
    output xroa 0p69 0.69 15   3  {src_fold vdd}
    output xrob 0p69 0.69 15   3  {src_decision vdd}

    load   xla  pfet 1    2    5  {src_out gate_out load_out}
    load   xlb  pfet 1    2    5  {src_ref gate_ref load_ref}
    load   xrla 0p69 0.69 60   8  {src_out vdd}
    load   xrlb 0p69 0.69 60   8  {src_ref vdd}

    pair   xm1  nfet 4    2    5  {out gate_bias load_out}
    pair   xm2  nfet 4    2    5  {reference gate_bias load_ref}
    pair   xmb  nfet 4    2    5  {reference gate_bias gate_bias}
    pair   xfa  nfet 2    0.5  1  {gate_out load_out vdd}
    pair   xfb  nfet 2    0.5  1  {gate_ref load_ref vdd}
    pair   xsfa nfet 8    1    1  {vss vbn gate_out}
    pair   xsfb nfet 8    1    1  {vss vbn gate_ref}

    bias   xpb  pfet 20   1    1  {vdd pbias pbias}
    bias   xpr  pfet 20   2    1  {vdd pbias gate_bias}
    bias   xspd pfet 8    16   1  {vdd servo_gate servo_a}
    bias   xspm pfet 8    16   1  {vdd servo_gate servo_out}
    bias   xmu  nfet 10   0.5  1  {sink_mid vbnc pbias}
    bias   xml  nfet 10   1    1  {vss vbn sink_mid}
    bias   xcg  mim  10   20   1  {gate_bias vss}
    bias   xcsa mim  10   10   1  {servo_a vdd}
    bias   xcso mim  20   20   1  {servo_out vss}

    servo  xst  nfet 2    1    1  {vss vbn servo_common}
    servo  xsv1 nfet 5    2    5  {servo_common vth servo_da}
    servo  xsr1 nfet 5    2    5  {servo_common reference servo_db}
    servo  xsr2 nfet 5    2    5  {servo_common reference servo_db}
    servo  xsv2 nfet 5    2    5  {servo_common vth servo_da}
    servo  xsca nfet 2    2    1  {servo_da vbnc servo_a}
    servo  xscb nfet 2    2    1  {servo_db vbnc servo_out}
    servo  xsgf nfet 1    1    1  {servo_gate servo_a vdd}
    servo  xsgs nfet 2    1    1  {vss vbn servo_gate}
    servo  xsf  nfet 4    0.5  1  {reference servo_out vdd}
    servo  xrs  0p35 0.35 14   2  {reference vss}
}

# Interdigitated groups, one a row: stacked rows of each piece, then each piece's device
# and fingers in placement order. A group sits in one tap ring between two dummies. The
# pair's pieces mirror each other, xm1 against xm2 and xmb against itself, so all three
# share one centroid. The loads' pieces mirror likewise, within 0.1 finger.
set groups {
    mirror 1 {xfd 2 xfm 2 xfm 2 xfd 2}
    output 5 {xoa 10 xob 10 xob 10 xoa 10}
    load   1 {xla 1 xlb 2 xla 2 xlb 2 xla 2 xlb 1}
    pair   1 {xmb 1 xm1 1 xm2 1 xm1 1 xm2 2 xmb 3 xm1 2 xm2 1 xm1 1 xm2 1 xmb 1}
    servo  1 {xsv1 5 xsr1 5 xsr2 5 xsv2 5}
}

# List ports in the order of cells/scarf_disc.spice, then inner nets that benches probe
set ports {out vth trig vbn vbnc vdd vss}
set probes {reference gate_bias decision flip}

# Stack rows from the bottom up
set row_order {mirror output load pair bias servo}

# Nets whose pins in two neighbouring rows meet in the channel between them, named by the
# lower row. This keeps the high-impedance nodes off the spines. The first row's other pins
# drop into a channel under it, so its channel carries only the second stage.
set local_nets {
    mirror {decision fold flip cascode stage_a stage_b trig}
    output {gate_out gate_ref}
    load   {load_out load_ref}
    pair   {gate_bias}
    bias   {servo_a servo_out servo_gate}
    servo  {}
}

# Order tracks and spines with the supplies and quiet nets first and trig last, so that
# the output edge and the inverter nodes run farthest from out, vth, reference and
# gate_bias. Decision takes the lowest track of its channel, with fold and cascode between
# it and flip.
set net_order {vss vdd vbn vbnc pbias sink_mid vth reference gate_bias out load_out load_ref
    gate_out gate_ref src_out src_ref servo_common servo_da servo_db servo_a servo_out servo_gate
    hysteresis src_fd src_fm src_fold src_decision decision fold cascode flip stage_a stage_b trig}

# Indent a row where its risers would otherwise meet those of the row below in a loop
set indents {output 1.5}

# Set spacings in um
set row_gap 1.0
set track_pitch 0.9
set local_pitch 1.8
set spine_pitch 1.0

random seed 1
drc off
snap internal
load scarf_disc -silent
select top cell
erase *

source layout/draw.tcl

foreach {row name kind w l nf nets} $devices {
    dict set device $name [list $row $kind $w $l $nf $nets]
}
foreach {row stack pattern} $groups {
    dict set group_of $row [list $stack $pattern]
}

# Check that each group's pieces add up to its devices' fingers
foreach {row stack pattern} $groups {
    set count {}
    foreach {name fingers} $pattern {
        if {$fingers % $stack} {error "$name: $fingers fingers do not fill $stack rows"}
        dict incr count $name $fingers
    }
    dict for {name fingers} $count {
        if {$fingers != [lindex [dict get $device $name] 4]} {error "$name: group holds $fingers fingers"}
    }
}

# Pieces of a group in one orientation, with a dummy at each end whose terminals all sit
# on the supply of its type, inside one tap ring. Stacked rows of a piece are joined on
# metal 3 at each pin, so that a riser may leave either way.
proc group_row {row x y} {
    global group_of device pins
    lassign [dict get $group_of $row] stack pattern
    lassign [dict get $device [lindex $pattern 0]] - model w l
    set supply [expr {$model eq "pfet" ? "vdd" : "vss"}]
    set order [concat [list dummy $stack] $pattern [list dummy $stack]]
    set dy [row_pitch $model $w]

    set ring_x1 [expr {$x + 0.9}]
    set cursor [expr {$ring_x1 + 2.15}]
    set top 0
    set k 0
    foreach {name fingers} $order {
        if {$name eq "dummy"} {
            set nets [list $supply $supply $supply]
        } else {
            set nets [lindex [dict get $device $name] end]
        }
        set nf [expr {$fingers / $stack}]
        lassign [place ${model}_01v8 ${row}_${name}_$k $cursor [expr {$y + 1.4}] [mos_params $model $w $l $nf $stack 0]] origin outline
        set cursor [expr {[mos_wiring $row $model $w $l $nf $stack $nets $origin $outline] + 1.05}]
        if {$stack > 1} {
            foreach pin [lrange $pins end-2 end] {
                lassign $pin - - px py
                vwire metal3 $px $py [expr {$py + ($stack - 1) * $dy}] 0.4
            }
        }
        set top [lindex $outline 3]
        incr k
    }
    set ring_x2 [expr {$cursor - 1.05 + 0.65}]
    tap_ring $row $model $ring_x1 $y $ring_x2 [expr {$top + 0.9}]
    return [list [expr {$ring_x2 + 1.8}] [expr {$top + 1.2}]]
}

# Capacitors side by side, lower left at (x, y). The bottom plate takes its pin on itself,
# near its top edge, and the top plate leaves on metal 4 to a via beside the bottom plate.
# The via keeps 1.34 um from the bottom plate, as the MIM rules ask of any other metal 3.
proc capacitor_row {row entries x y} {
    set top $y
    foreach entry $entries {
        lassign $entry name - w l - nets
        lassign $nets top_net bottom_net
        set x [expr {$x + 3.2}]
        lassign [place cap_mim_m3_1 ${row}_$name $x $y [list w $w l $l]] origin outline
        lassign $origin ox oy
        lassign $outline x1 y1 x2 y2
        set xv [expr {$x1 - 1.6}]
        hwire metal4 $oy $xv [expr {$ox - 0.73}] 0.6
        via3 $xv $oy
        pin $row $top_net $xv $oy
        pin $row $bottom_net [expr {$ox + $w / 4.0}] [expr {$y2 - 0.5}]
        set x $x2
        set top [expr {max($top, $y2)}]
    }
    return [list [expr {$x + 1.5}] [expr {$top + 1.0}]]
}

# Rank nets by the track order
proc by_net_order {nets} {
    global net_order
    set ranked {}
    foreach net $nets {lappend ranked [list [lsearch $net_order $net] $net]}
    set ordered {}
    foreach pair [lsort -integer -index 0 $ranked] {lappend ordered [lindex $pair 1]}
    return $ordered
}

# Channel (named by the row under it) that takes the pins of a net in a row
proc channel_of {row net} {
    global row_order local_nets
    set index [lsearch $row_order $row]
    set below [lindex $row_order [expr {$index - 1}]]
    if {$index > 0 && $net in [dict get $local_nets $below]} {return $below}
    if {$index == 0 && $net ni [dict get $local_nets $row]} {return base}
    return $row
}

# Collect each channel's nets from the table, with the supply of every group
foreach {row name kind w l nf nets} $devices {
    foreach net $nets {lappend channel_nets([channel_of $row $net]) $net}
}
foreach {row stack pattern} $groups {
    set model [lindex [dict get $device [lindex $pattern 0]] 1]
    set supply [expr {$model eq "pfet" ? "vdd" : "vss"}]
    lappend channel_nets([channel_of $row $supply]) $supply
}

# Reserve in a channel that starts at y one metal 4 track for each of its nets. Returns its
# top. The second stage's channel spaces its tracks wider, because flip and the inverter
# nodes swing beside decision.
proc channel {name y} {
    global channel_nets channel_base track_pitch local_pitch row_order
    set pitch [expr {$name eq [lindex $row_order 0] ? $local_pitch : $track_pitch}]
    set count [llength [lsort -unique $channel_nets($name)]]
    set channel_base($name) [list $y $pitch]
    return [expr {$y + ($count - 1) * $pitch + 0.9}]
}

# Assign a channel's tracks in the net order, except that where a riser from below would
# cross a riser coming down from the row above, the rising net takes the lower track
proc order_tracks {name} {
    global channel_nets channel_base pins tracks
    lassign $channel_base($name) base pitch
    set nets [by_net_order [lsort -unique $channel_nets($name)]]
    set rising {}
    set falling {}
    foreach pin $pins {
        lassign $pin channel net x y
        if {$channel ne $name} continue
        if {$y < $base} {lappend rising [list $net $x]} else {lappend falling [list $net $x]}
    }
    foreach net $nets {set after($net) {}}
    foreach up $rising {
        lassign $up low x
        foreach down $falling {
            lassign $down high x2
            if {$low ne $high && abs($x - $x2) < 0.75} {lappend after($high) $low}
        }
    }
    set k 0
    while {[llength $nets]} {
        set ready {}
        foreach net $nets {
            if {![llength $after($net)]} {
                set ready $net
                break
            }
        }
        if {$ready eq ""} {error "channel $name: risers cross in a loop among $nets"}
        set tracks($name,$ready) [expr {$base + 0.45 + $k * $pitch}]
        foreach net [array names after] {set after($net) [lsearch -all -inline -exact -not $after($net) $ready]}
        set nets [lsearch -all -inline -exact -not $nets $ready]
        incr k
    }
}

# Draw the rows from the bottom up, each with its channel above it. A row splits into its
# group and runs of plain devices of one kind, and each run of pfets gets its own n-well.
set y [expr {[channel base 0] + $row_gap}]
set right 0
foreach row $row_order {
    set segments {}
    set capacitors {}
    foreach {place_row name kind w l nf nets} $devices {
        if {$place_row ne $row} continue
        if {$kind eq "mim"} {
            lappend capacitors [list $name $kind $w $l $nf $nets]
            continue
        }
        if {[dict exists $group_of $row] && [lsearch -exact [lindex [dict get $group_of $row] 1] $name] >= 0} {
            if {[lsearch -exact -index 0 $segments group] < 0} {lappend segments [list group $kind {}]}
            continue
        }
        set class [expr {$kind in {nfet pfet} ? $kind : "resistor"}]
        if {![llength $segments] || [lrange [lindex $segments end] 0 1] ne [list plain $class]} {
            lappend segments [list plain $class {}]
        }
        lset segments end 2 [concat [lindex $segments end 2] [list [list $name $kind $w $l $nf 1 1 $nets]]]
    }

    puts "drawing row $row"
    set x [expr {[dict exists $indents $row] ? [dict get $indents $row] : 0}]
    set top $y
    set wells {}
    foreach segment $segments {
        lassign $segment type class entries
        set start $x
        if {$type eq "group"} {
            lassign [group_row $row $x $y] x segment_top
        } else {
            lassign [plain_row $row $entries $x $y] x segment_top
        }
        set top [expr {max($top, $segment_top)}]
        if {$class eq "pfet"} {
            if {[llength $wells] && [lindex $wells end 1] == $start} {
                lset wells end 1 $x
            } else {
                lappend wells [list $start $x]
            }
        }
    }
    foreach well $wells {
        lassign $well x1 x2
        rect nwell $x1 [expr {$y - 0.4}] [expr {$x2 - 0.3}] [expr {$top - 0.2}]
    }
    if {[llength $capacitors]} {
        lassign [capacitor_row $row $capacitors $x $y] x segment_top
        set top [expr {max($top, $segment_top)}]
    }
    set right [expr {max($right, $x)}]

    set y [expr {[channel $row [expr {$top + 0.8}]] + $row_gap}]
}

# Hand every pin to its channel, and order the channels' tracks
set pins [lmap pin $pins {
    lassign $pin row net x y
    list [channel_of $row $net] $net $x $y
}]
foreach name [array names channel_base] {order_tracks $name}

# Give each port and each net of several channels a metal 3 spine at the right
foreach pin $pins {
    lassign $pin row net
    lappend rows_of($net) $row
}
set spine_nets {}
foreach net [by_net_order [array names rows_of]] {
    if {$net in $ports || [llength [lsort -unique $rows_of($net)]] > 1} {lappend spine_nets $net}
}
set k 0
foreach net $spine_nets {
    set spine($net) [expr {$right + 1.5 + $k * $spine_pitch}]
    set low($net) 1e9
    set high($net) -1e9
    incr k
}

# Bend a riser that lands within 0.6 um of another of its net onto that one's via, since
# two vias there would be too close
set kept {}
foreach pin $pins {
    lassign $pin channel net x y
    set twin ""
    foreach other $kept {
        lassign $other other_channel other_net other_x
        if {$other_channel eq $channel && $other_net eq $net && abs($x - $other_x) < 0.6} {set twin $other_x}
    }
    if {$twin eq ""} {
        lappend kept $pin
        continue
    }
    set track $tracks($channel,$net)
    set end [expr {$track + ($y < $track ? 0.2 : -0.2)}]
    vwire metal3 $x $y $end 0.4
    hwire metal3 $track [expr {min($x, $twin) - 0.2}] [expr {max($x, $twin) + 0.2}] 0.4
}
set pins $kept

# Run risers from the pins to their tracks, and tracks to the spines
puts "routing [llength $pins] pins on [llength $spine_nets] spines"
route_pins
foreach net $spine_nets {
    vwire metal3 $spine($net) [expr {$low($net) - 1.0}] [expr {$high($net) + 0.3}] 0.4
}

# Label the ports in the schematic's order at the foot of their spines, then each probed
# net at its spine or at the left end of its one track
set index 1
foreach net [concat $ports $probes] {
    if {[info exists spine($net)]} {
        set x $spine($net)
        set y [expr {$low($net) - 0.7}]
        set layer metal3
    } else {
        set ends [lsort -real -index 2 [lsearch -all -inline -index 1 $pins $net]]
        lassign [lindex $ends 0] channel - x
        set y $tracks($channel,$net)
        set layer metal4
    }
    box values [unit $x] [unit $y] [unit $x] [unit $y]
    label $net c $layer
    if {$net in $ports} {
        port make $index
        incr index
    }
}

select top cell
puts "disc outline [box size]"
file mkdir build/layout
gds write build/layout/scarf_disc.gds
quit -noprompt

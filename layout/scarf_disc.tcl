# SCARF discriminator layout

# Device table. Each row is one device of cells/scarf_disc.spice: placement row, name, kit
# device, width and length (um), fingers, then its nets (MOSFET: source gate drain;
# capacitor: top plate, bottom plate). A row is placed left to right in table order, the
# matched devices of a row in one tap ring between two dummies, and capacitors last. The
# source strap lies under the drain strap, so the pair row names its drains first to bring
# sense and decision to the side of the channel below it.
set devices {
    mirror  xp7  pfet  1    0.15 1  {vdd decision trig}
    mirror  xp5  pfet  1    1    1  {vdd pbias decision}
    mirror  xm4a pfet  4    2    1  {vdd mirror sense}
    mirror  xm3  pfet  4    2    1  {vdd mirror reference}
    mirror  xm4b pfet  4    2    1  {vdd mirror sense}
    mirror  xcc  mim   10   10   1  {reference vdd}

    pair    xcl  nfet  0.42 0.15 1  {sense vdd clamp_feed}
    pair    xm5  nfet  2    0.15 1  {decision sense tail}
    pair    xm1a nfet  4    1    1  {sense gate_bias out}
    pair    xm2  nfet  4    1    1  {reference gate_bias vth}
    pair    xm1b nfet  4    1    1  {sense gate_bias out}
    pair    xm6  nfet  2    0.15 1  {tail reference vdd}
    pair    xsw  nfet  0.42 0.15 1  {hysteresis_sink trig reference}
    pair    xmf  nfet  2    0.5  1  {mirror reference vdd}

    bias    xmu  nfet  10   0.5  1  {sink_mid vbnc pbias}
    bias    xml  nfet  10   1    1  {vss vbn sink_mid}
    bias    xsf  nfet  1    1    1  {vss vbn mirror}
    bias    xs5  nfet  2    1    1  {vss vbn tail}
    bias    xn7  nfet  1    1    1  {vss vbn trig}
    bias    xnh  nfet  2    2    1  {vss hysteresis_bias hysteresis_bias}
    bias    xsh  nfet  1.4  2    1  {vss hysteresis_bias hysteresis_sink}
    bias    xmb  nfet  1    1    1  {vth gate_bias gate_bias}

    pmos    xpb  pfet  20   1    1  {vdd pbias pbias}
    pmos    xpr  pfet  1    1.75 1  {vdd pbias gate_bias}
    pmos    xpk  pfet  2    1    1  {vdd pbias clamp_feed}
    pmos    xph  pfet  0.5  4    1  {vdd mirror hysteresis_bias}
    pmos    xcg  mim   10   20   1  {gate_bias vth}
}
set matched {xm1a xm2 xm1b xm4a xm3 xm4b}

# List ports in the order of cells/scarf_disc.spice
set ports {out vth trig vbn vbnc vdd vss}

# Stack rows from the bottom up
set row_order {mirror pair bias pmos}

# Keep the high-impedance nodes short. Each femtofarad on sense delays a 2 fC trigger by
# about 1.4 ns at ss_hot, and each on decision by about 0.8 ns. Their pins in the first two
# rows meet in the channel between those rows, which carries nothing else, so the other
# pins of the first row drop into a channel under it.
set local_nets {sense decision}

# Order tracks and spines with the supplies and quiet nets first and trig last, so that
# the output edge runs farthest from out, vth and gate_bias. Decision lies under sense,
# where the drop from xm5 passes no rise of the mirror's drains.
set net_order {vss vdd vbn vbnc pbias sink_mid vth gate_bias out decision sense reference
    mirror clamp_feed tail hysteresis_bias hysteresis_sink trig}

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

# Equal devices in one row and one orientation, with a dummy at each end whose terminals
# all sit on the supply of its type, inside one tap ring
proc matched_row {row entries x y} {
    lassign [lindex $entries 0] - model w l nf
    set supply [expr {$model eq "pfet" ? "vdd" : "vss"}]
    set dummy [list $supply $supply $supply]
    set order [concat [list [list dummy_left $dummy]] $entries [list [list dummy_right $dummy]]]

    set ring_x1 [expr {$x + 0.9}]
    set cursor [expr {$ring_x1 + 2.15}]
    set top 0
    foreach entry $order {
        set name [lindex $entry 0]
        set nets [lindex $entry end]
        lassign [place ${model}_01v8 ${row}_$name $cursor [expr {$y + 1.4}] [mos_params $model $w $l $nf 1 0]] origin outline
        set cursor [expr {[mos_wiring $row $model $w $l $nf 1 $nets $origin $outline] + 1.05}]
        set top [lindex $outline 3]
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
    if {$net in $local_nets && $index < 2} {return [lindex $row_order 0]}
    if {$index == 0} {return base}
    return $row
}

# Collect each channel's nets from the table, with the supply of every tap ring and dummy
foreach {row name kind w l nf nets} $devices {
    if {$name in $matched} {lappend nets [expr {$kind eq "pfet" ? "vdd" : "vss"}]}
    foreach net $nets {lappend channel_nets([channel_of $row $net]) $net}
}

# Give a channel that starts at y one metal 4 track for each of its nets. Returns its top.
# The local channel spaces its tracks wider, because decision swings against sense.
proc channel {name y} {
    global channel_nets tracks track_pitch local_pitch row_order
    set pitch [expr {$name eq [lindex $row_order 0] ? $local_pitch : $track_pitch}]
    set k 0
    foreach net [by_net_order [lsort -unique $channel_nets($name)]] {
        set tracks($name,$net) [expr {$y + 0.45 + $k * $pitch}]
        incr k
    }
    return [expr {$y + ($k - 1) * $pitch + 0.9}]
}

# Draw the rows from the bottom up, each with its channel above it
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
        set ring [expr {$name in $matched}]
        if {![llength $segments] || [lindex $segments end 0] != $ring} {lappend segments [list $ring {}]}
        lset segments end 1 [concat [lindex $segments end 1] [list [list $name $kind $w $l $nf 1 1 $nets]]]
    }
    puts "drawing row $row"
    set x 0
    set top $y
    foreach segment $segments {
        lassign $segment ring entries
        if {$ring} {
            lassign [matched_row $row $entries $x $y] x segment_top
        } else {
            lassign [plain_row $row $entries $x $y] x segment_top
        }
        set top [expr {max($top, $segment_top)}]
        set model [lindex $entries 0 1]
    }
    if {$model eq "pfet"} {
        rect nwell 0 [expr {$y - 0.4}] [expr {$x - 0.3}] [expr {$top - 0.2}]
    }
    if {[llength $capacitors]} {
        lassign [capacitor_row $row $capacitors $x $y] x segment_top
        set top [expr {max($top, $segment_top)}]
    }
    set right [expr {max($right, $x)}]

    set y [expr {[channel $row [expr {$top + 0.8}]] + $row_gap}]
}

# Hand every pin to its channel
set pins [lmap pin $pins {
    lassign $pin row net x y
    list [channel_of $row $net] $net $x $y
}]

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

# Run risers from the pins to their tracks, and tracks to the spines
route_pins
foreach net $spine_nets {
    vwire metal3 $spine($net) [expr {$low($net) - 1.0}] [expr {$high($net) + 0.3}] 0.4
}

# Label the ports in the schematic's order at the foot of their spines
set index 1
foreach net $ports {
    set x $spine($net)
    set y [expr {$low($net) - 0.7}]
    box values [unit $x] [unit $y] [unit $x] [unit $y]
    label $net c metal3
    port make $index
    incr index
}

select top cell
puts "disc outline [box size]"
file mkdir build/layout
gds write build/layout/scarf_disc.gds
quit -noprompt

# ------------------------------------------------------------------------------
# jujrc_comp.tcl  layout of the ramp comparator
# ------------------------------------------------------------------------------

load jujrc_comp -force
drc off
units internal

# ------------------------------------------------------------------------------
# Pitches
# ------------------------------------------------------------------------------

set track_pitch 0.46
set track_half  0.16
set via_half    0.13
set clearance   0.2
set island_gap  0.4
set gate_drop   0.32
set gate_cap    0.15
set trunk_pitch 0.5
set trunk_half  0.15
set well_gap    0.6
set tap_margin  0.5

# ------------------------------------------------------------------------------
# Floor plan, top to bottom
# ------------------------------------------------------------------------------

# The nfet mirror faces down onto the pair, so the drains of MN2 and MP2 meet
# on one straight line through channel x. Stage1 is the slow node of the
# comparator and must stay short. Tracks are listed top to bottom, "-" leaves
# a slot empty and "well" marks the nwell edge.
set plan {
    channel {top    {range en - stage2 - vss en_b mirror}}
    row     {mirror}
    channel {x      {vss - stage1 well mirror trip - stage2 - en_b range_b load_leg vdd}}
    row     {pair load}
    channel {y      {vref - ramp tail tail_leg vdd}}
    row     {tail}
    channel {bottom {vbp range_b}}
}

# row  kind  direction (1: drains up)  alignment
set rows {
    mirror n -1 {strip MN2_1 1}
    pair   p  1 {strip MP2_1 1}
    load   p  1 {after DP2}
    tail   p  1 {under DP1}
}

# The load row shares the band of the pair, so its gates get a channel of
# their own just below it.
set local_channels {
    load {z {stage2 - vbp range_b en range}}
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# A "join" entry shares its left diffusion with the entry before it, and a
# "flip" entry faces the other way from its row. Strip nets go to the
# drain-side channel, ":g" to the gate-side one, ":b" to both. Dummies have
# gate "tie" and are shorted to their rail. MN3 is flipped so its gate meets
# stage1 in channel x, and stage1 needs no track above the mirror.
set devices {
    mirror MI4   nfet_01v8     0.5  0.15 1 new  range   {range_b vss}
    mirror MI2   nfet_01v8     0.5  0.15 1 new  en      {en_b vss}
    mirror DN1   nfet_01v8     1    1    1 new  tie     {vss vss}
    mirror MN1_1 nfet_01v8     1    1    1 new  mirror  {mirror:b vss}
    mirror MN2_1 nfet_01v8     1    1    1 join mirror  {vss stage1}
    mirror MN2_2 nfet_01v8     1    1    1 join mirror  {stage1 vss}
    mirror MN1_2 nfet_01v8     1    1    1 join mirror  {vss mirror:b}
    mirror DN2   nfet_01v8     1    1    1 new  tie     {vss vss}
    mirror MN3   nfet_01v8     0.6  0.15 1 flip stage1  {stage2 vss}
    mirror ME2   nfet_01v8     0.5  0.15 1 new  en_b    {stage1 vss}
    mirror MI6   nfet_01v8     0.42 0.15 1 new  stage2  {trip vss}
    pair   DP1   pfet_01v8_lvt 15   0.8  1 new  tie     {vdd vdd}
    pair   MP1_1 pfet_01v8_lvt 15   0.8  1 new  ramp    {mirror tail:g}
    pair   MP2_1 pfet_01v8_lvt 15   0.8  1 join vref    {tail:g stage1}
    pair   MP2_2 pfet_01v8_lvt 15   0.8  1 join vref    {stage1 tail:g}
    pair   MP1_2 pfet_01v8_lvt 15   0.8  1 join ramp    {tail:g mirror}
    pair   DP2   pfet_01v8_lvt 15   0.8  1 new  tie     {vdd vdd}
    load   ML1   pfet_01v8     2.4  1.2  1 new  vbp     {vdd stage2}
    load   MS2   pfet_01v8     1    0.15 1 new  range_b {stage2 load_leg}
    load   ML2   pfet_01v8     3.6  1.2  2 new  vbp     {load_leg vdd load_leg}
    load   ME1   pfet_01v8     0.5  0.15 1 new  en      {stage2 vdd}
    load   MI5   pfet_01v8     2    0.15 1 new  stage2  {trip vdd}
    load   MI1   pfet_01v8     1    0.15 1 new  en      {en_b vdd}
    load   MI3   pfet_01v8     1    0.15 1 new  range   {range_b vdd}
    tail   MT1   pfet_01v8     8    1.2  2 new  vbp     {tail vdd tail}
    tail   MS1   pfet_01v8     4    0.15 1 new  range_b {tail tail_leg}
    tail   MT2   pfet_01v8     6    1.2  7 new  vbp     {tail_leg vdd tail_leg vdd tail_leg vdd tail_leg vdd}
}

# metal2 trunks at the right, nearest first, "-" leaving a column empty
set trunks  {stage2 - trip en_b range_b vbp en range ramp vref vdd vss}
set matched {ramp vref}
set ports   {vdd vss en vbp range vref ramp trip}

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

proc grid {value} {
    return [format %.3f [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc via {x y} {
    set half $::via_half
    rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# metal1 pad reaching back 0.32 from the end of a strip, with an mcon onto the
# local interconnect of the diffusion contact
proc strip_pad {x end d} {
    set half $::via_half
    rect metal1 [expr {$x - $half}] [expr {$end - $d * 0.32}] [expr {$x + $half}] $end
    rect mcon [expr {$x - 0.085}] [expr {$end - $d * 0.245}] [expr {$x + 0.085}] [expr {$end - $d * 0.075}]
}

# via at the end of a pad, then metal2 on to the track
proc stub {x end track} {
    set half $::via_half
    set d [expr {$track > $end ? 1 : -1}]
    via $x [expr {$end - $d * 0.16}]
    rect metal2 [expr {$x - $half}] [expr {$end - $d * 0.32}] [expr {$x + $half}] [expr {$track + $d * $::track_half}]
    via $x $track
}

# gate contact centre beyond the channel edge, and contact metal half width,
# as the kit generator draws them
proc gate_offset {kind} {
    return [expr {$kind eq "p" ? 0.32 : 0.275}]
}
proc gate_half {l} {
    return [expr {(max($l - 0.16, 0.17) + 0.12) / 2.0}]
}

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

foreach {row kind direction anchor} $rows {
    set row_kind($row) $kind
    set row_direction($row) $direction
    set widest($row) 0
}
foreach {row name type w l nf join gate nets} $devices {
    set widest($row) [expr {max($widest($row), $w)}]
}

# channels on each side of a row
set index 0
foreach {what value} $plan {
    if {$what eq "row"} {
        lassign [lindex $plan [expr {$index - 1}]] above
        lassign [lindex $plan [expr {$index + 3}]] below
        foreach row $value {
            set d $row_direction($row)
            set drain_side($row) [expr {$d > 0 ? $above : $below}]
            set gate_side($row) [expr {$d > 0 ? $below : $above}]
        }
    }
    incr index 2
}

# ------------------------------------------------------------------------------
# Vertical plan
# ------------------------------------------------------------------------------

proc place_tracks {channel tracks first} {
    set next $first
    foreach net $tracks {
        if {$net eq "-"} {
            set next [expr {$next - $::track_pitch}]
            continue
        }
        if {$net eq "well"} {
            set ::well_edge [expr {$next + ($::track_pitch - $::well_gap) / 2.0}]
            set next [expr {$next - $::well_gap}]
            continue
        }
        set ::track_y($channel,$net) $next
        set next [expr {$next - $::track_pitch}]
    }
    return [expr {$next + $::track_pitch - $::track_half}]
}

set y 0
set previous channel
foreach {what value} $plan {
    if {$what eq "channel"} {
        lassign $value channel tracks
        set gap [expr {$previous eq "row" ? $clearance : 0.1}]
        set y [place_tracks $channel $tracks [expr {$y - $gap - $track_half}]]
        set previous channel
        continue
    }

    set band 0
    foreach row $value {
        set band [expr {max($band, $widest($row))}]
    }
    set row [lindex $value 0]
    set d $row_direction($row)
    set ends [expr {[gate_offset $row_kind($row)] + 0.115}]
    set near [expr {$ends + $gate_cap}]
    set far [expr {$band + $ends + $gate_drop}]
    set upper [expr {$d > 0 ? $near : $far}]
    set lower [expr {$d > 0 ? $far : $near}]
    set line [grid [expr {$y - $clearance - $upper}]]
    foreach row $value {
        set row_line($row) $line
        set row_middle($row) [expr {$line + ($upper - $lower) / 2.0}]
    }
    set y [expr {$line - $lower}]
    set previous row
}
set cell_bottom [expr {$y - 0.3}]

# gate channels of their own, below a short row that shares a band
foreach {row local} $local_channels {
    lassign $local channel tracks
    set gate_side($row) $channel
    set first [expr {$row_line($row) - $widest($row) - [gate_offset $row_kind($row)] - 0.115 - $gate_drop - $clearance - $track_half}]
    place_tracks $channel $tracks $first
}

# ------------------------------------------------------------------------------
# Horizontal plan
# ------------------------------------------------------------------------------

foreach {row name type w l nf join gate nets} $devices {
    set pitch [expr {$l + 0.29}]
    set half [expr {(($nf - 1) * $pitch + $l + 0.58) / 2.0}]
    if {![info exists cursor($row)]} {
        set x $half
    } elseif {$join eq "join"} {
        set x [expr {$last_x($row) + $pitch}]
    } else {
        set x [expr {$cursor($row) + $island_gap + $half}]
    }
    set place_x($name) $x
    set device_half($name) $half
    set device_pitch($name) $pitch
    set last_x($row) $x
    set cursor($row) [expr {$x + $half}]
    if {![info exists lead($row)]} {
        set lead($row) $name
    }
}

# Rows are shifted so the stage1 strips of the pair and the mirror share x = 0
# and the other rows follow them.
foreach {row kind direction anchor} $rows {
    lassign $anchor how name strip
    set first $lead($row)
    set edge [expr {$place_x($first) - $device_half($first)}]
    switch -- $how {
        strip {
            set shift [expr {-$place_x($name) - ($strip - 0.5) * $device_pitch($name)}]
        }
        after {
            set shift [expr {$place_x($name) + $device_half($name) + $island_gap - $edge}]
        }
        under {
            set shift [expr {$place_x($name) - $device_half($name) - $edge}]
        }
    }
    foreach {r n t w l nf j g s} $devices {
        if {$r eq $row} {
            set place_x($n) [grid [expr {$place_x($n) + $shift}]]
        }
    }
}

set left 1e9
set right -1e9
foreach {row name type w l nf join gate nets} $devices {
    set left [expr {min($left, $place_x($name) - $device_half($name))}]
    set right [expr {max($right, $place_x($name) + $device_half($name))}]
}

# ------------------------------------------------------------------------------
# Devices, pads and stubs
# ------------------------------------------------------------------------------

foreach {row name type w l nf join gate nets} $devices {
    set kind $row_kind($row)
    set d $row_direction($row)
    set drains $drain_side($row)
    set gates $gate_side($row)
    set cx $place_x($name)
    set cy [expr {$row_line($row) - $d * $w / 2.0}]
    if {$join eq "flip"} {
        set d [expr {-$d}]
        set cy [expr {$row_middle($row) - $d * ($gate_cap - $gate_drop) / 2.0}]
        lassign [list $gates $drains] drains gates
    }

    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf guard 0 viasrc 0 viadrn 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [grid [expr {$cx - ($x2 - $x1) / 400.0}]]um [grid [expr {$cy - ($y2 - $y1) / 400.0}]]um
    select clear

    set pitch [expr {$l + 0.29}]
    set drain_end [expr {$cy + $d * $w / 2.0}]
    set gate_end [expr {$cy - $d * $w / 2.0}]
    set gate_y [expr {$gate_end - $d * [gate_offset $kind]}]
    set cap_y [expr {$drain_end + $d * [gate_offset $kind]}]
    set contact_half [gate_half $l]
    set span [expr {($nf - 1) * $pitch / 2.0 + $contact_half}]

    # The kit draws the drain-side gate contact of a 0.15 um gate under the
    # metal1 area rule, so it gets a strap reaching out by gate_cap.
    if {2 * $contact_half * 0.23 < 0.083} {
        rect metal1 [expr {$cx - $span}] [expr {$cap_y - $d * 0.115}] [expr {$cx + $span}] [expr {$cap_y + $d * (0.115 + $gate_cap)}]
    }

    # strips
    set j 0
    foreach entry $nets {
        lassign [split $entry :] net mode
        set strip_x [grid [expr {$cx + ($j - $nf / 2.0) * $pitch}]]
        incr j
        if {[info exists done($row,$strip_x)]} continue
        set done($row,$strip_x) 1
        if {$mode ne "g"} {
            strip_pad $strip_x $drain_end $d
            stub $strip_x $drain_end $track_y($drains,$net)
            lappend pins($drains,$net) $strip_x
        }
        if {$mode ne ""} {
            strip_pad $strip_x $gate_end [expr {-$d}]
            stub $strip_x $gate_end $track_y($gates,$net)
            lappend pins($gates,$net) $strip_x
        }
    }

    # dummies: gate and both diffusions on the rail
    if {$gate eq "tie"} {
        set reach [expr {$l / 2.0 + 0.26}]
        rect metal1 [expr {$cx - $reach}] [expr {$gate_y + $d * 0.115}] [expr {$cx + $reach}] [expr {$gate_end + $d * 0.32}]
        foreach side {-1 1} {
            strip_pad [expr {$cx + $side * $pitch / 2.0}] $gate_end [expr {-$d}]
        }
        continue
    }

    # gate strap and pad
    rect metal1 [expr {$cx - $span}] [expr {$gate_y - 0.115}] [expr {$cx + $span}] [expr {$gate_y + 0.115}]
    set pad_end [expr {$gate_y - $d * (0.115 + $gate_drop)}]
    rect metal1 [expr {$cx - $contact_half}] [expr {$gate_y + $d * 0.115}] [expr {$cx + $contact_half}] $pad_end
    stub $cx $pad_end $track_y($gates,$gate)
    lappend pins($gates,$gate) $cx
}

# ------------------------------------------------------------------------------
# Wells and taps
# ------------------------------------------------------------------------------

set tap_left  [expr {$left - $tap_margin}]
set tap_right [expr {$right + $tap_margin}]
foreach key [array names track_y] {
    lassign [split $key ,] channel net
    if {$net eq "vdd"} {
        set layers {nsd nsc}
    } elseif {$net eq "vss"} {
        set layers {psd psc}
    } else {
        continue
    }
    set track $track_y($key)
    rect [lindex $layers 0] $tap_left [expr {$track - 0.205}] $tap_right [expr {$track + 0.205}]
    rect [lindex $layers 1] [expr {$tap_left + 0.12}] [expr {$track - 0.085}] [expr {$tap_right - 0.12}] [expr {$track + 0.085}]
    rect locali [expr {$tap_left + 0.04}] [expr {$track - 0.085}] [expr {$tap_right - 0.04}] [expr {$track + 0.085}]
    rect mcon [expr {$tap_left + 0.2}] [expr {$track - 0.085}] [expr {$tap_right - 0.2}] [expr {$track + 0.085}]
    lappend pins($key) [expr {$tap_left + 0.2}] [expr {$tap_right - 0.2}]
}

rect nwell [expr {$tap_left - 0.5}] $well_edge [expr {$tap_right + 0.5}] $cell_bottom

# ------------------------------------------------------------------------------
# Tracks and trunks
# ------------------------------------------------------------------------------

set k 0
foreach net $trunks {
    if {$net ne "-"} {
        set trunk_x($net) [expr {$tap_right + 1.0 + $k * $trunk_pitch}]
    }
    incr k
}

foreach key [array names pins] {
    set low($key) [tcl::mathfunc::min {*}$pins($key)]
    set high($key) [tcl::mathfunc::max {*}$pins($key)]
}
foreach key [array names pins] {
    lassign [split $key ,] channel net
    if {$net ni $matched} continue
    foreach other $matched {
        if {[info exists low($channel,$other)]} {
            set low($key) [expr {min($low($key), $low($channel,$other))}]
        }
    }
}

foreach key [array names pins] {
    lassign [split $key ,] channel net
    set track $track_y($key)
    set end $high($key)
    if {[info exists trunk_x($net)]} {
        set end $trunk_x($net)
        via $end $track
        lappend trunk_y($net) $track
    }
    rect metal1 [expr {$low($key) - 0.2}] [expr {$track - $track_half}] [expr {$end + 0.2}] [expr {$track + $track_half}]
}

foreach net [array names trunk_x] {
    set x $trunk_x($net)
    set y1 [expr {[tcl::mathfunc::min {*}$trunk_y($net)] - $track_half}]
    set y2 [expr {[tcl::mathfunc::max {*}$trunk_y($net)] + $track_half}]
    rect metal2 [expr {$x - $trunk_half}] $y1 [expr {$x + $trunk_half}] $y2
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set index 1
foreach net $ports {
    set x $trunk_x($net)
    set y [tcl::mathfunc::max {*}$trunk_y($net)]
    rect metal2 [expr {$x - $trunk_half}] [expr {$y - $track_half}] [expr {$x + $trunk_half}] [expr {$y + $track_half}]
    label $net c metal2
    port make $index
    incr index
}

select top cell
gds write $::env(GDS_OUT)
quit -noprompt

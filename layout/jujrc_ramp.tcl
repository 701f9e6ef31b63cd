# ------------------------------------------------------------------------------
# jujrc_ramp.tcl  layout of the charging sources and ramp capacitors
# ------------------------------------------------------------------------------

load jujrc_ramp -force
drc off
units internal

# ------------------------------------------------------------------------------
# Pitches
# ------------------------------------------------------------------------------

set track_pitch  0.5
set track_half   0.16
set via_half     0.13
set clearance    0.35
set island_gap   0.4
set gate_drop    0.32
set gate_cap     0.15
set well_margin  0.6
set column_gap   1.2
set spine_gap    1.0
set spine_pitch  0.6
set spine_half   0.15

set cap_size     15.65
set cap_pitch    [expr {$cap_size + 1.86}]
set cap_height   [expr {$cap_size + 0.4}]
set cap_channel  6.4

# top plate of a generated unit, from the centre of its cell
set plate_shift  0.73
set plate_half   [expr {$cap_size / 2.0 - 0.195}]
set stub_offset  4.0
set stub_half    0.8
set trunk_offset 1.6
set trunk_half   0.8
set array_gap    1.5

# ------------------------------------------------------------------------------
# Capacitor array
# ------------------------------------------------------------------------------

# side of each unit, top row then bottom row, left to right
set cap_units {A B B A B A A B}

# ------------------------------------------------------------------------------
# Matched rows
# ------------------------------------------------------------------------------

# Left half of each row from the end inwards; the right half is its mirror.
set low_half  {X A B D D D D}
set high_half {X A B A B A B A B A B A B A B A B D D D D D D D D}

# letter  name  gate        drain
set low_units {
    A     Mla   ga          na
    B     Mlb   gb          nb
    D     Md    vbpsw       vbpsw
    X     Dl    vdd         vdd
}
set high_units {
    A     Mha   ha          na
    B     Mhb   hb          nb
    D     Mdh   vbpsw_high  dh
    X     Dh    vdd         vdd
}

proc unit_row {half table w l} {
    foreach {letter name gate drain} $table {
        set unit($letter) [list $name $gate $drain]
        set count($letter) 0
    }
    set entries {}
    set n [llength $half]
    set index 0
    foreach letter [concat $half [lreverse $half]] {
        lassign $unit($letter) name gate drain
        set strips [expr {$index < $n ? [list vdd $drain] : [list $drain vdd]}]
        lappend entries [list ${name}_$count($letter) pfet_01v8 $w $l $gate $strips]
        incr count($letter)
        incr index
    }
    return $entries
}

proc fingers {name count w l gate strips} {
    set entries {}
    for {set i 0} {$i < $count} {incr i} {
        lappend entries [list ${name}_$i pfet_01v8 $w $l $gate $strips]
    }
    return $entries
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# name  type  w  l  gate  {left strip, right strip}
set left(low)  {{Mpa nfet_01v8 4 0.15 run_a {vbpsw ga}}}
set right(low) {{Mpb nfet_01v8 4 0.15 run_b {gb vbpsw}}}
set middle(low) [concat \
    {{Mua pfet_01v8 1 0.15 pu_a_n {vdd ga}}} \
    [unit_row $low_half $low_units 3 3] \
    {{Mub pfet_01v8 1 0.15 pu_b_n {gb vdd}}}]

set left(high) {
    {Mqa nfet_01v8 4 0.15 run_a {vbpsw_high qa}}
    {Mka nfet_01v8 4 0.15 range {qa ha}}
}
set right(high) {
    {Mkb nfet_01v8 4 0.15 range {hb qb}}
    {Mqb nfet_01v8 4 0.15 run_b {qb vbpsw_high}}
}
set middle(high) [concat \
    {{Mva pfet_01v8 1 0.15 pu_a_n {vdd ha}} {Mwa pfet_01v8 1 0.15 range {ha vdd}}} \
    [unit_row $high_half $high_units 0.95 0.5] \
    {{Mwb pfet_01v8 1 0.15 range {vdd hb}} {Mvb pfet_01v8 1 0.15 pu_b_n {hb vdd}}}]

# Cascodes are drawn as parallel single fingers, because the generator
# staggers the gate contacts of short multi-finger devices.
set left(cascode)  {{Mra nfet_01v8 4 0.15 rst_a {vss ramp_a}}}
set right(cascode) {{Mrb nfet_01v8 4 0.15 rst_b {ramp_b vss}}}
set middle(cascode) [concat \
    [fingers Mca 5 3 0.15 vbc {na ramp_a}] \
    [fingers Mdc 2 3.5 0.15 vbc {dh vbpsw_high}] \
    [fingers Mdd 2 3.5 0.15 vbc {vbpsw_high dh}] \
    [fingers Mcb 5 3 0.15 vbc {ramp_b nb}]]

# ------------------------------------------------------------------------------
# Floor plan, bottom to top
# ------------------------------------------------------------------------------

# Tracks are listed bottom to top. Nets joined by a slash share one track
# from opposite ends, and a dot leaves a track empty beside a switched or
# cascode node to cut its coupling. A row takes its gates from the channel
# below and its strips from the channel above.
set plan {
    channel {low_gates      {vss vdd run_a/run_b pu_a_n/pu_b_n . gb . vbpsw . ga .}}
    row     low
    channel {low_strips     {ga/gb . vbpsw . nb . vdd . na .}}
    channel {high_gates     {vss vdd range run_a/run_b pu_a_n/pu_b_n . hb . vbpsw_high . ha .}}
    row     high
    channel {high_strips    {qa/qb ha/hb . vbpsw_high dh . nb . vdd . na .}}
    channel {cascode_gates  {vss vdd rst_a/rst_b vbc}}
    row     cascode
    channel {cascode_strips {vss . na/nb . dh vbpsw_high . ramp_a/ramp_b}}
}
set tapped {low_gates high_gates cascode_gates}

# metal2 spines at each side, nearest first
set spines_left  {ga ha run_a pu_a_n vbpsw vbpsw_high dh na ramp_a vss vdd}
set spines_right {gb hb run_b pu_b_n vbpsw vbpsw_high dh nb ramp_b vss vdd}

set ports {vdd vss range vbpsw vbc run_a run_b pu_a_n pu_b_n rst_a rst_b vbpsw_high ramp_a ramp_b}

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

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via {x y} {
    square via1 $x $y $::via_half
}

proc place {name x y} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [grid [expr {$x - ($x2 - $x1) / 400.0}]]um [grid [expr {$y - ($y2 - $y1) / 400.0}]]um
    select clear
}

# metal1 pad at the end of a strip, with an mcon onto its local interconnect
proc strip_pad {x end} {
    rect metal1 [expr {$x - $::via_half}] [expr {$end - 0.32}] [expr {$x + $::via_half}] $end
    rect mcon [expr {$x - 0.085}] [expr {$end - 0.245}] [expr {$x + 0.085}] [expr {$end - 0.075}]
}

# via at the end of a pad, then metal2 on to the track
proc stub {x end ty} {
    set d [expr {$ty > $end ? 1 : -1}]
    via $x [expr {$end - $d * 0.16}]
    rect metal2 [expr {$x - $::via_half}] [expr {$end - $d * 0.32}] [expr {$x + $::via_half}] [expr {$ty + $d * $::track_half}]
    via $x $ty
}

proc gate_offset {type} {
    return [expr {[string match n* $type] ? 0.275 : 0.32}]
}

proc gate_half {l} {
    return [expr {(max($l - 0.16, 0.17) + 0.12) / 2.0}]
}

proc half_width {l} {
    return [expr {($l + 0.58) / 2.0}]
}

# ------------------------------------------------------------------------------
# Horizontal plan
# ------------------------------------------------------------------------------

set rows {low high cascode}
set middle_left 1e9
set middle_right -1e9
foreach row $rows {
    set cursor 0
    set first 1
    foreach entry $middle($row) {
        lassign $entry name type w l
        set half [half_width $l]
        set x [expr {$first ? $half : $cursor + $island_gap + $half}]
        set first 0
        set place_x($name) $x
        set cursor [expr {$x + $half}]
    }
    foreach entry $middle($row) {
        set name [lindex $entry 0]
        set place_x($name) [grid [expr {$place_x($name) - $cursor / 2.0}]]
    }
    set middle_left [expr {min($middle_left, -$cursor / 2.0)}]
    set middle_right [expr {max($middle_right, $cursor / 2.0)}]
}

set well_left  [expr {$middle_left - $well_margin}]
set well_right [expr {$middle_right + $well_margin}]

# nfets sit in columns just outside the well
set column_left 0
set column_right 0
foreach row $rows {
    set x [expr {$well_left - $column_gap}]
    foreach entry [lreverse $left($row)] {
        lassign $entry name type w l
        set half [half_width $l]
        set place_x($name) [grid [expr {$x - $half}]]
        set x [expr {$x - 2 * $half}]
        set column_left [expr {min($column_left, $x)}]
        set x [expr {$x - $island_gap}]
    }
    set x [expr {$well_right + $column_gap}]
    foreach entry $right($row) {
        lassign $entry name type w l
        set half [half_width $l]
        set place_x($name) [grid [expr {$x + $half}]]
        set x [expr {$x + 2 * $half}]
        set column_right [expr {max($column_right, $x)}]
        set x [expr {$x + $island_gap}]
    }
}

set k 0
foreach net $spines_left {
    set spine_x(left,$net) [grid [expr {$column_left - $spine_gap - $k * $spine_pitch}]]
    incr k
}
set k 0
foreach net $spines_right {
    set spine_x(right,$net) [grid [expr {$column_right + $spine_gap + $k * $spine_pitch}]]
    incr k
}

# ------------------------------------------------------------------------------
# Vertical plan
# ------------------------------------------------------------------------------

set y 0
foreach {what value} $plan {
    if {$what eq "channel"} {
        lassign $value channel tracks
        foreach track $tracks {
            foreach net [split [string map {. {}} $track] /] {
                set track_y($channel,$net) $y
                lappend channel_nets($channel) $net
            }
            set y [expr {$y + $track_pitch}]
        }
        if {[info exists open_row]} {
            set strip_channel($open_row) $channel
            unset open_row
        }
        set previous $channel
        continue
    }
    set row $value
    set band 0
    foreach entry [concat $left($row) $middle($row) $right($row)] {
        set band [expr {max($band, [lindex $entry 2])}]
    }
    set line [grid [expr {$y - $track_pitch + $track_half + $clearance + $band + 0.32 + 0.115 + $gate_drop}]]
    set row_line($row) $line
    set gate_channel($row) $previous
    set open_row $row
    set y [expr {$line + 0.32 + 0.115 + $gate_cap + $clearance + $track_half}]
}
set well_top [expr {$row_line(cascode) + 0.32 + 0.115 + $gate_cap + 0.3}]
set well_bottom [expr {$track_y(low_gates,vdd) - 0.45}]
set array_bottom [expr {$y - $track_pitch + $track_half + $array_gap}]

# ------------------------------------------------------------------------------
# Transistors, pads and stubs
# ------------------------------------------------------------------------------

foreach row $rows {
    set line $row_line($row)
    set strips_to $strip_channel($row)
    set gates_to $gate_channel($row)
    foreach entry [concat $left($row) $middle($row) $right($row)] {
        lassign $entry name type w l gate strips
        set cx $place_x($name)

        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf 1 guard 0 viasrc 0 viadrn 0
        place $name $cx [expr {$line - $w / 2.0}]

        set offset [gate_offset $type]
        set gh [gate_half $l]
        set bottom_end [expr {$line - $w}]
        set gate_y [expr {$bottom_end - $offset}]
        set cap_y [expr {$line + $offset}]

        # The drain-side gate contact is under the metal1 area rule, so it
        # gets a strap reaching away from the device.
        rect metal1 [expr {$cx - $gh}] [expr {$cap_y - 0.115}] [expr {$cx + $gh}] [expr {$cap_y + 0.115 + $gate_cap}]

        # strips
        set j 0
        foreach net $strips {
            set sx [grid [expr {$cx + ($j - 0.5) * ($l + 0.29)}]]
            incr j
            strip_pad $sx $line
            stub $sx $line $track_y($strips_to,$net)
            lappend pins($strips_to,$net) $sx
        }

        # gate pad
        set pad_end [expr {$gate_y - 0.115 - $gate_drop}]
        rect metal1 [expr {$cx - $gh}] [expr {$gate_y + 0.115}] [expr {$cx + $gh}] $pad_end
        stub $cx $pad_end $track_y($gates_to,$gate)
        lappend pins($gates_to,$gate) $cx
    }
}

# ------------------------------------------------------------------------------
# Well and taps
# ------------------------------------------------------------------------------

rect nwell $well_left $well_bottom $well_right $well_top

proc tap {diffusion contact x1 x2 y} {
    rect $diffusion $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect locali [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
}

foreach channel $tapped {
    set x1 [expr {$well_left + 0.4}]
    set x2 [expr {$well_right - 0.4}]
    tap nsd nsc $x1 $x2 $track_y($channel,vdd)
    lappend pins($channel,vdd) $x1 $x2
    foreach {x1 x2} [list $column_left [expr {$well_left - 0.5}] [expr {$well_right + 0.5}] $column_right] {
        tap psd psc $x1 $x2 $track_y($channel,vss)
        lappend pins($channel,vss) $x1 $x2
    }
}

# ------------------------------------------------------------------------------
# Tracks and spines
# ------------------------------------------------------------------------------

foreach {side net} [concat {*}[lmap n $spines_left {list left $n}] {*}[lmap n $spines_right {list right $n}]] {
    foreach channel [array names channel_nets] {
        if {$net in $channel_nets($channel)} {
            lappend pins($channel,$net) $spine_x($side,$net)
            via $spine_x($side,$net) $track_y($channel,$net)
            lappend spine_y($side,$net) $track_y($channel,$net)
        }
    }
}

foreach key [array names pins] {
    set ty $track_y($key)
    set x1 [tcl::mathfunc::min {*}$pins($key)]
    set x2 [tcl::mathfunc::max {*}$pins($key)]
    rect metal1 [expr {$x1 - 0.2}] [expr {$ty - $track_half}] [expr {$x2 + 0.2}] [expr {$ty + $track_half}]
}

# ------------------------------------------------------------------------------
# Capacitor array and ramp trunks
# ------------------------------------------------------------------------------

set middle_y [expr {$array_bottom + $cap_height + $cap_channel / 2.0}]
set trunk_y(A) [expr {$middle_y + $trunk_offset}]
set trunk_y(B) [expr {$middle_y - $trunk_offset}]
set ramp(A) ramp_a
set ramp(B) ramp_b

# The bottom row is turned by 180 degrees, so the array and its routing are
# symmetric about the centre of the middle channel.
set index 0
foreach side $cap_units {
    set column [expr {$index % 4}]
    set upper [expr {$index < 4}]
    set cx [expr {($column - 1.5) * $cap_pitch}]
    set name C$index
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $cap_size l $cap_size
    if {$upper} {
        set cy [expr {$middle_y + ($cap_channel + $cap_height) / 2.0}]
        set sx [expr {$cx - $plate_shift - $stub_offset}]
        set plate_edge [expr {$cy - $plate_half + 0.5}]
    } else {
        select cell $name
        rotate 180
        select clear
        set cy [expr {$middle_y - ($cap_channel + $cap_height) / 2.0}]
        set sx [expr {$cx + $plate_shift + $stub_offset}]
        set plate_edge [expr {$cy + $plate_half - 0.5}]
    }
    place $name $cx $cy

    set ty $trunk_y($side)
    set far [expr {$ty + ($upper ? -$trunk_half : $trunk_half)}]
    rect metal4 [expr {$sx - $stub_half}] $plate_edge [expr {$sx + $stub_half}] $far
    square via4 $sx $ty 0.59
    lappend trunk_x($side) $sx
    incr index
}

# met3 between the rows joins the bottom plates
set array_half [expr {2 * $cap_pitch}]
rect metal3 -$array_half [expr {$middle_y - $cap_channel / 2.0}] $array_half [expr {$middle_y + $cap_channel / 2.0}]

# trunks out to the spines, down in metal4, then through metal3 to metal2
set exit_y [expr {$array_bottom + 1.0}]
foreach {side spine} {A left B right} {
    set net $ramp($side)
    set x $spine_x($spine,$net)
    set ty $trunk_y($side)
    lappend trunk_x($side) $x
    set x1 [tcl::mathfunc::min {*}$trunk_x($side)]
    set x2 [tcl::mathfunc::max {*}$trunk_x($side)]
    rect metal5 [expr {$x1 - $trunk_half}] [expr {$ty - $trunk_half}] [expr {$x2 + $trunk_half}] [expr {$ty + $trunk_half}]
    square via4 $x $ty 0.59
    rect metal4 [expr {$x - $trunk_half}] [expr {$ty - $trunk_half}] [expr {$x + $trunk_half}] [expr {$ty + $trunk_half}]
    rect metal4 [expr {$x - 0.6}] [expr {$exit_y - 0.3}] [expr {$x + 0.6}] $ty
    square via3 $x $exit_y 0.16
    rect metal3 [expr {$x - 0.3}] [expr {$exit_y - 0.9}] [expr {$x + 0.3}] [expr {$exit_y + 0.3}]
    square via2 $x [expr {$exit_y - 0.6}] 0.14
    lappend spine_y($spine,$net) [expr {$exit_y - 0.6}]
}

# vss reaches the bottom plates from both spines
foreach {spine sign} {left -1 right 1} {
    set x $spine_x($spine,vss)
    rect metal3 [expr {$sign * $array_half}] [expr {$middle_y - 1.0}] [expr {$x + $sign * 0.3}] [expr {$middle_y + 1.0}]
    square via2 $x $middle_y 0.14
    lappend spine_y($spine,vss) $middle_y
}

foreach key [array names spine_y] {
    lassign [split $key ,] side net
    set x $spine_x($key)
    set y1 [expr {[tcl::mathfunc::min {*}$spine_y($key)] - 0.2}]
    set y2 [expr {[tcl::mathfunc::max {*}$spine_y($key)] + 0.2}]
    rect metal2 [expr {$x - $spine_half}] $y1 [expr {$x + $spine_half}] $y2
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set index 1
foreach net $ports {
    if {[info exists spine_y(left,$net)]} {
        set x $spine_x(left,$net)
        set y [tcl::mathfunc::min {*}$spine_y(left,$net)]
        rect metal2 [expr {$x - $spine_half}] [expr {$y - $track_half}] [expr {$x + $spine_half}] [expr {$y + $track_half}]
        label $net c metal2
    } else {
        set key [lindex [array names pins *,$net] 0]
        set x [expr {[tcl::mathfunc::min {*}$pins($key)] - 0.05}]
        set y $track_y($key)
        rect metal1 [expr {$x - 0.15}] [expr {$y - $track_half}] [expr {$x + 0.15}] [expr {$y + $track_half}]
        label $net c metal1
    }
    port make $index
    incr index
}

select top cell
gds write $::env(GDS_OUT)
quit -noprompt

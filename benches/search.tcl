# ------------------------------------------------------------------------------
# search.tcl  trim search in one ngspice session
# ------------------------------------------------------------------------------

# string law: R(code) is proportional to (units - code), in trim units
set units      61.5
set max_codes  6
set max_tries  60

# A reading is settled when its last three windows of periods differ by less
# than quiet, or when two successive extrapolations over three windows agree
# within agree and neither moves the last window by more than correction.
set quiet      1e-4
set agree      2e-4
set correction 0.03
set ratio_max  0.8

# ------------------------------------------------------------------------------
# Range settings
# ------------------------------------------------------------------------------

# With reltol=1e-4 the period hardly moves with the maximum step, so these
# steps are far coarser than the default tolerances would allow. The high
# range reads windows of four periods because its bias settles over about
# seven of them. The comparator and latch delays add to the period about as
# much as delay_units units of the string would. A code far from the target is
# read only to the agreement rough, which is enough to predict the next code.
# With parameter reference = 1 every reading is instead a long one at the
# finer step, against which the extrapolated readings are checked.
proc range_settings {range} {
    global env target range_level period_guess window delay_units rough
    global step_max reltol start reference
    switch -- $range {
        low {
            set target       2e6
            set range_level  0
            set period_guess 500e-9
            set window       1
            set delay_units  2
            set rough        2e-4
            set steps        {2n 0.25n}
        }
        high {
            set target       16e6
            set range_level  1
            set period_guess 62.5e-9
            set window       4
            set delay_units  5
            set rough        1e-3
            set steps        {0.25n 0.1n}
        }
        default { return 0 }
    }
    set start     2.0e-6
    set reltol    1e-4
    set reference [expr {[info exists env(SIGNOFF_REFERENCE)] && $env(SIGNOFF_REFERENCE)}]
    set step_max  [lindex $steps $reference]
    return 1
}

# ------------------------------------------------------------------------------
# Whole-oscillator deck with pins through kit inverters
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] blocks.tcl]

# Magic charges metal4 over metal3 inside each MIM unit although the capm plate
# shields it, about 25 fF a unit. The record of make trim-mim takes that much
# out of each ramp (parameter mim_shield_ff, per ramp) with a negative
# capacitor in a copy of the top cell; no sign-off row sets it.
proc top_cell {} {
    global env root
    set path [file join $root spice jujrc.spice]
    if {![info exists env(SIGNOFF_MIM_SHIELD_FF)]} { return $path }
    set shield $env(SIGNOFF_MIM_SHIELD_FF)
    if {![string is double -strict $shield] || $shield <= 0} { fail "mim_shield_ff is not a positive number" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set caps "cshield_a ramp_a vss -${shield}f\ncshield_b ramp_b vss -${shield}f\n.ends jujrc"
    if {[regsub -line {^\.ends jujrc\s*$} $text $caps text] != 1} {
        fail "no .ends jujrc in the top cell"
    }
    set copy [file join $env(SIGNOFF_DIR) jujrc_shielded.spice]
    set handle [open $copy w]
    puts -nonewline $handle $text
    close $handle
    return $copy
}

proc write_oscillator_deck {deck title range_level} {
    global env root reltol
    set top [top_cell]
    set out [open $deck w]
    puts $out $title
    puts $out ".options klu reltol=$reltol"
    puts $out ".include $env(SIGNOFF_HEADER)"
    puts $out ".include $env(SIGNOFF_NETLIST)"
    puts $out ".include $top"
    puts $out "
vdut     vdd_dut  0  1.8
vlogic   vdd_log  0  1.8
vref     vref_src 0  0.6
rref     vref_src vref 1k
ven_n    en_n     0  pwl(0 1.8 0.2u 1.8 0.201u 0)
vrange_n range_n  0  [expr {$range_level ? 0 : 1.8}]
xen      en_n     0 0 vdd_log vdd_log en     sky130_fd_sc_hd__inv_1
xrange   range_n  0 0 vdd_log vdd_log range  sky130_fd_sc_hd__inv_1"
    foreach bit {4 3 2 1 0} {
        puts $out "vtrim${bit}_n trim${bit}_n 0 [expr {$bit == 4 ? 0 : 1.8}]"
        puts $out "xtrim$bit trim${bit}_n 0 0 vdd_log vdd_log trim$bit sky130_fd_sc_hd__inv_1"
    }
    puts $out "
[oscillator].end"
    close $out
}

# ------------------------------------------------------------------------------
# Session
# ------------------------------------------------------------------------------

proc open_session {deck logfile} {
    global ng log
    set log [open $logfile w]
    set ng [open "|ngspice -p $deck 2>@1" r+]
    fconfigure $ng -buffering line
    puts $ng "let marker = 7"
    send "set num_threads=1"
}

proc close_session {} {
    global ng log
    puts $ng "quit"
    catch {close $ng}
    close $log
    unset ng log
}

proc fail {message} {
    global ng log
    puts stderr "$::bench: $message"
    if {[info exists log]} {
        puts $log "FAILED: $message"
        close $log
    }
    if {[info exists ng]} { catch {puts $ng quit} }
    exit 1
}

proc send {command {tolerate 0}} {
    global ng log
    puts $log "> $command"
    puts $ng $command
    # the marker is substituted, so the echoed command line never matches it
    puts $ng "echo @@done\$&marker"
    set lines {}
    while {1} {
        if {[gets $ng line] < 0} { fail "ngspice ended during: $command" }
        if {[string trim $line] eq "@@done7"} break
        puts $log $line
        lappend lines $line
    }
    if {!$tolerate} {
        foreach line $lines {
            if {[regexp -nocase {^\s*error|fatal} $line]} { fail "ngspice: $line" }
        }
    }
    return $lines
}

proc note {text} {
    puts $::log "# $text"
}

# value of a vector at the last time point
proc value {name} {
    foreach line [send "print $name"] {
        if {[regexp {=\s*(\S+)\s*$} $line -> number] && [string is double -strict $number]} {
            return $number
        }
    }
    return {}
}

# a measure that fails prints no value line, so no stale value is ever read
proc measure {name spec} {
    set lines [send "meas tran $name $spec" 1]
    foreach line $lines {
        if {[regexp "^$name\\s+=\\s+(\\S+)" $line -> number] && [string is double -strict $number]} {
            return $number
        }
    }
    return {}
}

proc mean {values} {
    set sum 0.0
    foreach value $values { set sum [expr {$sum + $value}] }
    return [expr {$sum / [llength $values]}]
}

# ------------------------------------------------------------------------------
# Transient control
# ------------------------------------------------------------------------------

# Runs a new transient from t = 0 to the first stop, saving v(clk) and the
# given vectors, at the present supply and temperature.
proc start_transient {{vectors {}}} {
    global now start step_max
    set now $start
    send "delete all"
    send "stop when time > $now"
    send "save v(clk) $vectors"
    send "tran 0.2n 400u 0 $step_max"
    begin_reading
}

proc run_to {time} {
    global now
    set now $time
    send "delete all"
    send "stop when time > $now"
    send "resume"
}

proc set_code {code} {
    global present_code
    foreach bit {4 3 2 1 0} {
        set on [expr {($code >> $bit) & 1}]
        send "alter vtrim${bit}_n dc=[expr {$on ? 0 : $::supply}]"
    }
    set present_code $code
    begin_reading
}

# ------------------------------------------------------------------------------
# Settled readings
# ------------------------------------------------------------------------------

# edges of clk after the last change, rise and following fall
proc begin_reading {} {
    global now from rises falls
    set from $now
    set rises {}
    set falls {}
}

proc collect {} {
    global from rises falls level
    set half [expr {0.5 * $level}]
    while {1} {
        set count [expr {[llength $rises] + 1}]
        set rise [measure up "when v(clk)=$half rise=$count td=$from"]
        if {$rise eq {}} break
        set fall [measure down "when v(clk)=$half fall=1 td=$rise"]
        if {$fall eq {}} break
        lappend rises $rise
        lappend falls $fall
    }
}

# Aitken extrapolation over three windows: the settled period, or {} where the
# windows do not decay geometrically.
proc extrapolate {first second third} {
    global ratio_max correction
    set early [expr {$second - $first}]
    set late  [expr {$third - $second}]
    if {$early == 0.0} { return {} }
    set ratio [expr {$late / $early}]
    if {$ratio <= 0.0 || $ratio > $ratio_max} { return {} }
    set shift [expr {$late * $ratio / (1.0 - $ratio)}]
    if {abs($shift) > $correction * $third} { return {} }
    return [expr {$third + $shift}]
}

# Settled period of the newest periods as {period duty}, or {} if not settled.
# Windows are counted back from the newest period.
proc judge {periods duties agree} {
    global window quiet
    set count [llength $periods]
    if {$count < 4 * $window} { return {} }
    set means {}
    foreach k {4 3 2 1} {
        set last [expr {$count - ($k - 1) * $window - 1}]
        lappend means [mean [lrange $periods [expr {$last - $window + 1}] $last]]
    }
    lassign $means w0 w1 w2 w3
    set duty [mean [lrange $duties end-[expr {max(4, $window) - 1}] end]]

    if {abs($w3 - $w2) <= $quiet * $w3 && abs($w2 - $w1) <= $quiet * $w3} {
        note "quiet: windows [format {%.6g %.6g %.6g} $w1 $w2 $w3]"
        return [list [expr {0.5 * ($w2 + $w3)}] $duty]
    }
    set before [extrapolate $w0 $w1 $w2]
    set after  [extrapolate $w1 $w2 $w3]
    note "windows [format {%.6g %.6g %.6g %.6g} $w0 $w1 $w2 $w3], extrapolated $before $after"
    if {$before eq {} || $after eq {}} { return {} }
    if {abs($after - $before) > $agree * $after} { return {} }
    return [list $after $duty]
}

# Long reading: at least 5 us after the change, more than ten time constants
# of the bias, the mean periods of the last two spans of 1 us or four periods
# agree within quiet.
proc judge_long {periods duties} {
    global rises from quiet period_guess
    set end [lindex $rises end]
    if {$end - $from < 5e-6} { return {} }
    set span [expr {max(1e-6, 4.0 * $period_guess)}]
    set older {}
    set newer {}
    set kept {}
    for {set k 0} {$k < [llength $periods]} {incr k} {
        set age [expr {$end - [lindex $rises $k]}]
        if {$age <= $span} {
            lappend newer [lindex $periods $k]
            lappend kept [lindex $duties $k]
        } elseif {$age <= 2.0 * $span} {
            lappend older [lindex $periods $k]
        }
    }
    if {[llength $newer] < 2 || [llength $older] < 2} { return {} }
    set settled [mean $newer]
    note "long reading: [format {%.7g %.7g} [mean $older] $settled]"
    if {abs($settled - [mean $older]) > $quiet * $settled} { return {} }
    return [list $settled [mean $kept]]
}

# Runs on at the present code until the reading settles; returns {period duty}.
proc settle {agree} {
    global now from period_guess window max_tries rises falls reference
    set period $period_guess
    set seen -1
    set idle 0
    for {set tries 0} {$tries < $max_tries} {incr tries} {
        collect
        set idle [expr {[llength $rises] == $seen ? $idle + 1 : 0}]
        if {$idle >= 5} {
            fail "clk has stopped: no edge from [format %.4g $from] to [format %.4g $now] s"
        }
        set periods {}
        set duties {}
        for {set k 1} {$k < [llength $rises]} {incr k} {
            set length [expr {[lindex $rises $k] - [lindex $rises $k-1]}]
            lappend periods $length
            lappend duties [expr {([lindex $falls $k-1] - [lindex $rises $k-1]) / $length}]
        }
        if {[llength $periods] > 0} {
            set period [lindex $periods end]
            set found [expr {$reference ? [judge_long $periods $duties] : [judge $periods $duties $agree]}]
            if {$found ne {}} { return $found }
        } elseif {[llength $rises] == $seen} {
            # no whole period yet: the clock is slower than guessed
            set period [expr {1.3 * $period}]
        }
        set seen [llength $rises]
        set wanted [expr {max($window, 4 * $window - [llength $periods])}]
        set next [expr {$now + ($wanted + 0.1) * $period}]
        if {$reference} { set next [expr {max($next, $from + 5.2e-6)}] }
        run_to $next
    }
    fail "no settled period after $max_tries tries"
}

# Settled reading at the present code: period, duty cycle and the last five
# rising edges of clk.
proc reading {{agreement {}}} {
    global rises agree
    if {$agreement eq {}} { set agreement $agree }
    lassign [settle $agreement] period duty
    return [list $period $duty [lrange $rises end-4 end]]
}

proc frequency {found} {
    return [expr {1.0 / [lindex $found 0]}]
}

# ------------------------------------------------------------------------------
# Search at 27 C and 1.8 V
# ------------------------------------------------------------------------------

# the transient runs at code 16 until the first stop
proc start_search {{vectors {}}} {
    global supply level present_code
    set supply 1.8
    set level 1.8
    set present_code 16
    send "option temp=27"
    start_transient $vectors
}

# tried code nearest the target, and its error in log frequency
proc best_code {tried target} {
    set best {}
    dict for {code f} $tried {
        set error [expr {abs(log($f / $target))}]
        if {$best eq {} || $error < $best_error} { set best $code; set best_error $error }
    }
    return [list $best $best_error]
}

# Next code to try, or {} when the best code is known. The period is close to
# linear in the code, so two codes give the slope and offset of that line.
proc next_code {tried target} {
    global units delay_units
    set best [lindex [best_code $tried $target] 0]
    set toward [expr {[dict get $tried $best] < $target ? 1 : -1}]
    set neighbour [expr {$best + $toward}]
    if {$neighbour < 0 || $neighbour > 31 || [dict exists $tried $neighbour]} { return {} }

    # predicted code from the two codes nearest the target, else the string law
    set period_best [expr {1.0 / [dict get $tried $best]}]
    if {[dict size $tried] >= 2} {
        set other [lindex [best_code [dict remove $tried $best] $target] 0]
        set slope [expr {($period_best - 1.0 / [dict get $tried $other]) / ($best - $other)}]
    } else {
        set slope [expr {-$period_best / ($units + $delay_units - $best)}]
    }
    if {$slope >= 0} { return $neighbour }
    set exact [expr {$best + (1.0 / $target - $period_best) / $slope}]
    set predicted [expr {max(0, min(31, int(round($exact))))}]
    if {![dict exists $tried $predicted]} { return $predicted }

    # The best code is already the rounded prediction. Its neighbour is read
    # only when the target lies within 0.2 of a step of their midpoint,
    # because the steps differ from the line by far less than that.
    if {abs($exact - $best) < 0.3} { return {} }
    return $neighbour
}

# Returns the best code, the frequency at 16, the count of codes tried and
# the reading of the best code. Code 16 is first read to the agreement rough,
# which is finished only where code 16 may be the best code.
proc search_code {target} {
    global max_codes present_code rough
    set tried [dict create]
    set readings [dict create]
    set found [reading $rough]
    dict set tried 16 [frequency $found]
    dict set readings 16 $found
    set code [next_code $tried $target]
    set rough_16 [expr {$code ne {} && abs($code - 16) >= 2}]
    if {!$rough_16} { set code 16 }

    while {$code ne {}} {
        if {$code != $present_code} { set_code $code }
        set found [reading]
        dict set tried $code [frequency $found]
        dict set readings $code $found
        note "code $code: [format %.7g [expr {[frequency $found] / 1e6}]] MHz"
        if {[dict size $tried] >= $max_codes} break
        set code [next_code $tried $target]
    }

    lassign [best_code $tried $target] best best_error
    if {$rough_16} {
        note "code 16 read roughly: [format %.7g [expr {[dict get $tried 16] / 1e6}]] MHz"
        if {abs(log([dict get $tried 16] / $target)) - $best_error < 2e-3} {
            set_code 16
            set found [reading]
            dict set tried 16 [frequency $found]
            dict set readings 16 $found
            note "code 16: [format %.7g [expr {[frequency $found] / 1e6}]] MHz"
            lassign [best_code $tried $target] best best_error
        }
    }
    return [list $best [dict get $tried 16] [dict size $tried] [dict get $readings $best]]
}

# ------------------------------------------------------------------------------
# Reading at the corner, same session and mismatch draw
# ------------------------------------------------------------------------------

# At the search's own supply and temperature the search has already read the
# best code. Otherwise the transient restarts from t = 0 at the corner.
proc corner_reading {code found corner_vdd corner_t {vectors {}}} {
    global supply level range_level
    if {$corner_vdd == 1.8 && $corner_t == 27} { return $found }
    set supply $corner_vdd
    set level $corner_vdd
    set_code $code
    send "alter vdut dc=$supply"
    send "alter vlogic dc=$supply"
    send "alter @ven_n\[pwl\] = \[ 0 $supply 0.2u $supply 0.201u 0 \]"
    send "alter vrange_n dc=[expr {$range_level ? 0 : $supply}]"
    send "option temp=$corner_t"
    start_transient $vectors
    return [reading]
}

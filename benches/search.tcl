# ------------------------------------------------------------------------------
# search.tcl  trim search in one ngspice session
# ------------------------------------------------------------------------------

# string law: R(code) is proportional to (units - code), in trim units
set units      61.5
set max_codes  6
set settle_tol 0.001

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
    global env root
    set top [top_cell]
    set out [open $deck w]
    puts $out $title
    puts $out ".options klu"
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

# the last three periods before time now: lengths and duty cycles
proc recent {now period} {
    set from [expr {$now - 3.4 * $period}]
    set half [expr {0.5 * $::level}]
    set edges {}
    foreach k {1 2 3} {
        set rise [measure r$k "when v(clk)=$half rise=$k td=$from"]
        set fall [measure f$k "when v(clk)=$half fall=1 td=[expr {$rise eq {} ? $from : $rise}]"]
        if {$rise eq {} || $fall eq {}} { return {} }
        lappend edges $rise $fall
    }
    lassign $edges r1 f1 r2 f2 r3 f3
    if {$r3 > $now} { return {} }
    return [list [expr {$r2 - $r1}] [expr {$r3 - $r2}] \
                [expr {($f1 - $r1) / ($r2 - $r1)}] [expr {($f2 - $r2) / ($r3 - $r2)}]]
}

# run on until two successive periods agree, then return them
proc settle {} {
    global now period_guess settle_tol
    set period $period_guess
    for {set tries 0} {$tries < 40} {incr tries} {
        set now [expr {$now + 2.0 * $period}]
        send "delete all"
        send "stop when time > $now"
        send "resume"
        set found [recent $now $period]
        if {$found eq {}} {
            # three whole periods did not fit: the clock is slower than guessed
            set period [expr {1.3 * $period}]
            continue
        }
        lassign $found p1 p2
        set period $p2
        if {abs($p2 - $p1) <= $settle_tol * $p1} { return $found }
    }
    fail "no two successive periods within [expr {100 * $settle_tol}] % after 40 tries"
}

proc mean {values} {
    set sum 0.0
    foreach value $values { set sum [expr {$sum + $value}] }
    return [expr {$sum / [llength $values]}]
}

proc set_code {code} {
    foreach bit {4 3 2 1 0} {
        set on [expr {($code >> $bit) & 1}]
        send "alter vtrim${bit}_n dc=[expr {$on ? 0 : $::supply}]"
    }
}

proc frequency {found} {
    return [expr {2.0 / ([lindex $found 0] + [lindex $found 1])}]
}

# ------------------------------------------------------------------------------
# Search at 27 C and 1.8 V
# ------------------------------------------------------------------------------

# the transient runs at code 16 until the first stop
proc start_search {start step_max} {
    global now supply level
    set supply 1.8
    set level 1.8
    send "option temp=27"
    set now $start
    send "stop when time > $now"
    send "save v(clk)"
    send "tran 0.2n 400u 0 $step_max"
}

# Predicts the code from code 16 and the string law, then tries it and its
# neighbours. Returns the best code, the frequency at 16 and the codes tried.
proc search_code {target} {
    global units max_codes
    set tried [dict create]
    dict set tried 16 [frequency [settle]]
    set f16 [dict get $tried 16]
    set predicted [expr {int(round($units - ($units - 16) * $f16 / $target))}]
    set next [expr {max(0, min(31, $predicted))}]

    while {[dict size $tried] < $max_codes && ![dict exists $tried $next]} {
        set_code $next
        set f [frequency [settle]]
        dict set tried $next $f
        set step [expr {$f < $target ? 1 : -1}]
        set next [expr {max(0, min(31, $next + $step))}]
    }

    set best {}
    dict for {code f} $tried {
        set error [expr {abs(log($f / $target))}]
        if {$best eq {} || $error < $best_error} { set best $code; set best_error $error }
    }
    return [list $best $f16 [dict size $tried]]
}

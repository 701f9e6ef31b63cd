#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# jitter.tcl  steady-state period jitter estimate from .noise
# ------------------------------------------------------------------------------

set range   [lindex $argv 0]
set bench   "jitter $range"
set root    [file normalize [file dirname [info script]]/..]
set dir     $env(SIGNOFF_DIR)
cd $dir
set vdd     $env(SIGNOFF_VDD)
set temp    $env(SIGNOFF_TEMP)
set env(PYTHONPATH) [file join $root python]
set python  [expr {[info exists env(PYTHON)] ? $env(PYTHON) : "python3"}]

source [file join $root benches search.tcl]

if {![range_settings $range]} {
    puts stderr "usage: jitter.tcl low|high"
    exit 2
}
set crossings 3
set probes    "v(xdut.ramp_a) v(xdut.ramp_b) v(xdut.trip_a) v(xdut.trip_b) v(vref)"

# ------------------------------------------------------------------------------
# Trimmed code, as the trim search picks it at 27 C and 1.8 V
# ------------------------------------------------------------------------------

set deck [file join $dir search.sp]
write_oscillator_deck $deck "jujrc trim search for the jitter bench, $range range" $range_level
open_session $deck [file join $dir search.log]
start_search $probes
lassign [search_code $target] code f16 codes_tried found

# ------------------------------------------------------------------------------
# Slope and delay at the crossings, from the settled oscillator at the corner
# ------------------------------------------------------------------------------

lassign [corner_reading $code $found $vdd $temp $probes] period duty recent
set half [expr {$vdd / 2.0}]
set settled [lindex $recent end-$crossings]
set vx [measure vx "find v(vref) at=$settled"]
if {$vx eq {}} { fail "no reference level at $settled s" }
set below [expr {$vx - 0.03}]

foreach side {a b} {
    for {set k 1} {$k <= $crossings} {incr k} {
        # the reference crossing is taken after the lower one, so both lie on one ramp
        set lower [measure s0 "when v(xdut.ramp_$side)=$below rise=$k td=$settled"]
        if {$lower eq {}} { fail "ramp $side does not cross $below V for the ${k}th time" }
        set upper [measure s1 "when v(xdut.ramp_$side)=$vx rise=1 td=$lower"]
        if {$upper eq {}} { fail "ramp $side does not reach $vx V after $lower s" }
        set trip [measure tr "when v(xdut.trip_$side)=$half rise=1 td=$upper"]
        if {$trip eq {}} { fail "comparator $side does not trip after $upper s" }
        set slope($side$k) [expr {0.03 / ($upper - $lower)}]
        set delay($side$k) [expr {$trip - $upper}]
        note "crossing $side$k: slope $slope($side$k) V/s, delay $delay($side$k) s"
    }
}
close_session

# ------------------------------------------------------------------------------
# Comparator and charging source noise
# ------------------------------------------------------------------------------

set result [run comparator_noise [comparator_noise_deck]]
set trip_level [figure $result trip_level]
if {$trip_level < 0.1 * $vdd || $trip_level > 0.9 * $vdd} {
    fail "comparator not at its trip point: trip at $trip_level V"
}

set result [run source_noise [source_noise_deck]]
set capacitance [figure $result ramp_cap]

# ------------------------------------------------------------------------------
# Estimate
# ------------------------------------------------------------------------------

set halves {}
foreach side {a b} {
    set list {}
    set slopes {}
    for {set k 1} {$k <= $crossings} {incr k} {
        lappend list "{\"slope_v_per_s\": $slope($side$k), \"delay_s\": $delay($side$k)}"
        lappend slopes $slope($side$k)
    }
    set ramp_time [expr {$vx / [mean $slopes]}]
    lappend halves "{\"name\": \"$side\",
      \"comparator_noise\": \"[file join $dir comparator_noise.txt]\",
      \"source_noise\": \"[file join $dir source_noise.txt]\",
      \"ramp_time_s\": $ramp_time,
      \"crossings\": \[[join $list {, }]\]}"
}
set setup [file join $dir jitter.json]
set handle [open $setup w]
puts $handle "{\"frequency_hz\": [expr {1.0 / $period}], \"temperature_c\": $temp,
  \"capacitance_f\": $capacitance,
  \"halves\": \[[join $halves {, }]\]}"
close $handle

if {[catch {exec $python -m jujrc.jitter $setup 2>@1} output]} {
    fail "estimator: $output"
}
puts "steady_state_estimate = 1"
puts "code = $code"
puts $output
puts "f_mhz = [format %.6g [expr {1e-6 / $period}]]"
puts "ramp_cap_pf = [format %.6g [expr {1e12 * $capacitance}]]"

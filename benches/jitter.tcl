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

switch -- $range {
    low  { set range_level 0; set settle 5e-6;   set stop 7.6e-6; set step_max 0.25n
           set target 2e6;  set period_guess 500e-9;  set start 2.5e-6 }
    high { set range_level 1; set settle 2.5e-6; set stop 2.9e-6; set step_max 0.1n
           set target 16e6; set period_guess 62.5e-9; set start 1.5e-6 }
    default { puts stderr "usage: jitter.tcl low|high"; exit 2 }
}
set crossings 3

# ------------------------------------------------------------------------------
# Trimmed code, as the trim search picks it at 27 C and 1.8 V
# ------------------------------------------------------------------------------

set deck [file join $dir search.sp]
write_oscillator_deck $deck "jujrc trim search for the jitter bench, $range range" $range_level
open_session $deck [file join $dir search.log]
start_search $start $step_max
lassign [search_code $target] code f16 codes_tried
close_session

# ------------------------------------------------------------------------------
# Comparator and charging source noise
# ------------------------------------------------------------------------------

source [file join $root benches blocks.tcl]

set half [expr {$vdd / 2.0}]
set log [run comparator_noise [comparator_noise_deck]]
set level [figure $log trip_level]
if {$level < 0.1 * $vdd || $level > 0.9 * $vdd} {
    fail "comparator not at its trip point: trip at $level V"
}

set log [run source_noise [source_noise_deck]]
set capacitance [figure $log ramp_cap]

# ------------------------------------------------------------------------------
# Slope and delay at the crossings, from the running oscillator
# ------------------------------------------------------------------------------

set text [head "jujrc crossings of the running oscillator"]
append text "
.options klu
ven_n    en_n     0  pwl(0 $vdd 0.2u $vdd 0.201u 0)
xen      en_n     0 0 vdd_log vdd_log en     sky130_fd_sc_hd__inv_1
[oscillator].control
set num_threads=1
save v(clk) v(xdut.ramp_a) v(xdut.ramp_b) v(xdut.trip_a) v(xdut.trip_b) v(vref)
tran 0.2n $stop 0 $step_max
meas tran vx find v(vref) at=$settle
let below = vx - 0.03
meas tran c1 when v(clk)=$half rise=1 td=$settle
meas tran c2 when v(clk)=$half rise=[expr {$crossings + 1}] td=$settle
let period = (c2 - c1) / $crossings
print period
"
foreach side {a b} {
    for {set k 1} {$k <= $crossings} {incr k} {
        # the reference crossing is taken after the lower one, so both lie on one ramp
        append text "meas tran s0_$side$k when v(xdut.ramp_$side)=\$&below rise=$k td=$settle\n"
        append text "meas tran s1_$side$k when v(xdut.ramp_$side)=\$&vx rise=1 td=s0_$side$k\n"
        append text "meas tran t_$side$k when v(xdut.trip_$side)=$half rise=1 td=s1_$side$k\n"
        append text "let slope_$side$k = 0.03 / (s1_$side$k - s0_$side$k)\n"
        append text "let delay_$side$k = t_$side$k - s1_$side$k\n"
        append text "print slope_$side$k delay_$side$k\n"
    }
}
append text "print vx\n.endc\n.end"
set log [run crossings $text]
set period [figure $log period]
set vx [figure $log vx]

# ------------------------------------------------------------------------------
# Estimate
# ------------------------------------------------------------------------------

set halves {}
foreach side {a b} {
    set list {}
    set slopes {}
    for {set k 1} {$k <= $crossings} {incr k} {
        set slope [figure $log slope_$side$k]
        set delay [figure $log delay_$side$k]
        lappend list "{\"slope_v_per_s\": $slope, \"delay_s\": $delay}"
        lappend slopes $slope
    }
    set sum 0.0
    foreach slope $slopes { set sum [expr {$sum + $slope}] }
    set mean_slope [expr {$sum / [llength $slopes]}]
    set ramp_time [expr {$vx / $mean_slope}]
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

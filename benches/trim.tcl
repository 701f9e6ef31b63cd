#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# trim.tcl  trim search at 27 C, then frequency at the corner
# ------------------------------------------------------------------------------

set range      [lindex $argv 0]
set bench      "trim $range"
set root       [file normalize [file dirname [info script]]/..]
set dir        $env(SIGNOFF_DIR)
cd $dir
set corner_vdd $env(SIGNOFF_VDD)
set corner_t   $env(SIGNOFF_TEMP)
source [file join $root benches search.tcl]

switch -- $range {
    low  { set target 2e6;  set range_level 0; set step_max 0.25n; set period_guess 500e-9; set start 2.5e-6 }
    high { set target 16e6; set range_level 1; set step_max 0.1n;  set period_guess 62.5e-9; set start 1.5e-6 }
    default { puts stderr "usage: trim.tcl low|high"; exit 2 }
}

set deck [file join $dir trim.sp]
write_oscillator_deck $deck "jujrc trim search, $range range" $range_level
open_session $deck [file join $dir trim.log]

# mismatch witness: the OTA bias diode, whose bias does not move with the code
set witness "@m.xdut.xota.xmb2.msky130_fd_pr__pfet_01v8\[vth\]"
start_search $start $step_max
set before [value $witness]
if {$before eq {}} { fail "no witness threshold" }

lassign [search_code $target] best f16 codes_tried
set after [value $witness]

# ------------------------------------------------------------------------------
# Corner supply and temperature, same session and mismatch draw
# ------------------------------------------------------------------------------

set supply $corner_vdd
set level $corner_vdd
set_code $best
send "alter vdut dc=$supply"
send "alter vlogic dc=$supply"
send "alter @ven_n\[pwl\] = \[ 0 $supply 0.2u $supply 0.201u 0 \]"
send "alter vrange_n dc=[expr {$range_level ? 0 : $supply}]"
send "option temp=$corner_t"
set now $start
send "delete all"
send "stop when time > $now"
send "save v(clk)"
send "tran 0.2n 400u 0 $step_max"
set found [settle]
set periods [lrange $found 0 1]
set duties [lrange $found 2 3]
set more [settle]
set periods [concat $periods [lrange $more 0 1]]
set duties [concat $duties [lrange $more 2 3]]
set mean_period [mean $periods]
set mean_duty [mean $duties]
close_session

puts "code = $best"
puts "f16_mhz = [format %.6g [expr {$f16 / 1e6}]]"
puts "f_mhz = [format %.6g [expr {1e-6 / $mean_period}]]"
puts "duty_pct = [format %.6g [expr {100 * $mean_duty}]]"
puts "codes_tried = $codes_tried"
puts "witness_before_mv = [format %.6g [expr {1e3 * $before}]]"
puts "witness_after_mv = [format %.6g [expr {1e3 * $after}]]"

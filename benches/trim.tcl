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

if {![range_settings $range]} {
    puts stderr "usage: trim.tcl low|high"
    exit 2
}

set deck [file join $dir trim.sp]
write_oscillator_deck $deck "jujrc trim search, $range range" $range_level
open_session $deck [file join $dir trim.log]

# mismatch witness: the OTA bias diode, whose bias does not move with the code
set witness "@m.xdut.xota.xmb2.msky130_fd_pr__pfet_01v8\[vth\]"
start_search
set before [value $witness]
if {$before eq {}} { fail "no witness threshold" }

lassign [search_code $target] best f16 codes_tried found
set after [value $witness]

# ------------------------------------------------------------------------------
# Corner supply and temperature, same session and mismatch draw
# ------------------------------------------------------------------------------

lassign [corner_reading $best $found $corner_vdd $corner_t] period duty
close_session

puts "code = $best"
puts "f16_mhz = [format %.6g [expr {$f16 / 1e6}]]"
puts "f_mhz = [format %.6g [expr {1e-6 / $period}]]"
puts "duty_pct = [format %.6g [expr {100 * $duty}]]"
puts "codes_tried = $codes_tried"
puts "witness_before_mv = [format %.6g [expr {1e3 * $before}]]"
puts "witness_after_mv = [format %.6g [expr {1e3 * $after}]]"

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
# Shared deck parts
# ------------------------------------------------------------------------------

proc head {title} {
    global env root vdd range_level code
    set text "$title
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include $root/spice/jujrc.spice
vdut     vdd_dut  0  $vdd
vlogic   vdd_log  0  $vdd
vref     vref_src 0  0.6
rref     vref_src vref 1k
vrange_n range_n  0  [expr {$range_level ? 0 : $vdd}]
xrange   range_n  0 0 vdd_log vdd_log range  sky130_fd_sc_hd__inv_1
"
    foreach bit {4 3 2 1 0} {
        append text "vtrim${bit}_n trim${bit}_n 0 [expr {($code >> $bit) & 1 ? 0 : $vdd}]\n"
        append text "xtrim$bit trim${bit}_n 0 0 vdd_log vdd_log trim$bit sky130_fd_sc_hd__inv_1\n"
    }
    return $text
}

# the bias that every noise deck shares: OTA and voltage-to-current converter
set bias "
ven_n    en_n     0  0
xen      en_n     0 0 vdd_log vdd_log en     sky130_fd_sc_hd__inv_1
xota     vdd_dut 0 en vdiv fb gate jujrc_ota
xvtoi    vdd_dut 0 en range vref gate fb vdiv trim4 trim3 trim2 trim1 trim0 vbp vbc vbpsw vbpsw_high
+        jujrc_vtoi
cw_vdiv  vdiv 0 10f
cw_fb    fb 0 10f
cw_gate  gate 0 10f
cw_vbp   vbp 0 10f
cw_vbc   vbc 0 10f
cw_vbpsw vbpsw 0 10f
cw_vbpsw_high vbpsw_high 0 10f
"

proc run {name text} {
    global dir
    set deck [file join $dir $name.sp]
    set handle [open $deck w]
    puts $handle $text
    close $handle
    if {[catch {exec ngspice -b $deck > [file join $dir $name.log] 2>@1} message]} {
        fail "ngspice $name: $message"
    }
    set handle [open [file join $dir $name.log]]
    set log [read $handle]
    close $handle
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*(error|fatal)} $line]} { fail "$name: $line" }
    }
    return $log
}

proc figure {log name} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $log -> value] || ![string is double -strict $value]} {
        fail "no value for $name"
    }
    return $value
}

# ------------------------------------------------------------------------------
# Comparator noise at its trip point
# ------------------------------------------------------------------------------

set half [expr {$vdd / 2.0}]
set text [head "jujrc comparator noise at the trip point"]
append text $bias
append text "
vramp    ramp  0  dc 0.6 ac 1
xcomp    vdd_dut 0 en vbp range vref ramp trip jujrc_comp
ctrip    trip 0 15f
.control
set num_threads=1
* Each sweep point needs gmin stepping at the cold and hot corners, so the
* trip point is found in three short sweeps rather than one fine one.
dc vramp 0.5 0.7 2m
meas dc coarse when v(trip)=$half cross=1
let low = coarse - 2m
let high = coarse + 2m
dc vramp \$&low \$&high 40u
meas dc middle when v(trip)=$half cross=1
let low = middle - 40u
let high = middle + 40u
dc vramp \$&low \$&high 0.5u
meas dc fine when v(trip)=$half cross=1
alter vramp dc=\$&fine
op
let trip_level = v(trip)
print trip_level
noise v(trip) vramp dec 20 10 10g
setplot previous
wrdata comparator_noise.txt inoise_spectrum
.endc
.end"
set log [run comparator_noise $text]
set level [figure $log trip_level]
if {$level < 0.1 * $vdd || $level > 0.9 * $vdd} {
    fail "comparator not at its trip point: trip at $level V"
}

# ------------------------------------------------------------------------------
# Charging current noise with the converter in place, and the ramp capacitance
# ------------------------------------------------------------------------------

set text [head "jujrc charging source noise, phase A held at 0.3 V"]
append text $bias
append text "
vrun_a   run_a    0  $vdd
vpu_a_n  pu_a_n   0  $vdd
vrst_a   rst_a    0  0
vrun_b   run_b    0  0
vpu_b_n  pu_b_n   0  0
vrst_b   rst_b    0  $vdd
xramp    vdd_dut 0 range vbpsw vbc run_a run_b pu_a_n pu_b_n rst_a rst_b vbpsw_high ramp_a ramp_b
+        jujrc_ramp
vhold    ramp_a   hold  0
vlevel   hold     0  0.3
hsense   sense    0  vhold 1
rsense   sense    0  1g

* An idle copy whose open ramp node gives the capacitance. Its gate-bias
* diodes sit on vdd, because on vbpsw they would take half of every leg's current.
vidle    idle     0  0
xcap     vdd_dut 0 range vdd_dut vbc idle idle idle idle idle idle vdd_dut cap_a cap_b
+        jujrc_ramp
xcompc   vdd_dut 0 en vbp range vref cap_a trip_c jujrc_comp
rleak    cap_a    0  1g
iprobe   0  cap_a  dc 0 ac 1

* only the output noise is read, so the input may be any source
vnoise   noise_in 0  dc 0 ac 1
rnoise   noise_in 0  1k
.control
set num_threads=1
op
noise v(sense) vnoise dec 20 10 10g
setplot previous
wrdata source_noise.txt onoise_spectrum
setplot const
ac lin 1 1meg 1meg
let ramp_cap = 1/(2*pi*1meg*mag(v(cap_a)))
print ramp_cap
.endc
.end"
set log [run source_noise $text]
set capacitance [figure $log ramp_cap]

# ------------------------------------------------------------------------------
# Slope and delay at the crossings, from the running oscillator
# ------------------------------------------------------------------------------

set text [head "jujrc crossings of the running oscillator"]
append text "
.options klu
ven_n    en_n     0  pwl(0 $vdd 0.2u $vdd 0.201u 0)
xen      en_n     0 0 vdd_log vdd_log en     sky130_fd_sc_hd__inv_1
xdut     vdd_dut 0 vref en range trim4 trim3 trim2 trim1 trim0 clk  jujrc
xroot    clk 0 0 vdd_log vdd_log clk_root  sky130_fd_sc_hd__clkbuf_16
xflop1   clk 0 0 0 vdd_log vdd_log q1      sky130_fd_sc_hd__dfxtp_1
xflop2   clk 0 0 0 vdd_log vdd_log q2      sky130_fd_sc_hd__dfxtp_1
xflop3   clk 0 0 0 vdd_log vdd_log q3      sky130_fd_sc_hd__dfxtp_1
xflop4   clk 0 0 0 vdd_log vdd_log q4      sky130_fd_sc_hd__dfxtp_1
cwire    clk 0 100f
.control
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

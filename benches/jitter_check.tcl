#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# jitter_check.tcl  seeded-noise transient against the low-range jitter estimate
# ------------------------------------------------------------------------------

set bench   "jitter check"
set root    [file normalize [file dirname [info script]]/..]
set dir     $env(SIGNOFF_DIR)
cd $dir
set vdd     $env(SIGNOFF_VDD)
set env(PYTHONPATH) [file join $root python]
set python  [expr {[info exists env(PYTHON)] ? $env(PYTHON) : "python3"}]

set settle        8e-6
set periods       300
set step_max      0.25n
set copies        8
set samples       10000
set gm            1e-6
set seed_calibration 3
set seed_noise    5

proc fail {message} {
    puts stderr "$::bench: $message"
    exit 1
}

proc figure {text name} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
        fail "no value for $name"
    }
    return $value
}

proc save {name text} {
    set handle [open [file join $::dir $name] w]
    puts $handle $text
    close $handle
}

proc check_log {name} {
    set handle [open [file join $::dir $name.log]]
    set log [read $handle]
    close $handle
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*(error|fatal)|aborted|too small} $line]} { fail "$name: $line" }
    }
}

# ngspice runs in the background, so that two decks share the two cores, and
# writes its own log (-o), so that no pipe fills while the other deck is read
proc start {name} {
    set deck [file join $::dir $name.sp]
    return [open "|ngspice -b -o [file join $::dir $name.log] $deck 2>@1" r]
}

proc finish {name pipe} {
    set output [read $pipe]
    if {[catch {close $pipe} message]} { fail "ngspice $name: $output $message" }
    check_log $name
}

proc python {args} {
    if {[catch {exec $::python -m jujrc.jitter_check {*}$args 2>@1} output]} {
        return [list 1 $output]
    }
    return [list 0 $output]
}

# ------------------------------------------------------------------------------
# Estimate at the trimmed code, in a folder of its own
# ------------------------------------------------------------------------------

set estimate_dir [file join $dir estimate]
set setup        [file join $estimate_dir jitter.json]
file mkdir $estimate_dir
set env(SIGNOFF_DIR) $estimate_dir
if {[catch {exec tclsh [file join $root benches jitter.tcl] low 2>@stderr} estimate]} {
    fail "jitter bench: $estimate"
}
set env(SIGNOFF_DIR) $dir
save estimate.txt $estimate

set code      [figure $estimate code]
set frequency [expr {1e6 * [figure $estimate f_mhz]}]
set delay     [expr {0.5e-9 * ([figure $estimate delay_a_ns] + [figure $estimate delay_b_ns])}]

# ------------------------------------------------------------------------------
# Shape of the trrandom sources
# ------------------------------------------------------------------------------

# Every source holds each sample for about td, which gives the vref sources a
# noise band of 1/(2 td). They share one grid with no delay, because in ngspice
# 45 a trrandom with a delay, or one whose breakpoints fall near another
# source's, stops with "timestep too small" or silently draws no new sample.
# The enable edge and the stop times are kept clear of the grid, since an
# enable edge at 203.125 ns failed the same way.
set step [format %.6g [expr {0.25e-9 * round($delay / 0.25e-9)}]]

# The ramp noise is a trrandom voltage through a transconductance, because a
# current trrandom beside voltage ones drew no new sample after 12 ns. The
# calibration keeps the oscillator's longest step, because the time points
# after each breakpoint set how long a sample takes to change.
set text "jujrc trrandom calibration\n"
set vectors {}
for {set k 0} {$k < $copies} {incr k} {
    append text "vcal_c$k cal_c$k 0 dc 0 trrandom(2 $step 0 1 0)\n"
    append text "rcal_c$k cal_c$k 0 1\n"
    lappend vectors v(cal_c$k)
}
for {set k 0} {$k < $copies} {incr k} {
    append text "vcal_d$k cal_d$k 0 dc 0 trrandom(2 $step 0 1 0)\n"
    append text "gcal_s$k 0 cal_s$k cal_d$k 0 1\n"
    append text "rcal_s$k cal_s$k 0 1\n"
    lappend vectors v(cal_s$k)
}
append text "
.control
set num_threads=1
setseed $seed_calibration
save $vectors
tran $step_max [format %.6g [expr {($samples + 0.5) * $step}]] 0 $step_max
set wr_singlescale
wrdata calibration.txt $vectors
.endc
.end"
save calibration.sp $text
finish calibration [start calibration]

lassign [python size estimate.txt $setup calibration.txt --copies $copies --step $step] \
    failed sizes
if {$failed} { fail "sizing: $sizes" }
file delete calibration.txt

# ------------------------------------------------------------------------------
# Oscillator from its cells with the noise sources
# ------------------------------------------------------------------------------

proc oscillator {title vref_a vref_b drive_a drive_b output} {
    global env vdd code step gm seed_noise settle periods frequency step_max
    set text "$title
* At the default reltol of 1e-3 the noise-free period scattered by 72 ps rms,
* a third of the figure under test, and by 3 ps at 1e-4.
.options klu reltol=1e-4
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)

* pins
vdut     vdd_dut  0  $vdd
vlogic   vdd_log  0  $vdd
vref     vref_src 0  0.6
rref     vref_src vref 1k
ven_n    en_n     0  pwl(0 $vdd 0.2u $vdd 0.201u 0)
xen      en_n     0 0 vdd_log vdd_log en     sky130_fd_sc_hd__inv_1
vrange_n range_n  0  $vdd
xrange   range_n  0 0 vdd_log vdd_log range  sky130_fd_sc_hd__inv_1
"
    foreach bit {4 3 2 1 0} {
        append text "vtrim${bit}_n trim${bit}_n 0 [expr {($code >> $bit) & 1 ? 0 : $vdd}]\n"
        append text "xtrim$bit trim${bit}_n 0 0 vdd_log vdd_log trim$bit sky130_fd_sc_hd__inv_1\n"
    }
    append text "
* blocks
xota     vdd_dut 0 en vdiv fb gate jujrc_ota
xvtoi    vdd_dut 0 en range vref gate fb vdiv trim4 trim3 trim2 trim1 trim0 vbp vbc vbpsw vbpsw_high
+        jujrc_vtoi
xramp    vdd_dut 0 range vbpsw vbc run_a run_b pu_a_n pu_b_n rst_a rst_b vbpsw_high ramp_a ramp_b
+        jujrc_ramp
xcompa   vdd_dut 0 en vbp range vref_a ramp_a trip_a jujrc_comp
xcompb   vdd_dut 0 en vbp range vref_b ramp_b trip_b jujrc_comp
xlatch   vdd_dut 0 en range vbp vbc trip_a trip_b run_a run_b pu_a_n pu_b_n rst_a rst_b clk
+        core_en core_range jujrc_latch

* Test stimulus of this check only, not part of the IP: seeded Gaussian noise
* in series with each comparator's vref input, and a noise current into each
* ramp node.
vnoise_a vref_a   vref   dc 0 trrandom(2 $step 0 $vref_a 0)
vnoise_b vref_b   vref   dc 0 trrandom(2 $step 0 $vref_b 0)
vdrive_a drive_a  0      dc 0 trrandom(2 $step 0 $drive_a 0)
vdrive_b drive_b  0      dc 0 trrandom(2 $step 0 $drive_b 0)
gnoise_a 0 ramp_a drive_a 0 $gm
gnoise_b 0 ramp_b drive_b 0 $gm

* wire estimates
"
    foreach net {vref en range vdiv fb gate vbp vbc vbpsw vbpsw_high run_a run_b
                 pu_a_n pu_b_n rst_a rst_b ramp_a ramp_b trip_a trip_b} {
        append text [format "cwire_%-10s %-10s 0 10f\n" $net $net]
    }
    set stop [format %.4g [expr {1e-7 * ceil(1e7 * ($settle + ($periods + 6) / $frequency))}]]
    append text "
* clk load
[clock_load]
.control
set num_threads=1
setseed $seed_noise
save v(clk) v(vref) v(vref_a) v(vref_b) v(drive_a) v(drive_b)
tran 0.2n $stop 0 $step_max
set wr_singlescale
wrdata clk_$output.txt v(clk)
let noise_a = v(vref_a) - v(vref)
let noise_b = v(vref_b) - v(vref)
wrdata sources_$output.txt noise_a noise_b v(drive_a) v(drive_b)
.endc
.end"
    return $text
}

proc sigma {name scale} {
    return [format %.6g [expr {$scale * [figure $::sizes $name]}]]
}

save noise.sp [oscillator "jujrc low range with seeded noise sources, code $code" \
    [sigma vref_sigma_a_uv 1e-6] [sigma vref_sigma_b_uv 1e-6] \
    [sigma ramp_sigma_a_na [expr {1e-9 / $gm}]] [sigma ramp_sigma_b_na [expr {1e-9 / $gm}]] \
    noise]
save floor.sp [oscillator "jujrc low range with the noise sources at zero, code $code" \
    0 0 0 0 floor]

set noise [start noise]
set floor [start floor]
finish noise $noise
finish floor $floor
file delete sources_floor.txt

# ------------------------------------------------------------------------------
# Periods against the estimate
# ------------------------------------------------------------------------------

lassign [python sources estimate.txt $setup sources_noise.txt --settle $settle \
    --step $step --transconductance $gm] failed_sources injected
lassign [python compare estimate.txt clk_noise.txt clk_floor.txt --supply $vdd \
    --settle $settle --periods $periods] failed_compare result

puts "code = $code"
puts "step_ns = [format %.4g [expr {1e9 * $step}]]"
puts $sizes
puts $injected
puts $result
if {$failed_sources || $failed_compare} { fail "check failed" }

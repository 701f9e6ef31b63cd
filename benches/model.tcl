#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# model.tcl  model parameters from block benches, model against transistors
# ------------------------------------------------------------------------------

set bench   "model"
set root    [file normalize [file dirname [info script]]/..]
set dir     $env(SIGNOFF_DIR)
cd $dir
set vdd     $env(SIGNOFF_VDD)
set temp    $env(SIGNOFF_TEMP)
set env(PYTHONPATH) [file join $root python]
set python  [expr {[info exists env(PYTHON)] ? $env(PYTHON) : "python3"}]
set code    16
foreach name {SIGNOFF_CODE SIGNOFF_code} {
    if {[info exists env($name)]} { set code [expr {int($env($name))}] }
}
set blocks_only [expr {[lindex $argv 0] eq "blocks"}]

# the two transistor runs are tolerant, so one range cannot void the other
set tolerant 0
proc fail {message} {
    if {$::tolerant} { error $message }
    puts stderr "$::bench: $message"
    exit 1
}

set range_level 0
source [file join $root benches blocks.tcl]

set half      [expr {$vdd / 2.0}]
set hold      0.35
set lower     0.2
set upper     0.5
set ranges    {low high}
set sides     {a b}

# ------------------------------------------------------------------------------
# Charging current of each side at every code, phases static
# ------------------------------------------------------------------------------

# Both sources run at once, their phases through kit inverters, with their
# ramps held at the middle of the window that the slope is read over. Their gates draw no current at rest, so neither
# loads the other's diode.
set text [head "jujrc charging currents at every code, both ranges"]
append text "
ven_n    en_n     0  0
xen      en_n     0 0 vdd_log vdd_log en     sky130_fd_sc_hd__inv_1
"
append text [bias]
append text "
vrun_n   run_n    0  0
vrst_n   rst_n    0  $vdd
xrun_a   run_n    0 0 vdd_log vdd_log run_a  sky130_fd_sc_hd__inv_1
xpu_a    run_n    0 0 vdd_log vdd_log pu_a_n sky130_fd_sc_hd__inv_1
xrst_a   rst_n    0 0 vdd_log vdd_log rst_a  sky130_fd_sc_hd__inv_1
xrun_b   run_n    0 0 vdd_log vdd_log run_b  sky130_fd_sc_hd__inv_1
xpu_b    run_n    0 0 vdd_log vdd_log pu_b_n sky130_fd_sc_hd__inv_1
xrst_b   rst_n    0 0 vdd_log vdd_log rst_b  sky130_fd_sc_hd__inv_1
xramp    vdd_dut 0 range vbpsw vbc run_a run_b pu_a_n pu_b_n rst_a rst_b vbpsw_high ramp_a ramp_b
+        jujrc_ramp
vhold_a  ramp_a   0  $hold
vhold_b  ramp_b   0  $hold
.control
set num_threads=1
"
foreach range $ranges level {0 1} {
    append text "alter vrange_n dc=[expr {$level ? 0 : $vdd}]\n"
    for {set c 0} {$c < 32} {incr c} {
        foreach bit {4 3 2 1 0} {
            append text "alter vtrim${bit}_n dc=[expr {($c >> $bit) & 1 ? 0 : $vdd}]\n"
        }
        set tag [format %02d $c]
        append text "op\n"
        append text "let ${range}_a_$tag = i(vhold_a)\n"
        append text "let ${range}_b_$tag = i(vhold_b)\n"
        append text "print ${range}_a_$tag ${range}_b_$tag\n"
    }
}
append text "let vref_v = v(vref)\nprint vref_v\n.endc\n.end"
set log [run currents $text]
set vref_level [figure $log vref_v]
foreach range $ranges {
    foreach side $sides {
        for {set c 0} {$c < 32} {incr c} {
            set tag [format %02d $c]
            set value [figure $log ${range}_${side}_$tag]
            if {$value <= 0} { fail "no charging current, $range range, side $side, code $c" }
            set current($range,$side,$c) $value
        }
    }
}

# ------------------------------------------------------------------------------
# Ramp, comparators and latch in a chain, phases driven open loop
# ------------------------------------------------------------------------------

# Stage 1: a latch fed by kit inverters drives ramp 1, whose comparators feed
# the latch of stage 2. Stage 2 drives ramp 2 from its own bias. Ramp 1 gives
# the slope and the comparator delay with the real latch as load, and stage 2
# gives the latch, driver and start delay with real comparator edges. The run
# starts from the operating point with trip_b high, so both latches are set.
proc chain_deck {range level period_guess} {
    global vdd half
    set text [head "jujrc ramp, comparator and latch chain, $range range"]
    set hold_time [expr {1.3 * $period_guess}]
    set width     [expr {$level ? 4e-9 : 20e-9}]
    set edge      0.5e-9
    set t0        5e-9

    # trip_b is high at the operating point and falls at 2 ns
    set pwl_a "0 $vdd"
    set pwl_b "0 0 2n 0 [expr {2e-9 + $edge}] $vdd"
    for {set k 0} {$k < 5} {incr k} {
        set at [expr {$t0 + $k * $hold_time}]
        set pulse "$at $vdd [expr {$at + $edge}] 0 [expr {$at + $width}] 0 [expr {$at + $width + $edge}] $vdd"
        if {$k % 2 == 0} { append pwl_a " $pulse" } else { append pwl_b " $pulse" }
    }
    set stop [expr {$t0 + 5.2 * $hold_time}]

    # Against a run of 0.02n (high) or 0.05n (low) with reltol=1e-5, the
    # default tolerances put lag and the clk edge up to 130 ps out. These
    # steps with reltol=1e-4 keep every delay within 5 ps of it.
    set step_max [expr {$level ? "0.25n" : "0.5n"}]

    append text "
.options klu reltol=1e-4
ven_n    en_n     0  0
xen      en_n     0 0 vdd_log vdd_log en     sky130_fd_sc_hd__inv_1
vref2    vref2_src 0 0.6
rref2    vref2_src vref2 1k
"
    append text [bias 1 vref]
    append text [bias 2 vref2]
    append text "
vtrip_a_n trip_a_n 0 pwl($pwl_a)
vtrip_b_n trip_b_n 0 pwl($pwl_b)
xtrip_a  trip_a_n 0 0 vdd_log vdd_log trip_a0 sky130_fd_sc_hd__inv_1
xtrip_b  trip_b_n 0 0 vdd_log vdd_log trip_b0 sky130_fd_sc_hd__inv_1
"
    foreach stage {1 2} {
        set input [expr {$stage == 1 ? "trip_a0 trip_b0" : "trip_a1 trip_b1"}]
        set reference [expr {$stage == 1 ? "vref" : "vref2"}]
        set s $stage
        append text "
xlatch$s  vdd_dut 0 en range vbp$s vbc$s $input run_a$s run_b$s pu_a_n$s pu_b_n$s rst_a$s rst_b$s clk$s
+         core_en$s core_range$s jujrc_latch
xramp$s   vdd_dut 0 range vbpsw$s vbc$s run_a$s run_b$s pu_a_n$s pu_b_n$s rst_a$s rst_b$s vbpsw_high$s
+         ramp_a$s ramp_b$s jujrc_ramp
xcompa$s  vdd_dut 0 en vbp$s range $reference ramp_a$s trip_a$s jujrc_comp
xcompb$s  vdd_dut 0 en vbp$s range $reference ramp_b$s trip_b$s jujrc_comp
xroot$s   clk$s 0 0 vdd_log vdd_log clk_root$s sky130_fd_sc_hd__clkbuf_16
cwire$s   clk$s 0 100f
"
        foreach flop {1 2 3 4} {
            append text "xflop$s$flop clk$s 0 0 0 vdd_log vdd_log q$s$flop sky130_fd_sc_hd__dfxtp_1\n"
        }
        foreach net {run_a run_b pu_a_n pu_b_n rst_a rst_b ramp_a ramp_b trip_a trip_b} {
            append text "cw_$net$s $net$s 0 10f\n"
        }
    }
    # the comparators of stage 2 feed nothing that is measured
    append text "ctrip_a2 trip_a2 0 15f\nctrip_b2 trip_b2 0 15f\n"

    # ramp A of stage 1 is read in its second clean half, ramp B in its first
    set window_a [expr {$t0 + 3 * $hold_time}]
    set window_b [expr {$t0 + 2 * $hold_time}]
    append text "
.control
set num_threads=1
save v(ramp_a1) v(ramp_b1) v(trip_a1) v(trip_b1) v(ramp_a2) v(ramp_b2) v(clk2) v(vref)
tran 0.05n $stop 0 $step_max
"
    foreach side {a b} other {b a} {
        set window [set window_$side]
        append text "
meas tran vx_$side find v(vref) at=$window
meas tran low_$side when v(ramp_${side}1)=$::lower rise=1 td=$window
meas tran up_$side when v(ramp_${side}1)=$::upper rise=1 td=$window
meas tran cross_$side when v(ramp_${side}1)=\$&vx_$side rise=1 td=$window
meas tran trip_$side when v(trip_${side}1)=$half rise=1 td=cross_$side
let td_$side = trip_$side - cross_$side
let per_volt_$side = (up_$side - low_$side) / [expr {$::upper - $::lower}]
* stage 2: side $side starts when the other comparator trips
meas tran start_$other when v(trip_${other}1)=$half rise=1 td=[set window_$other]
meas tran low2_$side when v(ramp_${side}2)=$::lower rise=1 td=start_$other
meas tran up2_$side when v(ramp_${side}2)=$::upper rise=1 td=start_$other
meas tran clk_$other when v(clk2)=$half cross=1 td=start_$other
let begin_$side = low2_$side - $::lower * (up2_$side - low2_$side) / [expr {$::upper - $::lower}]
let lag_$side = begin_$side - start_$other
let edge_$other = clk_$other - start_$other
meas tran level_$side find v(clk2) at=\$&begin_$side
print td_$side per_volt_$side lag_$side edge_$other level_$side vx_$side
"
    }
    append text ".endc\n.end"
    return $text
}

# ------------------------------------------------------------------------------
# Chain and noise of each range
# ------------------------------------------------------------------------------

# For parameter files alone the chain runs at codes 0, 16 and 31 and at the
# bench's code. td, tg and the effective capacitance at the codes between are
# interpolated linearly in 1/I, because the start loss is mostly charge that
# the source has to supply. The comparison with the transistors reads the
# bench's code alone, so it runs the chain there only, and its parameter file
# holds those values at every other code and says so.
if {$blocks_only} {
    set chain_codes [lsort -integer -unique [list 0 16 31 $code]]
} else {
    set chain_codes [list $code]
}
set bench_code $code

foreach range $ranges level {0 1} {
    set range_level $level
    foreach code $chain_codes {
        set smallest [expr {min($current($range,a,$code), $current($range,b,$code))}]
        # 2.6 pF lies above the ramp capacitance at every corner
        set period_guess [expr {2.6e-12 * $vref_level / $smallest + ($level ? 8e-9 : 20e-9)}]
        set log [run chain_${range}_$code [chain_deck $range $level $period_guess]]

        foreach side $sides {
            set td($side)   [figure $log td_$side]
            set per_volt($side) [figure $log per_volt_$side]
            set lag($side)  [figure $log lag_$side]
            set edge($side) [figure $log edge_$side]
            set level_of($side) [figure $log level_$side]
            if {$td($side) <= 0 || $per_volt($side) <= 0 || $lag($side) <= 0} {
                fail "$range range, code $code, side $side: delay $td($side),\
                      [expr {1 / $per_volt($side)}] V/s, lag $lag($side)"
            }
        }
        if {($level_of(a) > $half) == ($level_of(b) > $half)} {
            fail "$range range, code $code: clk is [format %.3g $level_of(a)] V and\
                  [format %.3g $level_of(b)] V in the two halves"
        }

        # side a of the model is the half with clk high
        set high_side [expr {$level_of(a) > $half ? "a" : "b"}]
        foreach side $sides other {b a} {
            set model_side [expr {$side eq $high_side ? "a" : "b"}]
            if {[info exists param($range,$model_side,from)] && $param($range,$model_side,from) ne $side} {
                fail "$range range: the clk-high half changes side with the code"
            }
            set param($range,$model_side,from) $side
            # the clk edges of the two halves differ, which moves time between them
            set measured($range,$model_side,$code,td) $td($side)
            set measured($range,$model_side,$code,tg) [expr {$lag($side) + $edge($side) - $edge($other)}]
            set measured($range,$model_side,$code,cap) [expr {$current($range,$side,$code) * $per_volt($side)}]
            if {$code == $bench_code} {
                set param($range,$model_side,cap) $measured($range,$model_side,$code,cap)
                set param($range,$model_side,td) $td($side)
                set param($range,$model_side,tg) $measured($range,$model_side,$code,tg)
                set param($range,$model_side,per_volt) $per_volt($side)
            }
        }
        if {$code == $bench_code} { set param($range,vref) [figure $log vx_a] }
    }
    set code $bench_code

    # every code, measured or interpolated
    foreach side $sides {
        set from $param($range,$side,from)
        for {set c 0} {$c < 32} {incr c} {
            set below [lindex $chain_codes 0]
            foreach measured_code $chain_codes {
                if {$measured_code <= $c} { set below $measured_code }
            }
            set above [lindex $chain_codes end]
            foreach measured_code [lreverse $chain_codes] {
                if {$measured_code >= $c} { set above $measured_code }
            }
            foreach field {td tg cap} {
                set low_value $measured($range,$side,$below,$field)
                if {$below == $above} {
                    set param($range,$side,$c,$field) $low_value
                    continue
                }
                set x  [expr {1.0 / $current($range,$from,$c)}]
                set x0 [expr {1.0 / $current($range,$from,$below)}]
                set x1 [expr {1.0 / $current($range,$from,$above)}]
                set high_value $measured($range,$side,$above,$field)
                set param($range,$side,$c,$field) \
                    [expr {$low_value + ($high_value - $low_value) * ($x - $x0) / ($x1 - $x0)}]
            }
        }
    }
}

# ------------------------------------------------------------------------------
# Noise terms, from the jitter estimator at each range
# ------------------------------------------------------------------------------

proc half_period {range side c} {
    global param current
    set from $param($range,$side,from)
    return [expr {$param($range,$side,cap) * $param($range,vref) / $current($range,$from,$c)
                  + $param($range,$side,td) + $param($range,$side,tg)}]
}

foreach range $ranges level {0 1} {
    set range_level $level
    set log [run comparator_noise_$range [comparator_noise_deck]]
    set trip_level [figure $log trip_level]
    if {$trip_level < 0.1 * $vdd || $trip_level > 0.9 * $vdd} {
        fail "$range range: comparator not at its trip point, trip at $trip_level V"
    }
    file rename -force comparator_noise.txt comparator_noise_$range.txt
    run source_noise_$range [source_noise_deck]
    file rename -force source_noise.txt source_noise_$range.txt

    set period [expr {[half_period $range a $code] + [half_period $range b $code]}]
    set capacitance [expr {0.5 * ($param($range,a,cap) + $param($range,b,cap))}]
    set halves {}
    foreach side $sides {
        set seconds_per_volt $param($range,$side,per_volt)
        lappend halves "{\"name\": \"$side\",
          \"comparator_noise\": \"[file join $dir comparator_noise_$range.txt]\",
          \"source_noise\": \"[file join $dir source_noise_$range.txt]\",
          \"ramp_time_s\": [expr {$seconds_per_volt * $param($range,vref)}],
          \"crossings\": \[{\"slope_v_per_s\": [expr {1.0 / $seconds_per_volt}], \"delay_s\": $param($range,$side,td)}\]}"
    }
    set setup [file join $dir jitter_$range.json]
    set handle [open $setup w]
    puts $handle "{\"frequency_hz\": [expr {1.0 / $period}], \"temperature_c\": $temp,
      \"capacitance_f\": $capacitance, \"halves\": \[[join $halves {, }]\]}"
    close $handle
    if {[catch {exec $python -m jujrc.jitter $setup 2>@1} output]} {
        fail "estimator, $range range: $output"
    }
    foreach side $sides {
        foreach term {comparator ktc source} {
            set param($range,$side,jitter_$term) [expr {1e-12 * [figure $output ${term}_${side}_ps]}]
        }
    }
    set estimate($range) [figure $output jitter_ps]
}

# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

set pairs [list "\"format\": 1" "\"vdd_v\": $vdd" "\"temp_c\": $temp" "\"code\": $code"]
foreach range $ranges {
    lappend pairs "\"${range}_vref_v\": $param($range,vref)"
    foreach side $sides {
        set from $param($range,$side,from)
        foreach field {jitter_comparator jitter_ktc jitter_source} unit {s s s} {
            lappend pairs "\"${range}_${side}_${field}_$unit\": $param($range,$side,$field)"
        }
        for {set c 0} {$c < 32} {incr c} {
            set tag [format %02d $c]
            lappend pairs "\"${range}_${side}_current_a_$tag\": $current($range,$from,$c)"
            lappend pairs "\"${range}_${side}_cap_f_$tag\": $param($range,$side,$c,cap)"
            lappend pairs "\"${range}_${side}_td_s_$tag\": $param($range,$side,$c,td)"
            lappend pairs "\"${range}_${side}_tg_s_$tag\": $param($range,$side,$c,tg)"
        }
    }
}
set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "unnamed"}]
set comment [list "jujrc model parameters, corner $corner, code $code" \
                  "generated by benches/model.tcl from block simulations, do not edit"]
if {[llength $chain_codes] == 1} {
    lappend comment "cap, td and tg measured at code $code only and held at every other code"
} else {
    lappend comment "cap, td and tg measured at codes [join $chain_codes {, }] and interpolated in 1/I between"
}
set quoted {}
foreach line $comment { lappend quoted "\"$line\"" }
lappend pairs "\"comment\": \[[join $quoted {, }]\]"
set handle [open [file join $dir params.json] w]
puts $handle "{[join $pairs {, }]}"
close $handle
set params [file join $dir jujrc.params]
if {[catch {exec $python -m jujrc.model write-params --json [file join $dir params.json] --out $params 2>@1} output]} {
    fail "parameter file: $output"
}
foreach range $ranges {
    foreach side $sides {
        foreach field {cap td tg} scale {1e12 1e9 1e9} unit {pf ns ns} {
            puts "${range}_${side}_${field}_$unit = [format %.6g [expr {$scale * $param($range,$side,$field)}]]"
        }
    }
    foreach side $sides {
        foreach c $chain_codes {
            puts "${range}_${side}_cap_pf_$c = [format %.6g [expr {1e12 * $measured($range,$side,$c,cap)}]]"
        }
    }
    puts "${range}_jitter_estimate_ps = [format %.6g $estimate($range)]"
}
if {$blocks_only} { exit 0 }

# ------------------------------------------------------------------------------
# Model at the same code
# ------------------------------------------------------------------------------

set program [file join $dir model.vvp]
if {[catch {exec iverilog -g2012 -o $program [file join $root model jujrc_model.sv] \
                [file join $root model jujrc_model_run.sv] 2>@1} output]} {
    fail "iverilog: $output"
}
foreach range $ranges level {0 1} {
    if {[catch {exec vvp -n $program +params=$params +range=$level +code=$code +periods=2000 +seed=1 2>@1} output]} {
        fail "model, $range range: $output"
    }
    set model_f($range) [figure $output model_f_hz]
    set model_duty($range) [figure $output model_duty_pct]
}

# ------------------------------------------------------------------------------
# Whole transistor oscillator at the same code, one run a range
# ------------------------------------------------------------------------------

# en rises at 0.2 us, and the sources' gate bias then settles with a time
# constant of 0.43 us at tt and 0.47 us at ss_cold. Periods are therefore read
# from 5 us after en, when less than 0.02 % is left, and the drift between the
# two halves of the window must stay under settle_limit_pct. With reltol=1e-4
# these steps read the frequency within 0.04 % of runs with steps of 0.1n
# (high) and 0.25n (low).
set settle_limit_pct 0.05

proc oscillator_deck {range level periods} {
    global vdd half model_f
    set text [head "jujrc whole oscillator, $range range"]
    set settle   5.2e-6
    set middle   [expr {$periods / 2 + 1}]
    # room for a clock 70 % slower than the model, so a wrong circuit is still measured
    set stop     [expr {$settle + 1.7 * ($periods + 1) / $model_f($range)}]
    set step_max [expr {$level ? "0.5n" : "2n"}]
    append text "
.options klu reltol=1e-4
ven_n    en_n     0  pwl(0 $vdd 0.2u $vdd 0.201u 0)
xen      en_n     0 0 vdd_log vdd_log en     sky130_fd_sc_hd__inv_1
[oscillator].control
set num_threads=1
save v(clk)
tran 0.1n $stop 0 $step_max
meas tran first when v(clk)=$half rise=1 td=$settle
meas tran centre when v(clk)=$half rise=$middle td=$settle
meas tran last when v(clk)=$half rise=[expr {$periods + 1}] td=$settle
meas tran fall when v(clk)=$half fall=1 td=first
meas tran second when v(clk)=$half rise=2 td=$settle
let f_hz = $periods / (last - first)
let duty_pct = 100 * (fall - first) / (second - first)
let drift_pct = 100 * ((centre - first) / (last - centre) - 1)
print f_hz duty_pct drift_pct
.endc
.end"
    return $text
}

set tolerant 1
set failed {}
foreach range $ranges level {0 1} periods {4 8} {
    set range_level $level
    if {[catch {
        set log [run oscillator_$range [oscillator_deck $range $level $periods]]
        set transistor_f [figure $log f_hz]
        set transistor_duty [figure $log duty_pct]
        set drift [figure $log drift_pct]
    } message]} {
        lappend failed "$range range: $message"
        continue
    }
    if {abs($drift) > $settle_limit_pct} {
        lappend failed "$range range: not settled, the period drifts by $drift % across the window"
        continue
    }
    if {[catch {exec $python -m jujrc.model compare $model_f($range) $transistor_f \
                     --name error_${range}_pct 2>@1} output]} {
        lappend failed "$range range: $output"
        continue
    }
    puts $output
    puts "f_model_${range}_mhz = [format %.6g [expr {1e-6 * $model_f($range)}]]"
    puts "f_transistor_${range}_mhz = [format %.6g [expr {1e-6 * $transistor_f}]]"
    puts "duty_model_${range}_pct = [format %.6g $model_duty($range)]"
    puts "duty_transistor_${range}_pct = [format %.6g $transistor_duty]"
    puts "drift_transistor_${range}_pct = [format %.3g $drift]"
}
puts "code = $code"
set tolerant 0
if {[llength $failed]} { fail [join $failed "; "] }

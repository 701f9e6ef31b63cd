# ------------------------------------------------------------------------------
# blocks.tcl  deck parts shared by the block benches
# ------------------------------------------------------------------------------

# Callers set root, dir, vdd, range_level and code, and define fail.

# ------------------------------------------------------------------------------
# Deck head: models, cells, supplies, reference, range and trim pins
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

# ------------------------------------------------------------------------------
# Whole oscillator and its clock load
# ------------------------------------------------------------------------------

# kit clock buffer, four flops and 100 fF of wire on clk
proc clock_load {} {
    return "xroot    clk 0 0 vdd_log vdd_log clk_root  sky130_fd_sc_hd__clkbuf_16
xflop1   clk 0 0 0 vdd_log vdd_log q1      sky130_fd_sc_hd__dfxtp_1
xflop2   clk 0 0 0 vdd_log vdd_log q2      sky130_fd_sc_hd__dfxtp_1
xflop3   clk 0 0 0 vdd_log vdd_log q3      sky130_fd_sc_hd__dfxtp_1
xflop4   clk 0 0 0 vdd_log vdd_log q4      sky130_fd_sc_hd__dfxtp_1
cwire    clk 0 100f
"
}

# the top cell on the deck head's pins, with its clock load
proc oscillator {} {
    return "xdut     vdd_dut 0 vref en range trim4 trim3 trim2 trim1 trim0 clk  jujrc
[clock_load]"
}

# ------------------------------------------------------------------------------
# Bias: OTA and voltage-to-current converter with the top cell's wire loads
# ------------------------------------------------------------------------------

# A suffix gives a separate copy with its own nodes, on the shared pins.
proc bias {{suffix ""} {vref vref}} {
    set s $suffix
    return "
xota$s     vdd_dut 0 en vdiv$s fb$s gate$s jujrc_ota
xvtoi$s    vdd_dut 0 en range $vref gate$s fb$s vdiv$s trim4 trim3 trim2 trim1 trim0 vbp$s vbc$s vbpsw$s vbpsw_high$s
+        jujrc_vtoi
cw_vdiv$s  vdiv$s 0 10f
cw_fb$s    fb$s 0 10f
cw_gate$s  gate$s 0 10f
cw_vbp$s   vbp$s 0 10f
cw_vbc$s   vbc$s 0 10f
cw_vbpsw$s vbpsw$s 0 10f
cw_vbpsw_high$s vbpsw_high$s 0 10f
"
}

# ------------------------------------------------------------------------------
# Batch runs
# ------------------------------------------------------------------------------

# ngspice's notes go to stderr unbuffered and can split a printed line, so
# stderr has a log of its own
proc run {name text} {
    global dir
    set deck [file join $dir $name.sp]
    set handle [open $deck w]
    puts $handle $text
    close $handle
    set output [file join $dir $name.log]
    set notes [file join $dir $name.err]
    if {[catch {exec ngspice -b $deck > $output 2> $notes} message]} {
        fail "ngspice $name: $message"
    }
    foreach file [list $notes $output] {
        set handle [open $file]
        set text [read $handle]
        close $handle
        foreach line [split $text \n] {
            if {[regexp -nocase {^\s*(error|fatal)} $line]} { fail "$name: $line" }
        }
    }
    set handle [open $output]
    set log [read $handle]
    close $handle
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

# The trip point is found by bisection on single operating points. Every
# point needs gmin stepping at the cold and hot corners, so 24 halvings of the
# 0.2 V span cost far less than a fine sweep, and the last bracket of 12 nV is
# interpolated. Writes comparator_noise.txt and prints trip_level.
proc comparator_noise_deck {} {
    global vdd
    set half [expr {$vdd / 2.0}]
    set text [head "jujrc comparator noise at the trip point"]
    append text "
ven_n    en_n     0  0
xen      en_n     0 0 vdd_log vdd_log en     sky130_fd_sc_hd__inv_1
"
    append text [bias]
    append text "
vramp    ramp  0  dc 0.6 ac 1
xcomp    vdd_dut 0 en vbp range vref ramp trip jujrc_comp
ctrip    trip 0 15f
.control
set num_threads=1

* Vectors made before the first analysis stay in the constants plot, where
* every later operating point still finds them.
let low = 0.5
let high = 0.7
let middle = 0
let trip_low = 0
let trip_high = 0
let fine = 0

* bracket ends, which must lie on either side of the trip point
alter vramp dc=\$&low
op
let trip_low = v(trip)
alter vramp dc=\$&high
op
let trip_high = v(trip)
if trip_low ge $half
  echo error: comparator output high at the low end of the bracket
end
if trip_high le $half
  echo error: comparator output low at the high end of the bracket
end

* halving
repeat 24
  let middle = (low + high) / 2
  alter vramp dc=\$&middle
  op
  if v(trip) ge $half
    let high = middle
    let trip_high = v(trip)
  else
    let low = middle
    let trip_low = v(trip)
  end
end

* noise at the interpolated trip point
let fine = low + (high - low) * ($half - trip_low) / (trip_high - trip_low)
alter vramp dc=\$&fine
op
let trip_level = v(trip)
print trip_level
print fine
noise v(trip) vramp dec 20 10 10g
setplot previous
wrdata comparator_noise.txt inoise_spectrum
.endc
.end"
    return $text
}

# ------------------------------------------------------------------------------
# Charging current noise with the converter in place, and the ramp capacitance
# ------------------------------------------------------------------------------

# writes source_noise.txt and prints ramp_cap
proc source_noise_deck {} {
    global vdd
    set text [head "jujrc charging source noise, phase A held at 0.3 V"]
    append text "
ven_n    en_n     0  0
xen      en_n     0 0 vdd_log vdd_log en     sky130_fd_sc_hd__inv_1
"
    append text [bias]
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
    return $text
}

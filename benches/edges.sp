jujrc clk edges through enable, trim and range changes, disable and power-up
* ------------------------------------------------------------------------------
* edges.sp  whole oscillator through the transitions of an MCU clock
* ------------------------------------------------------------------------------

.include $ROOT/spice/jujrc.spice
.options klu reltol=1e-4
.param sequence=1
.param code=16

* Sequence 3 ramps both supplies from 0 V with en tied high; the others hold
* them at vdd and start with en low.
.param ramp_start = {sequence == 3 ? 0.1u : 1n}
.param ramp_stop  = {sequence == 3 ? 1.1u : 2n}
.param start_high = {sequence == 1 ? 0 : 1}
.csparam seq  = {sequence}
.csparam half = {vdd / 2}
.csparam full = {vdd}

* One step limit holds for the whole transient, so both ranges take the
* 1 ns that the high range needs. At 2 ns an odd high-range period at ff_hot
* came out 4 % short.
.csparam step = 1n

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------

vdut     vdd_dut  0  pwl(0 0 {ramp_start} 0 {ramp_stop} {vdd})
vlogic   vdd_log  0  pwl(0 0 {ramp_start} 0 {ramp_stop} {vdd})
vref     vref_src 0  0.6
rref     vref_src vref 1k

* ------------------------------------------------------------------------------
* Pins through kit inverters, so every source below is the inverse
* ------------------------------------------------------------------------------

ven_n    en_n     0  {sequence == 3 ? 0 : vdd}
vrange_n range_n  0  {start_high ? 0 : vdd}
xen      en_n     0 0 vdd_log vdd_log en     sky130_fd_sc_hd__inv_1
xrange   range_n  0 0 vdd_log vdd_log range  sky130_fd_sc_hd__inv_1

vtrim4_n trim4_n  0  {vdd*(1-floor(code/16))}
vtrim3_n trim3_n  0  {vdd*(1-(floor(code/8)-2*floor(code/16)))}
vtrim2_n trim2_n  0  {vdd*(1-(floor(code/4)-2*floor(code/8)))}
vtrim1_n trim1_n  0  {vdd*(1-(floor(code/2)-2*floor(code/4)))}
vtrim0_n trim0_n  0  {vdd*(1-(code-2*floor(code/2)))}
xtrim4   trim4_n  0 0 vdd_log vdd_log trim4  sky130_fd_sc_hd__inv_1
xtrim3   trim3_n  0 0 vdd_log vdd_log trim3  sky130_fd_sc_hd__inv_1
xtrim2   trim2_n  0 0 vdd_log vdd_log trim2  sky130_fd_sc_hd__inv_1
xtrim1   trim1_n  0 0 vdd_log vdd_log trim1  sky130_fd_sc_hd__inv_1
xtrim0   trim0_n  0 0 vdd_log vdd_log trim0  sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Oscillator and clock load
* ------------------------------------------------------------------------------

xdut     vdd_dut 0 vref en range trim4 trim3 trim2 trim1 trim0 clk  jujrc

xroot    clk 0 0 vdd_log vdd_log clk_root  sky130_fd_sc_hd__clkbuf_16
xflop1   clk 0 0 0 vdd_log vdd_log q1      sky130_fd_sc_hd__dfxtp_1
xflop2   clk 0 0 0 vdd_log vdd_log q2      sky130_fd_sc_hd__dfxtp_1
xflop3   clk 0 0 0 vdd_log vdd_log q3      sky130_fd_sc_hd__dfxtp_1
xflop4   clk 0 0 0 vdd_log vdd_log q4      sky130_fd_sc_hd__dfxtp_1
cwire    clk 0 100f

.control
set num_threads=1
set wr_singlescale
save v(clk) v(en) v(range) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(vdd_dut)
+ i(vdut) i(vref) v(xdut.ramp_a) v(xdut.ramp_b)

* Each event is made at a stop of one transient: the pin sources are altered
* there and the run resumed. A disable waits for a clk rising edge and falls
* about halfway through that high pulse. The trim and range changes of
* sequence 1 come about 50 ns before a clk rising edge, foreseen from the
* period before it, so that the next whole period runs through the change.
*
* Every setting whose settled period the measurement takes is held long
* enough to settle. In the low range it is held for a count of clk rising
* edges, so its stretch holds five or six whole periods at every corner,
* however slow. The high range is held for a time instead, 3.9 us after en
* or 1.8 us after a change from the low range, because its bias settles with
* a time constant of about 0.43 us.
let held_rises = 6
let t_last = 0

if seq = 1
  * en rises, low range; trim 16 to 15 and back; range to high; en falls
  stop when time > 0.3u
  tran 0.1n 40u 0 $&step
  delete all
  alter ven_n dc=0

  * trim 16 to 15 through codes 0 and 3
  repeat $&held_rises
    stop when v(clk) < $&half
    resume
    delete all
    stop when v(clk) > $&half
    resume
    delete all
    let t_prev = t_last
    let t_last = time[length(time) - 1]
  end
  let t_next = 2 * t_last - t_prev - 50n
  stop when time > $&t_next
  resume
  delete all
  alter vtrim4_n dc=$&full
  let t_next = t_next + 3n
  stop when time > $&t_next
  resume
  delete all
  alter vtrim0_n dc=0
  alter vtrim1_n dc=0
  let t_next = t_next + 3n
  stop when time > $&t_next
  resume
  delete all
  alter vtrim2_n dc=0
  alter vtrim3_n dc=0

  * back to 16 through codes 3 and 0
  repeat $&held_rises
    stop when v(clk) < $&half
    resume
    delete all
    stop when v(clk) > $&half
    resume
    delete all
    let t_prev = t_last
    let t_last = time[length(time) - 1]
  end
  let t_next = 2 * t_last - t_prev - 50n
  stop when time > $&t_next
  resume
  delete all
  alter vtrim3_n dc=$&full
  alter vtrim2_n dc=$&full
  let t_next = t_next + 3n
  stop when time > $&t_next
  resume
  delete all
  alter vtrim1_n dc=$&full
  alter vtrim0_n dc=$&full
  let t_next = t_next + 3n
  stop when time > $&t_next
  resume
  delete all
  alter vtrim4_n dc=0

  * range to high
  repeat $&held_rises
    stop when v(clk) < $&half
    resume
    delete all
    stop when v(clk) > $&half
    resume
    delete all
    let t_prev = t_last
    let t_last = time[length(time) - 1]
  end
  let t_next = 2 * t_last - t_prev - 50n
  stop when time > $&t_next
  resume
  delete all
  alter vrange_n dc=0
  let t_off = t_next + 1.8u
  let pulse = 15n
end

if seq = 2
  * en rises, high range; range to low; en falls in a low-range pulse;
  * range high while en is low; en rises 200 ns after it fell; en falls
  stop when time > 0.3u
  tran 0.1n 40u 0 $&step
  delete all
  alter ven_n dc=0
  stop when time > 4.2u
  resume
  delete all
  alter vrange_n dc=$&full
  let pulse = 120n
end

if seq = 3
  * supply ramps with en high, high range; range to low; en falls
  stop when time > 4.5u
  tran 0.1n 40u 0 $&step
  delete all
  alter vrange_n dc=$&full
  let pulse = 120n
end

* The low range settles over about four periods after a change from the
* high range, so sequences 2 and 3 hold it for one rising edge more, the
* last of them in the wait for the disable below.
if seq > 1
  repeat $&held_rises
    stop when v(clk) < $&half
    resume
    delete all
    stop when v(clk) > $&half
    resume
    delete all
  end
  let t_off = time[length(time) - 1]
end

* disable inside a high pulse: wait for clk low, then for its rising edge
stop when time > $&t_off
resume
delete all
stop when v(clk) < $&half
resume
delete all
stop when v(clk) > $&half
resume
let now = time[length(time) - 1]
let t_fall = now + pulse
delete all
stop when time > $&t_fall
resume
delete all
alter ven_n dc=$&full

if seq = 2
  * range high while en is low, en again 200 ns after it fell
  let t_range = t_fall + 50n
  let t_again = t_fall + 200n
  stop when time > $&t_range
  resume
  delete all
  alter vrange_n dc=0
  stop when time > $&t_again
  resume
  delete all
  alter ven_n dc=0
  let t_off = t_again + 2u
  stop when time > $&t_off
  resume
  delete all
  stop when v(clk) < $&half
  resume
  delete all
  stop when v(clk) > $&half
  resume
  let now = time[length(time) - 1]
  let t_fall = now + 15n
  delete all
  stop when time > $&t_fall
  resume
  delete all
  alter ven_n dc=$&full
end

* park and currents with en low, after the stall timer has run out
let t_end = t_fall + 3u
let t_rest = t_end - 0.5u
stop when time > $&t_end
resume
meas tran idd_off avg i(vdut) from=$&t_rest to=$&t_end
meas tran iref_off avg i(vref) from=$&t_rest to=$&t_end
let idd_off_ua = -1e6 * idd_off
let iref_off_ua = -1e6 * iref_off
print idd_off_ua iref_off_ua

wrdata edges.txt v(clk) v(en) v(range) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(vdd_dut)
wrdata edges_ramps.txt v(clk) v(en) v(range) v(xdut.ramp_a) v(xdut.ramp_b)
.endc
.end

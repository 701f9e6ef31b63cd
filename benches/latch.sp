jujrc_latch testbench
* ------------------------------------------------------------------------------
* latch.sp  phase latch and driver testbench
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supply and enable
* ------------------------------------------------------------------------------

* The supply ramps with en already high, so the hold is checked from power-up.
Vsupply  vdd      0        PWL(0 0 1u {vdd})
Vdut     vdd      vdd_dut  0
Ven      en_in    0        PWL(0 0 5600n 0 5601n {vdd})
xen      en_in 0 0 vdd vdd en  sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Bias stand-in
* ------------------------------------------------------------------------------

xmaster  vbp vbp vdd vdd  sky130_fd_pr__pfet_01v8 L=1.2 W=6 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* en low pulls vbp to vdd
xoff     vbp en vdd vdd   sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* The master current ramps from 0 to 2.5 uA between 2.5 us and 4.5 us, so its
* fraction at any instant is (time - 2.5 us) / 2 us.
Bsink    vbp 0  I = 2.5u * min(max((time - 2.5u) / 2u, 0), 1) * u(v(en) - {vdd} / 2)

* ------------------------------------------------------------------------------
* Comparator stand-ins
* ------------------------------------------------------------------------------

* Pulses up to 2.4 us fall in the hold. From 5 us the trips alternate at 16 MHz,
* then both are asserted together at 5.35 us (from phase b) and at 5.4 us (from
* phase a).
Vtrip_a  trip_a_in 0  PWL(
+ 0n {vdd}  200n {vdd}  201n 0  221n 0
+ 222n {vdd}  400n {vdd}  401n 0  421n 0
+ 422n {vdd}  600n {vdd}  601n 0  621n 0
+ 622n {vdd}  800n {vdd}  801n 0  821n 0
+ 822n {vdd}  1000n {vdd}  1001n 0  1021n 0
+ 1022n {vdd}  1200n {vdd}  1201n 0  1221n 0
+ 1222n {vdd}  1500n {vdd}  1501n 0  1521n 0
+ 1522n {vdd}  2000n {vdd}  2001n 0  2021n 0
+ 2022n {vdd}  2300n {vdd}  2301n 0  2321n 0
+ 2322n {vdd}  5000n {vdd}  5001n 0  5005n 0
+ 5006n {vdd}  5062.5n {vdd}  5063.5n 0  5067.5n 0
+ 5068.5n {vdd}  5125n {vdd}  5126n 0  5130n 0
+ 5131n {vdd}  5187.5n {vdd}  5188.5n 0  5192.5n 0
+ 5193.5n {vdd}  5300n {vdd}  5301n 0  5305n 0
+ 5306n {vdd}  5350n {vdd}  5351n 0  5361n 0
+ 5362n {vdd}  5400n {vdd}  5401n 0  5411n 0
+ 5412n {vdd}  5450n {vdd}  5451n 0  5455n 0
+ 5456n {vdd}  5550n {vdd}  5551n 0  5555n 0
+ 5556n {vdd} )
Vtrip_b  trip_b_in 0  PWL(
+ 0n {vdd}  300n {vdd}  301n 0  321n 0
+ 322n {vdd}  500n {vdd}  501n 0  521n 0
+ 522n {vdd}  700n {vdd}  701n 0  721n 0
+ 722n {vdd}  900n {vdd}  901n 0  921n 0
+ 922n {vdd}  1100n {vdd}  1101n 0  1121n 0
+ 1122n {vdd}  1300n {vdd}  1301n 0  1321n 0
+ 1322n {vdd}  1500n {vdd}  1501n 0  1521n 0
+ 1522n {vdd}  2000n {vdd}  2001n 0  2021n 0
+ 2022n {vdd}  2350n {vdd}  2351n 0  2371n 0
+ 2372n {vdd}  5031.25n {vdd}  5032.25n 0  5036.25n 0
+ 5037.25n {vdd}  5093.75n {vdd}  5094.75n 0  5098.75n 0
+ 5099.75n {vdd}  5156.25n {vdd}  5157.25n 0  5161.25n 0
+ 5162.25n {vdd}  5218.75n {vdd}  5219.75n 0  5223.75n 0
+ 5224.75n {vdd}  5350n {vdd}  5351n 0  5361n 0
+ 5362n {vdd}  5400n {vdd}  5401n 0  5411n 0
+ 5412n {vdd}  5500n {vdd}  5501n 0  5505n 0
+ 5506n {vdd} )
xtrip_a  trip_a_in 0 0 vdd vdd trip_a  sky130_fd_sc_hd__inv_1
xtrip_b  trip_b_in 0 0 vdd vdd trip_b  sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Device under test and loads
* ------------------------------------------------------------------------------

* vbc at vss makes the detector's cascode a closed switch on the master copy
x1  vdd_dut 0 en 0 vbp 0 trip_a trip_b run_a run_b pu_a_n pu_b_n rst_a rst_b clk core_en core_range
+   jujrc_latch

Crun_a   run_a   0  25f
Crun_b   run_b   0  25f
Cpu_a    pu_a_n  0  25f
Cpu_b    pu_b_n  0  25f
Crst_a   rst_a   0  20f
Crst_b   rst_b   0  20f

xroot    clk 0 0 vdd vdd clk_root  sky130_fd_sc_hd__clkbuf_16
Croot    clk_root 0  50f
xflop1   clk 0 0 0 vdd vdd q1  sky130_fd_sc_hd__dfxtp_1
xflop2   clk 0 0 0 vdd vdd q2  sky130_fd_sc_hd__dfxtp_1
xflop3   clk 0 0 0 vdd vdd q3  sky130_fd_sc_hd__dfxtp_1
xflop4   clk 0 0 0 vdd vdd q4  sky130_fd_sc_hd__dfxtp_1
Cclk     clk 0  100f

* ------------------------------------------------------------------------------
* Analysis and figures
* ------------------------------------------------------------------------------

* Gear integration because trapezoidal ringing spoils the average of i(Vdut).
* The tight reltol keeps the crossings within 5 ps of a 20 ps step run.
.option method=gear reltol=1e-4

.control
set num_threads=1
save v(vdd) v(en) v(trip_a) v(trip_b) v(run_a) v(run_b) v(pu_a_n) v(pu_b_n)
+ v(rst_a) v(rst_b) v(clk) v(x1.bias_ok) i(Vdut)
tran 0.1n 5.7u

* Intermediate measures go to /dev/null, so only the figures below are printed.
let vhigh = v(vdd)[length(v(vdd)) - 1]
let half  = vhigh / 2
let pu_on = vhigh - 0.5
let lo10  = 0.1 * vhigh
let hi90  = 0.9 * vhigh

* bias detector and hold
* Below about 1.1 V at ss_cold the pfets cannot yet hold pu_a_n, pu_b_n, rst_a
* and rst_b, so those are checked from 1.2 V. run_a, run_b and clk are checked
* from the start of the supply ramp.
meas tran t_powered when v(vdd)=1.2 rise=1 > /dev/null
meas tran t_ok when v(x1.bias_ok)=$&half rise=1 from=1.2u > /dev/null
let ready_frac = (t_ok - 2.5u) / 2u
let rst_a_drop = v(rst_a) - v(vdd)
let rst_b_drop = v(rst_b) - v(vdd)
meas tran hold_run_a   max v(run_a)    from=0 to=$&t_ok > /dev/null
meas tran hold_run_b   max v(run_b)    from=0 to=$&t_ok > /dev/null
meas tran hold_clk     max v(clk)      from=0 to=$&t_ok > /dev/null
meas tran hold_pu_a    max v(pu_a_n)   from=$&t_powered to=$&t_ok > /dev/null
meas tran hold_pu_b    max v(pu_b_n)   from=$&t_powered to=$&t_ok > /dev/null
meas tran hold_rst_a   min rst_a_drop  from=$&t_powered to=$&t_ok > /dev/null
meas tran hold_rst_b   min rst_b_drop  from=$&t_powered to=$&t_ok > /dev/null
let hold_low  = max(max(max(hold_run_a, hold_run_b), max(hold_pu_a, hold_pu_b)), hold_clk)
let hold_high = min(hold_rst_a, hold_rst_b)
let hold_ok = (hold_low lt 0.2) and (hold_high gt -0.2)

* break-before-make, first turn-on of side a when ready rises
meas tran on_pu when v(pu_a_n)=$&pu_on rise=1 from=2.5u > /dev/null
meas tran on_run when v(run_a)=0.5 rise=1 from=2.5u > /dev/null
let gap_min = on_run - on_pu

let t_clk = 0
let t_run = 0
let clk_edge = 0
let sequence_ok = 1

* phase changes a to b
* A failed measure keeps its last value, so every edge must fall after t0.
compose to_b values 5000n 5062.5n 5125n 5187.5n 5300n 5450n 5550n
let k = 0
while k lt length(to_b)
  let t0 = to_b[k] - 0.5n
  meas tran trip when v(trip_a)=$&half rise=1 td=$&t0 > /dev/null
  meas tran clk_mid when v(clk)=$&half rise=1 td=$&t0 > /dev/null
  meas tran clk_lo when v(clk)=$&lo10 rise=1 td=$&t0 > /dev/null
  meas tran clk_hi when v(clk)=$&hi90 rise=1 td=$&t0 > /dev/null
  meas tran off_run when v(run_a)=0.5 fall=1 td=$&t0 > /dev/null
  meas tran off_pu when v(pu_a_n)=$&pu_on fall=1 td=$&t0 > /dev/null
  meas tran on_pu when v(pu_b_n)=$&pu_on rise=1 td=$&t0 > /dev/null
  meas tran on_run when v(run_b)=0.5 rise=1 td=$&t0 > /dev/null
  meas tran old_run when v(run_a)=$&half fall=1 td=$&t0 > /dev/null
  meas tran old_pu when v(pu_a_n)=$&half fall=1 td=$&t0 > /dev/null
  meas tran old_rst when v(rst_a)=$&half rise=1 td=$&t0 > /dev/null
  meas tran new_rst when v(rst_b)=$&half fall=1 td=$&t0 > /dev/null
  meas tran new_pu when v(pu_b_n)=$&half rise=1 td=$&t0 > /dev/null
  meas tran new_run when v(run_b)=$&half rise=1 td=$&t0 > /dev/null
  let t_clk = max(t_clk, clk_mid - trip)
  let t_run = max(t_run, new_run - trip)
  let clk_edge = max(clk_edge, clk_hi - clk_lo)
  let gap_min = min(gap_min, min(off_pu - off_run, on_run - on_pu))
  compose found values $&trip $&clk_mid $&clk_lo $&clk_hi $&off_run $&off_pu $&on_pu
+ $&on_run $&old_run $&old_pu $&old_rst $&new_rst $&new_pu $&new_run
  let measured = vecmin(found) gt t0
  let first = (old_run lt old_pu) and (old_run lt old_rst)
  let last = new_run gt max(max(old_pu, old_rst), max(new_rst, new_pu))
  let sequence_ok = sequence_ok and measured and first and last
  let k = k + 1
end

* phase changes b to a, the last with both trips asserted
compose to_a values 5031.25n 5093.75n 5156.25n 5218.75n 5500n 5350n
let k = 0
while k lt length(to_a)
  let t0 = to_a[k] - 0.5n
  meas tran trip when v(trip_b)=$&half rise=1 td=$&t0 > /dev/null
  meas tran clk_mid when v(clk)=$&half fall=1 td=$&t0 > /dev/null
  meas tran clk_hi when v(clk)=$&hi90 fall=1 td=$&t0 > /dev/null
  meas tran clk_lo when v(clk)=$&lo10 fall=1 td=$&t0 > /dev/null
  meas tran off_run when v(run_b)=0.5 fall=1 td=$&t0 > /dev/null
  meas tran off_pu when v(pu_b_n)=$&pu_on fall=1 td=$&t0 > /dev/null
  meas tran on_pu when v(pu_a_n)=$&pu_on rise=1 td=$&t0 > /dev/null
  meas tran on_run when v(run_a)=0.5 rise=1 td=$&t0 > /dev/null
  meas tran old_run when v(run_b)=$&half fall=1 td=$&t0 > /dev/null
  meas tran old_pu when v(pu_b_n)=$&half fall=1 td=$&t0 > /dev/null
  meas tran old_rst when v(rst_b)=$&half rise=1 td=$&t0 > /dev/null
  meas tran new_rst when v(rst_a)=$&half fall=1 td=$&t0 > /dev/null
  meas tran new_pu when v(pu_a_n)=$&half rise=1 td=$&t0 > /dev/null
  meas tran new_run when v(run_a)=$&half rise=1 td=$&t0 > /dev/null
* the both-trips event is no normal trip, so it is left out of the delays
  if k lt 5
    let t_clk = max(t_clk, clk_mid - trip)
    let t_run = max(t_run, new_run - trip)
  end
  let clk_edge = max(clk_edge, clk_lo - clk_hi)
  let gap_min = min(gap_min, min(off_pu - off_run, on_run - on_pu))
  compose found values $&trip $&clk_mid $&clk_lo $&clk_hi $&off_run $&off_pu $&on_pu
+ $&on_run $&old_run $&old_pu $&old_rst $&new_rst $&new_pu $&new_run
  let measured = vecmin(found) gt t0
  let first = (old_run lt old_pu) and (old_run lt old_rst)
  let last = new_run gt max(max(old_pu, old_rst), max(new_rst, new_pu))
  let sequence_ok = sequence_ok and measured and first and last
  let k = k + 1
end

* en falls in phase b
meas tran off_run when v(run_b)=0.5 fall=1 td=5599n > /dev/null
meas tran off_pu when v(pu_b_n)=$&pu_on fall=1 td=5599n > /dev/null
let gap_min = min(gap_min, off_pu - off_run)
let sequence_ok = sequence_ok and (off_run gt 5599n) and (off_pu gt 5599n)
meas tran idle_run_a max v(run_a) from=5620n to=5700n > /dev/null
meas tran idle_clk max v(clk) from=5620n to=5700n > /dev/null
let sequence_ok = sequence_ok and (idle_run_a lt 0.2) and (idle_clk lt 0.2)

* both trips asserted together
meas tran both_clk find v(clk) at=5358n > /dev/null
meas tran both_run find v(run_b) at=5358n > /dev/null
meas tran again_clk max v(clk) from=5395n to=5445n > /dev/null
meas tran again_run max v(run_b) from=5395n to=5445n > /dev/null
let both_trips_phase = (both_clk gt half) or (both_run gt half) or (again_clk gt half) or (again_run gt 0.5)

* supply current, steady phase a and 16 MHz toggling
meas tran idd_static avg i(Vdut) from=4.6u to=4.95u > /dev/null
meas tran idd_toggle avg i(Vdut) from=5.0u to=5.25u > /dev/null

let gap_min_ps = gap_min * 1e12
let t_clk_ns = t_clk * 1e9
let t_run_ns = t_run * 1e9
let clk_edge_ns = clk_edge * 1e9
let idd_static_ua = idd_static * 1e6
let idd_16mhz_ua = idd_toggle * 1e6
echo "gap_min_ps = $&gap_min_ps"
echo "t_clk_ns = $&t_clk_ns"
echo "t_run_ns = $&t_run_ns"
echo "clk_edge_ns = $&clk_edge_ns"
echo "ready_frac = $&ready_frac"
echo "both_trips_phase = $&both_trips_phase"
echo "hold_ok = $&hold_ok"
echo "sequence_ok = $&sequence_ok"
echo "idd_static_ua = $&idd_static_ua"
echo "idd_16mhz_ua = $&idd_16mhz_ua"
.endc

.end

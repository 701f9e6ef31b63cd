jujrc_comp testbench
* ------------------------------------------------------------------------------
* comp.sp  comparator delay, current, offset and static levels
* ------------------------------------------------------------------------------

.param vref_level = 0.6
.param slope_high = 19.2e6
.param slope_low  = 2.4e6
.param cramp_nom  = 2p
.csparam vref_level = vref_level
.csparam slope_high = slope_high
.csparam slope_low  = slope_low

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

Vsupply        vdd          0            {vdd}
Vground        vss          0            0
Vdd_high       vdd_high     vdd          0
Vdd_low        vdd_low      vdd          0
Vdd_static1    vdd_static1  vdd          0
Vdd_static0    vdd_static0  vdd          0

* mirror master and its 2.5 uA sink
XMbias         vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1.2 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
+              nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0
Ibias          vbp          0            pwl(0 2.5u 1100n 2.5u 1101n 0)

* The pull-up stands in for the converter, which holds vbp at vdd while en is low.
XMpullup       vbp en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+              nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

Vref_source    vref_source  0            {vref_level}
Rref           vref_source  vref         1k

* ------------------------------------------------------------------------------
* Static pins through kit inverters
* ------------------------------------------------------------------------------

Ven_n          en_n         0            pwl(0 0 1100n 0 1101n {vdd})
Xen            en_n     vss vss vdd vdd en     sky130_fd_sc_hd__inv_1
Vrange1_n      range1_n     0            0
Xrange1        range1_n vss vss vdd vdd range1 sky130_fd_sc_hd__inv_1
Vrange0_n      range0_n     0            {vdd}
Xrange0        range0_n vss vss vdd vdd range0 sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Ramps
* ------------------------------------------------------------------------------

* The currents are scaled after a first pass, so both ramps cross vref at their
* nominal slope whatever the capacitor corner.
Iramp_high     0 ramp_high               {slope_high * cramp_nom}
XCramp_high    ramp_high vss sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1
XMreset_high   ramp_high reset_high vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9
+              pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
Vreset_high    reset_high   0            pwl(0 {vdd} 100n {vdd} 101n 0 150n 0 151n {vdd})

Iramp_low      0 ramp_low                {slope_low * cramp_nom}
XCramp_low     ramp_low vss sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1
XMreset_low    ramp_low reset_low vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9
+              pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
Vreset_low     reset_low    0            pwl(0 {vdd} 100n {vdd} 101n 0 450n 0 451n {vdd})

* static input at 0 V, then vref - 20 mV, then vref + 20 mV
Vstatic_source static_source 0           pwl(0 0 500n 0 510n {vref_level - 0.02} 800n {vref_level - 0.02}
+                                            810n {vref_level + 0.02})
Rstatic        static_source static      1k

* ------------------------------------------------------------------------------
* Comparators and their loads
* ------------------------------------------------------------------------------

Xhigh          vdd_high    vss en vbp range1 vref ramp_high trip_high    jujrc_comp
Xlow           vdd_low     vss en vbp range0 vref ramp_low  trip_low     jujrc_comp
Xstatic1       vdd_static1 vss en vbp range1 vref static    trip_static1 jujrc_comp
Xstatic0       vdd_static0 vss en vbp range0 vref static    trip_static0 jujrc_comp

Xload_high     trip_high    vss vss vdd vdd next_high    sky130_fd_sc_hd__inv_1
Xload_low      trip_low     vss vss vdd vdd next_low     sky130_fd_sc_hd__inv_1
Xload_static1  trip_static1 vss vss vdd vdd next_static1 sky130_fd_sc_hd__inv_1
Xload_static0  trip_static0 vss vss vdd vdd next_static0 sky130_fd_sc_hd__inv_1
Cwire_high     trip_high    vss          10f
Cwire_low      trip_low     vss          10f
Cwire_static1  trip_static1 vss          10f
Cwire_static0  trip_static0 vss          10f

.control
set num_threads=1
save v(vdd) v(vref) v(ramp_high) v(ramp_low) v(static) v(trip_high) v(trip_low) v(trip_static1)
+ v(trip_static0) i(vdd_static1) i(vdd_static0)

* ------------------------------------------------------------------------------
* Slope calibration
* ------------------------------------------------------------------------------

tran 0.1n 440n 0 0.2n
meas tran first_high_55 when v(ramp_high)=0.55 rise=1
meas tran first_high_65 when v(ramp_high)=0.65 rise=1
meas tran first_low_55  when v(ramp_low)=0.55 rise=1
meas tran first_low_65  when v(ramp_low)=0.65 rise=1
let iramp_high = @iramp_high[dc] * slope_high * (first_high_65 - first_high_55) / 0.1
let iramp_low  = @iramp_low[dc] * slope_low * (first_low_65 - first_low_55) / 0.1
alter iramp_high dc = iramp_high
alter iramp_low  dc = iramp_low

* ------------------------------------------------------------------------------
* Transient
* ------------------------------------------------------------------------------

tran 20p 1300n 0 50p
let half = v(vdd)[0] / 2

* slopes
meas tran high_55 when v(ramp_high)=0.55 rise=1
meas tran high_65 when v(ramp_high)=0.65 rise=1
meas tran low_55  when v(ramp_low)=0.55 rise=1
meas tran low_65  when v(ramp_low)=0.65 rise=1
let slope_high_mv_ns = 0.1 / (high_65 - high_55) * 1e-6
let slope_low_mv_ns  = 0.1 / (low_65 - low_55) * 1e-6
echo "slope_high_mv_ns = $&slope_high_mv_ns"
echo "slope_low_mv_ns = $&slope_low_mv_ns"

* delays
meas tran td_high trig v(ramp_high) val=$&vref_level rise=1 targ v(trip_high) val=$&half rise=1
meas tran tf_high trig v(ramp_high) val=$&vref_level fall=1 targ v(trip_high) val=$&half fall=1
meas tran td_low  trig v(ramp_low)  val=$&vref_level rise=1 targ v(trip_low)  val=$&half rise=1
meas tran tf_low  trig v(ramp_low)  val=$&vref_level fall=1 targ v(trip_low)  val=$&half fall=1
let td_high_ns = td_high * 1e9
let tf_high_ns = tf_high * 1e9
let td_low_ns  = td_low * 1e9
let tf_low_ns  = tf_low * 1e9
echo "td_high_ns = $&td_high_ns"
echo "td_low_ns = $&td_low_ns"
echo "tf_high_ns = $&tf_high_ns"
echo "tf_low_ns = $&tf_low_ns"

* chatter, every crossing of vdd/2 over the whole run
let above_high = v(trip_high) gt half
let above_low  = v(trip_low) gt half
let points     = length(above_high)
let trip_edges_high = mean(abs(above_high[1,points-1] - above_high[0,points-2])) * (points - 1)
let trip_edges_low  = mean(abs(above_low[1,points-1] - above_low[0,points-2])) * (points - 1)
echo "trip_edges_high = $&trip_edges_high"
echo "trip_edges_low = $&trip_edges_low"

* supply current with the input above vref, then with en low
meas tran i_static1 avg i(vdd_static1) from=1000n to=1090n
meas tran i_static0 avg i(vdd_static0) from=1000n to=1090n
meas tran i_off     avg i(vdd_static1) from=1250n to=1300n
let idd_high_ua = -i_static1 * 1e6
let idd_low_ua  = -i_static0 * 1e6
let idd_off_ua  = -i_off * 1e6
echo "idd_high_ua = $&idd_high_ua"
echo "idd_low_ua = $&idd_low_ua"
echo "idd_off_ua = $&idd_off_ua"

* static levels
meas tran high_58 when v(ramp_high)=0.58 rise=1
meas tran low_58  when v(ramp_low)=0.58 rise=1
meas tran before_high max v(trip_high) from=0 to=$&high_58
meas tran before_low  max v(trip_low)  from=0 to=$&low_58
meas tran zero1  find v(trip_static1) at=490n
meas tran zero0  find v(trip_static0) at=490n
meas tran below1 find v(trip_static1) at=790n
meas tran below0 find v(trip_static0) at=790n
meas tran above1 find v(trip_static1) at=1090n
meas tran above0 find v(trip_static0) at=1090n
meas tran off1   find v(trip_static1) at=1300n
meas tran off0   find v(trip_static0) at=1300n
let low_limit  = 0.1 * v(vdd)[0]
let high_limit = 0.9 * v(vdd)[0]
let static_ok = (before_high lt low_limit) and (before_low lt low_limit)
let static_ok = static_ok and (zero1 lt low_limit) and (zero0 lt low_limit)
let static_ok = static_ok and (below1 lt low_limit) and (below0 lt low_limit)
let static_ok = static_ok and (above1 gt high_limit) and (above0 gt high_limit)
let static_ok = static_ok and (off1 lt low_limit) and (off0 lt low_limit)
echo "static_ok = $&static_ok"

* ------------------------------------------------------------------------------
* Systematic offset
* ------------------------------------------------------------------------------

dc vstatic_source 0.57 0.63 0.2m
let half = v(vdd)[0] / 2
meas dc trip_at1 when v(trip_static1)=$&half
meas dc trip_at0 when v(trip_static0)=$&half
let vos_high_mv = (trip_at1 - vref_level) * 1e3
let vos_low_mv  = (trip_at0 - vref_level) * 1e3
echo "vos_high_mv = $&vos_high_mv"
echo "vos_low_mv = $&vos_low_mv"
.endc

.end

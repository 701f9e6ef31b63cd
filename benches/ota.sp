jujrc_ota stand-in loop bench
* ------------------------------------------------------------------------------
* ota.sp  OTA in a stand-in follower loop
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies, enable and reference
* ------------------------------------------------------------------------------

vota     vdd_ota    0  {vdd}
vrest    vdd_rest   0  {vdd}
vswing   vdd_swing  0  {vdd}

* The dc value holds en high for op, ac and dc. The transient starts from the
* pwl value, so en is low until 200 ns.
ven      en_n  0  dc 0 pwl(0 {vdd} 199.5n {vdd} 200.5n 0)
xinv     en_n  0  0  vdd_rest  vdd_rest  en  sky130_fd_sc_hd__inv_1

* divider tap
vref     ref   0     0.3
rref     ref   vdiv  15k
cref     vdiv  0     1p

* ------------------------------------------------------------------------------
* OTA and stand-in loop
* ------------------------------------------------------------------------------

x1       vdd_ota  0  en  vdiv  fb  gate  jujrc_ota
cgate    gate  0  10f
cfb      fb    0  10f

* loop-gain probe
vprobe   fb  string  dc 0  ac 0
iprobe   0   string  dc 0  ac 0

* follower and 60 k string
xdiode   drain  drain  vdd_rest  vdd_rest  sky130_fd_pr__pfet_01v8
+        W=12  L=1.2  nf=1  ad=3.48  as=3.48  pd=24.58  ps=24.58
xfollow  drain  gate   string    0         sky130_fd_pr__nfet_01v8
+        W=20  L=1    nf=1  ad=5.8   as=5.8   pd=40.58  ps=40.58
xstring  string  0  0  sky130_fd_pr__res_high_po  W=0.35  L=45.3

* ------------------------------------------------------------------------------
* Open-loop copy for the output range
* ------------------------------------------------------------------------------

x2       vdd_swing  0  en  vdiv_swing  fb_swing  gate_swing  jujrc_ota
vdivs    vdiv_swing  0  0.3
vfbs     fb_swing    0  0.3
cswing   gate_swing  0  130f

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------

op
let offset = 1000*(v(fb) - v(vdiv))
let gate_level = v(gate)
echo "offset_mv = $&offset"
echo "gate_v = $&gate_level"

* ------------------------------------------------------------------------------
* Loop gain, Middlebrook double injection
* ------------------------------------------------------------------------------

alter @vprobe[acmag] = 1
ac dec 20 0.1 1g
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 0.1 1g

let tv     = -ac1.v(string)/ac1.v(fb)
let into_b = -i(vprobe)
let into_a = 1 + i(vprobe)
let loop   = (tv*into_a - into_b)/(tv*into_b + into_a + 2*into_b)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)

meas ac ugf    when loopdb=0
meas ac phase  find loopph at=ugf
meas ac f180   when loopph=-180
meas ac g180   find loopdb at=f180
meas ac dcgain find loopdb at=0.1

let pm  = 180 + phase
let gm  = -g180
let fu  = ugf/1e6
echo "pm_deg = $&pm"
echo "gm_db = $&gm"
echo "ugf_mhz = $&fu"
echo "dc_gain_db = $&dcgain"

* ------------------------------------------------------------------------------
* Start-up from en and supply current
* ------------------------------------------------------------------------------

tran 1n 4u

let half = 0.5*v(vdd_rest)[0]
meas tran ten     when v(en)=$&half rise=1
meas tran fbend   avg v(fb) from=3.5u to=4u
let fberr = abs(v(fb) - fbend)
let band  = 0.01*fbend
meas tran tin     when fberr=$&band cross=last
meas tran ion     avg i(vota) from=3.5u to=4u
meas tran ioff    avg i(vota) from=100n to=190n

let settle = 1e6*(tin - ten)
let idd    = -1e6*ion
let iddoff = -1e9*ioff
echo "settle_us = $&settle"
echo "idd_ua = $&idd"
echo "idd_off_na = $&iddoff"

* ------------------------------------------------------------------------------
* Open-loop gain at the ends of the output range
* ------------------------------------------------------------------------------

* Each sweep point needs gmin stepping, so the window is kept to the linear
* region around 0.3 V.
dc vfbs 0.29985 0.30015 0.5u
let gain = -deriv(v(gate_swing))
meas dc gain_low  find gain when v(gate_swing)=0.7
meas dc gain_high find gain when v(gate_swing)=1.3
let gl = db(gain_low)
let gh = db(gain_high)
echo "gain_0v7_db = $&gl"
echo "gain_1v3_db = $&gh"
.endc

.end

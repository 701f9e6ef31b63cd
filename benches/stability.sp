jujrc voltage-to-current loop gain, broken at fb
* ------------------------------------------------------------------------------
* stability.sp  loop gain of the OTA and follower, real bias loads
* ------------------------------------------------------------------------------

.param code=16 range=0

* ------------------------------------------------------------------------------
* Supplies, reference and pins
* ------------------------------------------------------------------------------

vdut     vdd_dut  0  {vdd}
vlogic   vdd_log  0  {vdd}
vref     vref_src 0  0.6
rref     vref_src vref 1k

ven_n    en_n     0  0
vrange_n range_n  0  {vdd*(1-range)}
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
* Loop, broken at fb by a series probe source
* ------------------------------------------------------------------------------

xota     vdd_dut 0 en vdiv fb_ota gate jujrc_ota
xvtoi    vdd_dut 0 en range vref gate fb vdiv trim4 trim3 trim2 trim1 trim0 vbp vbc vbpsw vbpsw_high
+        jujrc_vtoi
vprobe   fb_ota fb dc 0 ac 1

* Static phase A: source A runs into its closed reset, half B idles. The
* phases come from ideal levels because the latch is not part of the loop.
vrun_a   run_a    0  {vdd}
vpu_a_n  pu_a_n   0  {vdd}
vrst_a   rst_a    0  {vdd}
vrun_b   run_b    0  0
vpu_b_n  pu_b_n   0  0
vrst_b   rst_b    0  {vdd}
xramp    vdd_dut 0 range vbpsw vbc run_a run_b pu_a_n pu_b_n rst_a rst_b vbpsw_high ramp_a ramp_b
+        jujrc_ramp
xcompa   vdd_dut 0 en vbp range vref ramp_a trip_a jujrc_comp
xcompb   vdd_dut 0 en vbp range vref ramp_b trip_b jujrc_comp
ctrip_a  trip_a 0 15f
ctrip_b  trip_b 0 15f

* wire estimates between the cells
cw_vdiv  vdiv   0 10f
cw_fb    fb     0 10f
cw_gate  gate   0 10f
cw_vbp   vbp    0 10f
cw_vbc   vbc    0 10f
cw_vbpsw vbpsw  0 10f
cw_vbpsw_high vbpsw_high 0 10f

.control
set num_threads=1
op
print v(fb) v(gate) v(vbp) v(vbpsw)
ac dec 40 1k 10g
let loop = -v(fb)/v(fb_ota)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac gain_1khz_db find loop_db at=1k
meas ac ugf when loop_db=0 fall=1
meas ac phase_at_ugf find loop_deg when loop_db=0 fall=1
let pm_deg = 180 + phase_at_ugf
let ugf_mhz = ugf/1e6
meas ac f180 when loop_deg=-180 fall=1
meas ac gain_at_180 find loop_db when loop_deg=-180 fall=1
let gm_db = -gain_at_180
print pm_deg ugf_mhz gm_db gain_1khz_db
.endc
.end

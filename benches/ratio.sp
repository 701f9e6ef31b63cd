jujrc charging-current ratios of both ranges against the master
* ------------------------------------------------------------------------------
* ratio.sp  source current of each range over the master
* ------------------------------------------------------------------------------

.param code=16

* ------------------------------------------------------------------------------
* Supplies, reference and pins
* ------------------------------------------------------------------------------

vdut     vdd_dut  0  {vdd}
vlogic   vdd_log  0  {vdd}
vref     vref_src 0  0.6
rref     vref_src vref 1k

ven_n    en_n     0  0
vrange_n range_n  0  {vdd}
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
* Bias, sources and comparators in phase A
* ------------------------------------------------------------------------------

xota     vdd_dut 0 en vdiv fb gate jujrc_ota
xvtoi    vdd_dut 0 en range vref gate fb vdiv trim4 trim3 trim2 trim1 trim0 vbp vbc vbpsw vbpsw_high
+        jujrc_vtoi

* Source A runs into its closed reset with ramp_a held at 0.3 V, the middle of
* its swing, while half B idles. The phases come through kit inverters.
vrun_a_n  run_a_n  0  0
vrun_b_n  run_b_n  0  {vdd}
vrst_a_n  rst_a_n  0  {vdd}
vrst_b_n  rst_b_n  0  0
xrun_a    run_a_n 0 0 vdd_log vdd_log run_a   sky130_fd_sc_hd__inv_1
xpu_a     run_a   0 0 vdd_log vdd_log pu_a_n0 sky130_fd_sc_hd__inv_1
xpu_a_n   pu_a_n0 0 0 vdd_log vdd_log pu_a_n  sky130_fd_sc_hd__inv_1
xrun_b    run_b_n 0 0 vdd_log vdd_log run_b   sky130_fd_sc_hd__inv_1
xpu_b     run_b   0 0 vdd_log vdd_log pu_b_n0 sky130_fd_sc_hd__inv_1
xpu_b_n   pu_b_n0 0 0 vdd_log vdd_log pu_b_n  sky130_fd_sc_hd__inv_1
xrst_a    rst_a_n 0 0 vdd_log vdd_log rst_a   sky130_fd_sc_hd__inv_1
xrst_b    rst_b_n 0 0 vdd_log vdd_log rst_b   sky130_fd_sc_hd__inv_1
xramp    vdd_dut 0 range vbpsw vbc run_a run_b pu_a_n pu_b_n rst_a rst_b vbpsw_high hold_a ramp_b
+        jujrc_ramp
vhold    hold_a   0  0.3
xcompa   vdd_dut 0 en vbp range vref hold_a trip_a jujrc_comp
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
let master_low_ua = 1e6 * @m.xvtoi.xmmc.msky130_fd_pr__pfet_01v8[id]
let source_low_ua = 1e6 * i(vhold)
print master_low_ua source_low_ua
alter vrange_n dc=0
op
let master_high_ua = 1e6 * @m.xvtoi.xmmc.msky130_fd_pr__pfet_01v8[id]
let source_high_ua = 1e6 * i(vhold)
let ratio_low = op1.source_low_ua / op1.master_low_ua
let ratio_high = source_high_ua / master_high_ua
let ratio_high_low = source_high_ua / op1.source_low_ua
print master_high_ua source_high_ua ratio_low ratio_high ratio_high_low
.endc
.end

jujrc whole oscillator, low range then high range
* ------------------------------------------------------------------------------
* osc.sp  whole oscillator under its real pin drive and clock load
* ------------------------------------------------------------------------------

.include $ROOT/spice/jujrc.spice
.options klu
.param code=16

* Low codes run slower, so the low range runs longer below code 16 to keep
* 16 clean periods after the first valid edge at ss_cold, which comes about
* 2.8 us after en there because the bias settles from below.
.param low_stop = {15u + 7.5u * max(16 - code, 0) / 16}
.csparam low_stop = low_stop

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------

vdut     vdd_dut  0  {vdd}
vlogic   vdd_log  0  {vdd}
vref     vref_src 0  0.6
rref     vref_src vref 1k

* ------------------------------------------------------------------------------
* Pins through kit inverters, so every source below is the inverse
* ------------------------------------------------------------------------------

* en rises at 0.5 us in each of the two runs; range is low in the first run
* and high in the second
ven_n    en_n     0  pwl(0 {vdd} 0.4995u {vdd} 0.5005u 0)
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
* Oscillator and clock load
* ------------------------------------------------------------------------------

xdut     vdd_dut 0 vref en range trim4 trim3 trim2 trim1 trim0 clk  jujrc

xroot    clk 0 0 vdd_log vdd_log clk_root  sky130_fd_sc_hd__clkbuf_16
xflop1   clk 0 0 0 vdd_log vdd_log q1      sky130_fd_sc_hd__dfxtp_1
xflop2   clk 0 0 0 vdd_log vdd_log q2      sky130_fd_sc_hd__dfxtp_1
xflop3   clk 0 0 0 vdd_log vdd_log q3      sky130_fd_sc_hd__dfxtp_1
xflop4   clk 0 0 0 vdd_log vdd_log q4      sky130_fd_sc_hd__dfxtp_1
cwire    clk 0 100f

* ------------------------------------------------------------------------------
* Static copy of the bias for the master shift
* ------------------------------------------------------------------------------

* The same bias cells, with source A running into its closed reset and no
* switching, on their own supply and reference. The moving master is compared
* with this static one in the same transient, because the whole oscillator
* has no stable operating point.
vstat    vdd_stat 0  {vdd}
vsref    sref_src 0  0.6
rsref    sref_src sref 1k
xsen     en_n     0 0 vdd_log vdd_log s_en     sky130_fd_sc_hd__inv_1
xsrange  range_n  0 0 vdd_log vdd_log s_range  sky130_fd_sc_hd__inv_1
xstrim4  trim4_n  0 0 vdd_log vdd_log s_trim4  sky130_fd_sc_hd__inv_1
xstrim3  trim3_n  0 0 vdd_log vdd_log s_trim3  sky130_fd_sc_hd__inv_1
xstrim2  trim2_n  0 0 vdd_log vdd_log s_trim2  sky130_fd_sc_hd__inv_1
xstrim1  trim1_n  0 0 vdd_log vdd_log s_trim1  sky130_fd_sc_hd__inv_1
xstrim0  trim0_n  0 0 vdd_log vdd_log s_trim0  sky130_fd_sc_hd__inv_1
vsrun_n  s_run_n  0  0
vsidle_n s_idle_n 0  {vdd}
xsrun    s_run_n  0 0 vdd_log vdd_log s_run    sky130_fd_sc_hd__inv_1
xsidle   s_idle_n 0 0 vdd_log vdd_log s_idle   sky130_fd_sc_hd__inv_1
xsota    vdd_stat 0 s_en s_vdiv s_fb s_gate jujrc_ota
xsvtoi   vdd_stat 0 s_en s_range sref s_gate s_fb s_vdiv s_trim4 s_trim3 s_trim2 s_trim1 s_trim0
+        s_vbp s_vbc s_vbpsw s_vbpsw_high jujrc_vtoi
xsramp   vdd_stat 0 s_range s_vbpsw s_vbc s_run s_idle s_run s_idle s_run s_run s_vbpsw_high
+        s_ramp_a s_ramp_b jujrc_ramp
xscompa  vdd_stat 0 s_en s_vbp s_range sref s_ramp_a s_trip_a jujrc_comp
xscompb  vdd_stat 0 s_en s_vbp s_range sref s_ramp_b s_trip_b jujrc_comp
cs_trip_a s_trip_a 0 15f
cs_trip_b s_trip_b 0 15f

.control
set num_threads=1
set wr_singlescale
save v(clk) v(en) i(vdut) v(xdut.ramp_a) v(xdut.ramp_b) @m.xdut.xvtoi.xmmc.msky130_fd_pr__pfet_01v8[id]
+ @m.xsvtoi.xmmc.msky130_fd_pr__pfet_01v8[id]

* The high range needs a five times finer step for the same accuracy: a
* 0.5 ns step moved its period by 0.8 % and scattered it by 0.2 % rms.
tran 0.1n $&low_stop 0 0.5n
let master = @m.xdut.xvtoi.xmmc.msky130_fd_pr__pfet_01v8[id]
wrdata osc_low.txt v(clk) v(en) i(vdut) master v(xdut.ramp_a) v(xdut.ramp_b)

alter vrange_n dc=0
tran 0.05n 4u 0 0.1n
let master = @m.xdut.xvtoi.xmmc.msky130_fd_pr__pfet_01v8[id]
let master_static = @m.xsvtoi.xmmc.msky130_fd_pr__pfet_01v8[id]
wrdata osc_high.txt v(clk) v(en) i(vdut) master v(xdut.ramp_a) v(xdut.ramp_b) master_static
.endc
.end

jujrc master current of the running oscillator against a static copy
* ------------------------------------------------------------------------------
* master.sp  master shift of the bias, high range
* ------------------------------------------------------------------------------

.include $ROOT/spice/jujrc.spice
.options klu reltol=1e-4
.param code=16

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

ven_n    en_n     0  pwl(0 {vdd} 0.4995u {vdd} 0.5005u 0)
vrange_n range_n  0  0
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
* Static copy of the bias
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
save v(clk) v(en) @m.xdut.xvtoi.xmmc.msky130_fd_pr__pfet_01v8[id]
+ @m.xsvtoi.xmmc.msky130_fd_pr__pfet_01v8[id]

* high range, run as long as the osc bench's high range
tran 0.5n 6u 0 0.5n
let master = @m.xdut.xvtoi.xmmc.msky130_fd_pr__pfet_01v8[id]
let master_static = @m.xsvtoi.xmmc.msky130_fd_pr__pfet_01v8[id]
wrdata master.txt v(clk) v(en) master master_static
.endc
.end

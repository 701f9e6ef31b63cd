jujrc whole oscillator, low range then high range
* ------------------------------------------------------------------------------
* osc.sp  whole oscillator under its real pin drive and clock load
* ------------------------------------------------------------------------------

.include $ROOT/spice/jujrc.spice
.options klu reltol=1e-4
.param code=16

* Low codes run slower, so the low range runs longer below code 16 to keep
* 16 clean periods after the first valid edge at ss_cold, which comes about
* 2.8 us after en there because the bias settles from below.
.param low_stop = {15u + 7.5u * max(16 - code, 0) / 16}
.csparam low_stop = low_stop

* The high range settles with a time constant of about 0.43 us after en, so
* it runs 5.5 us past en and its last 16 periods are settled within 0.05 %.
.param high_stop = 6u
.csparam high_stop = high_stop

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

.control
set num_threads=1
set wr_singlescale
save v(clk) v(en) i(vdut) v(xdut.ramp_a) v(xdut.ramp_b)

* With reltol 1e-4 the period hardly moves with the step, so the low range
* takes 2 ns and the high range 1 ns. A 4 ns step moved the low-range period
* by 0.8 %.
tran 0.1n $&low_stop 0 2n
wrdata osc_low.txt v(clk) v(en) i(vdut) v(xdut.ramp_a) v(xdut.ramp_b)

alter vrange_n dc=0
tran 0.05n $&high_stop 0 1n
wrdata osc_high.txt v(clk) v(en) i(vdut) v(xdut.ramp_a) v(xdut.ramp_b)
.endc
.end

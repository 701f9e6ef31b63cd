jujrc whole oscillator, code 16, low range then high range
* ------------------------------------------------------------------------------
* osc.sp  whole oscillator under its real pin drive and clock load
* ------------------------------------------------------------------------------

.include $ROOT/spice/jujrc.spice
.options klu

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

* code 16
vtrim4_n trim4_n  0  0
vtrim_n  trim_n   0  {vdd}
xtrim4   trim4_n  0 0 vdd_log vdd_log trim4  sky130_fd_sc_hd__inv_1
xtrim3   trim_n   0 0 vdd_log vdd_log trim3  sky130_fd_sc_hd__inv_1
xtrim2   trim_n   0 0 vdd_log vdd_log trim2  sky130_fd_sc_hd__inv_1
xtrim1   trim_n   0 0 vdd_log vdd_log trim1  sky130_fd_sc_hd__inv_1
xtrim0   trim_n   0 0 vdd_log vdd_log trim0  sky130_fd_sc_hd__inv_1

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
save v(clk) v(en) i(vdut) v(xdut.ramp_a) v(xdut.ramp_b) @m.xdut.xvtoi.xmmc.msky130_fd_pr__pfet_01v8[id]

* The high range needs a five times finer step for the same accuracy: a
* 0.5 ns step moved its period by 0.8 % and scattered it by 0.2 % rms.
tran 0.1n 12u 0 0.5n
let master = @m.xdut.xvtoi.xmmc.msky130_fd_pr__pfet_01v8[id]
wrdata osc_low.txt v(clk) v(en) i(vdut) master v(xdut.ramp_a) v(xdut.ramp_b)

alter vrange_n dc=0
tran 0.05n 4u 0 0.1n
let master = @m.xdut.xvtoi.xmmc.msky130_fd_pr__pfet_01v8[id]
wrdata osc_high.txt v(clk) v(en) i(vdut) master v(xdut.ramp_a) v(xdut.ramp_b)

* static master current, en held high
alter @ven_n[pwl] = [ 0 0 1 0 ]
op
let master_static = @m.xdut.xvtoi.xmmc.msky130_fd_pr__pfet_01v8[id]
print master_static
.endc
.end

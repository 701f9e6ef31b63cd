jujrc start-up under a supply ramp with en tied high
* ------------------------------------------------------------------------------
* startup.sp  bias settling and first clock after power-up
* ------------------------------------------------------------------------------

.include $ROOT/spice/jujrc.spice

* The default tolerances with a 2 ns step cut a 10 ns clk pulse into the
* start-up at ss_cold, so the step is taken with reltol 1e-4.
.options klu reltol=1e-4
.csparam half = {vdd / 2}

* ------------------------------------------------------------------------------
* Supply ramp, 0 to vdd in 1 us from 0.5 us
* ------------------------------------------------------------------------------

vsupply  vdd  0  pwl(0 0 0.5u 0 1.5u {vdd})
vref     vref_src 0  0.6
rref     vref_src vref 1k

* en tied high, low range, code 16
vrange_n range_n  0  pwl(0 0 0.5u 0 1.5u {vdd})
vtrim4_n trim4_n  0  0
vtrim_n  trim_n   0  pwl(0 0 0.5u 0 1.5u {vdd})
xrange   range_n  0 0 vdd vdd range  sky130_fd_sc_hd__inv_1
xtrim4   trim4_n  0 0 vdd vdd trim4  sky130_fd_sc_hd__inv_1
xtrim3   trim_n   0 0 vdd vdd trim3  sky130_fd_sc_hd__inv_1
xtrim2   trim_n   0 0 vdd vdd trim2  sky130_fd_sc_hd__inv_1
xtrim1   trim_n   0 0 vdd vdd trim1  sky130_fd_sc_hd__inv_1
xtrim0   trim_n   0 0 vdd vdd trim0  sky130_fd_sc_hd__inv_1

xdut     vdd 0 vref vdd range trim4 trim3 trim2 trim1 trim0 clk  jujrc

xroot    clk 0 0 vdd vdd clk_root  sky130_fd_sc_hd__clkbuf_16
xflop1   clk 0 0 0 vdd vdd q1      sky130_fd_sc_hd__dfxtp_1
xflop2   clk 0 0 0 vdd vdd q2      sky130_fd_sc_hd__dfxtp_1
xflop3   clk 0 0 0 vdd vdd q3      sky130_fd_sc_hd__dfxtp_1
xflop4   clk 0 0 0 vdd vdd q4      sky130_fd_sc_hd__dfxtp_1
cwire    clk 0 100f

.control
set num_threads=1
set wr_singlescale
save v(vdd) v(clk) v(xdut.fb)

* The run lasts 22 clk rising edges after the supply is up, so that 16
* settled periods follow the first valid edge at the slowest corner and
* crossing. At 40 us a clock that has stopped ends the run.
stop when time > 1.5u
tran 0.2n 40u 0 2n uic
repeat 22
  delete all
  stop when v(clk) < $&half
  resume
  delete all
  stop when v(clk) > $&half
  resume
end
wrdata startup.txt v(vdd) v(clk) v(xdut.fb)
.endc
.end

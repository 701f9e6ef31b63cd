jujrc ramps A and B driven by the latch, both ranges
* ------------------------------------------------------------------------------
* ramp.sp  charge-time skew of the two ramps and their start loss
* ------------------------------------------------------------------------------

.include $ROOT/spice/jujrc.spice
.include $ROOT/build/netlist/jujrc_ota.spice
.include $ROOT/build/netlist/jujrc_vtoi.spice
.include $ROOT/build/netlist/jujrc_latch.spice
.options klu reltol=1e-4
.csparam supply = vdd

* ------------------------------------------------------------------------------
* Supplies, reference and pins through kit inverters
* ------------------------------------------------------------------------------

vdut     vdd_dut  0  {vdd}
vlogic   vdd_log  0  {vdd}
vref     vref_src 0  0.6
rref     vref_src vref 1k

ven_n    en_n     0  pwl(0 {vdd} 0.1995u {vdd} 0.2005u 0)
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
* Ramps in the loop of bias, comparators and latch, clock load
* ------------------------------------------------------------------------------

xdut     vdd_dut 0 vref en range trim4 trim3 trim2 trim1 trim0 clk  jujrc
xroot    clk 0 0 vdd_log vdd_log clk_root  sky130_fd_sc_hd__clkbuf_16
cwire    clk 0 100f

.control
set num_threads=1
save v(vref) v(xdut.ramp_a) v(xdut.ramp_b) v(xdut.rst_a) v(xdut.rst_b)
let half = supply / 2

* The bias settles from below through the sink filter, so each range is
* measured only once its periods have settled at ss_cold: low range from 5 us,
* high range from 3.5 us after the start of its run. Each run stops a little
* more than one period and one charge time of the slowest corner after that.
* With reltol 1e-4 the low range takes a 2 ns step and the high range 1 ns.
tran 0.1n 6.4u 0 2n
let from = 5u
* ------------------------------------------------------------------------------
* Charge time from reset release to the reference, and start loss
* ------------------------------------------------------------------------------
meas tran vx find v(vref) at=$&from
meas tran release_a when v(xdut.rst_a)=$&half fall=1 td=$&from
meas tran release_b when v(xdut.rst_b)=$&half fall=1 td=$&from
meas tran cross_a when v(xdut.ramp_a)=$&vx rise=1 td=$&release_a
meas tran cross_b when v(xdut.ramp_b)=$&vx rise=1 td=$&release_b
meas tran lower_a when v(xdut.ramp_a)=0.2 rise=1 td=$&release_a
meas tran upper_a when v(xdut.ramp_a)=0.5 rise=1 td=$&release_a
meas tran lower_b when v(xdut.ramp_b)=0.2 rise=1 td=$&release_b
meas tran upper_b when v(xdut.ramp_b)=0.5 rise=1 td=$&release_b
let charge_a = cross_a - release_a
let charge_b = cross_b - release_b
let skew_low_pct = 200 * abs(charge_a - charge_b) / (charge_a + charge_b)
let loss_a = lower_a - 0.2 * (upper_a - lower_a) / 0.3 - release_a
let loss_b = lower_b - 0.2 * (upper_b - lower_b) / 0.3 - release_b
let start_loss_low_ns = 1e9 * ((loss_a gt loss_b) * loss_a + (loss_a le loss_b) * loss_b)
let charge_low_ns = 0.5e9 * (charge_a + charge_b)
print skew_low_pct start_loss_low_ns charge_low_ns

* high range
alter vrange_n dc=0
tran 0.05n 3.8u 0 1n
let from = 3.5u
meas tran vx find v(vref) at=$&from
meas tran release_a when v(xdut.rst_a)=$&half fall=1 td=$&from
meas tran release_b when v(xdut.rst_b)=$&half fall=1 td=$&from
meas tran cross_a when v(xdut.ramp_a)=$&vx rise=1 td=$&release_a
meas tran cross_b when v(xdut.ramp_b)=$&vx rise=1 td=$&release_b
meas tran lower_a when v(xdut.ramp_a)=0.2 rise=1 td=$&release_a
meas tran upper_a when v(xdut.ramp_a)=0.5 rise=1 td=$&release_a
meas tran lower_b when v(xdut.ramp_b)=0.2 rise=1 td=$&release_b
meas tran upper_b when v(xdut.ramp_b)=0.5 rise=1 td=$&release_b
let charge_a = cross_a - release_a
let charge_b = cross_b - release_b
let skew_high_pct = 200 * abs(charge_a - charge_b) / (charge_a + charge_b)
let loss_a = lower_a - 0.2 * (upper_a - lower_a) / 0.3 - release_a
let loss_b = lower_b - 0.2 * (upper_b - lower_b) / 0.3 - release_b
let start_loss_high_ns = 1e9 * ((loss_a gt loss_b) * loss_a + (loss_a le loss_b) * loss_b)
let charge_high_ns = 0.5e9 * (charge_a + charge_b)
let skew_low_pct = tran1.skew_low_pct
let skew_pct = (skew_high_pct gt skew_low_pct) * skew_high_pct + (skew_high_pct le skew_low_pct) * skew_low_pct
print skew_high_pct start_loss_high_ns charge_high_ns skew_pct
.endc
.end

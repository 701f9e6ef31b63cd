=====================
jujrc failure log
=====================

1 Design failures
=================

Each entry gives what went wrong, its cause and the fix. Figures come from the
named runs; runs marked scratch were plain ngspice decks outside the project.

1.1 Charging sources and bias
-----------------------------

**High-range legs held off in the high range.** The second pull-up on the
high-range gates was driven by the inverse of range, so it was on exactly when
the legs should run. It fought the two series pass switches, lifted vbpsw to
0.81 V and left ramp_a flat. Fix: the pull-up gate is range itself and the
range inverter was removed (scratch run of jujrc_vtoi and jujrc_ramp, tt).

**Slow ramp start from the cascode node.** With a W=8, L=0.5 cascode in
strong inversion the shared source node drooped by 0.64 V during the idle
half, and the ramp lost 2.6 ns at its start (tt). Fix: a short, wide cascode
(W=15, L=0.15) in weak inversion; the loss fell to 1.7 ns with the real
driver and 0.9 ns with an ideal one (scratch runs, tt).

**vbpsw 25 mV below vbp.** A single W=48 sink nfet against a W=2 mirror diode
carried the wrong current because of the narrow-width threshold shift, and the
legs ran 30 % high. Fix: every sink repeats the W=2, L=2 unit (scratch run, tt).

**Gate-bias driver turn-on.** A diode-connected driver can only source; the
charge of the gates that turn on is removed by its fixed sink, so the source
current reaches 99 % about 4 ns after the phase edge instead of 2 ns. A
flipped voltage follower was tried and settled 130 mV off vbp; a capacitive
boost on the sink gate saved only 0.4 ns. The diode driver was kept with a
60 uA high-range sink, because the lost time varied by only -0.05 to
+0.11 ns over -40 to 85 C and 1.7 to 1.9 V (scratch runs). Open.

1.2 OTA
-------

**Bias nfet longer than the models allow.** An L=50 nfet gave "could not find
a valid modelname" because the kit's models stop at L=20.2. Fix: three L=20
devices in series.

**Fatal model error at ss.** nfet_01v8 W=0.42, L=20 stops ngspice at ss with
a negative Pclm. Fix: W=0.5.

**Tail headroom.** A W=5, L=20 pair in strong inversion sat at 1.39 V,
leaving 0.3 V for the tail at 1.7 V. Fix: W=20, L=5 with the same area.

**Slow bench.** The first DC sweep used 12,001 points, each needing gmin
stepping, and took 5 min 21 s. Fix: sweep 0.3 V +/- 150 uV only (19 s a run).

1.3 Comparator
--------------

**First cut too slow** (td 4.85 ns high range, 16.2 ns low). A W=1, L=1
mirror at 10 uA per side put the first-stage balance near 0.9 V on 17 fF.
Fix: shorter lvt pair, resized mirror, faster second stage and inverter.

**Speed that was really offset.** With the tail quadrupled and the
second-stage current fixed, the high range showed a -16.8 mV offset. Fix: a
range leg on the second-stage load and a DC offset sweep in the bench.

**Mirror mismatch.** A minimum nfet mirror gave sigma(Vos) of 30 to 40 mV.
Fix: W=2, L=1.

**Kit hazard.** pfet_01v8 at L=1.2 with 3 um fingers stops ngspice ("Vsat at
current temperature is not positive", bin 12). Fix: no 3 um fingers.

**Delay above target.** td is 2.57 ns (tt) and 2.61 ns (ss_cold) in the high
range against 1.5 and 2.2 ns, and 7.3 to 9.0 ns in the low range against 6 ns
(comp bench, each corner). No sizing met delay, current and matching
together. These are block targets, not rows of the specification. Open.

1.4 Latch
---------

**First cut too slow.** A six-stage set path gave t_run 1.51 ns at tt. Fix: a
one-stage set gate, NOR2 run drivers switched off by the phase directly, a
NAND3 interlock and larger drivers (0.85 ns).

**Static current at ff_hot.** The detector inverter's short pfet leaked
1.9 uA with its input 0.3 V below vdd. Fix: a high-threshold inverter (pfet
2/0.35, nfet 0.42/1).

**Power-up hazard.** With an L=1 pfet in the detector inverter, ready rose
during a 0.8 to 0.9 V supply and the latch sat at mid-rail. Fix: the same
high-threshold inverter; ready stays under 0.27 V through the ramp.

**Weak reset driver.** An nfet of 0.6 um delayed the new side's turn-on.
Fix: 1.2 um.

1.5 Benches
-----------

**Static master current read with en low.** ngspice took the time-zero value
of the en source for the operating point, so the static master current read
0.7 pA. Fix: the operating point runs after the transients with the en source
altered to a constant.

**Coarse time step.** A 0.5 ns step moved the high-range period by 0.8 % and
scattered it by 0.2 % rms, against 0.02 % at 0.1 ns (scratch runs, tt). Fix:
0.1 ns in the high range, 0.25 to 0.5 ns in the low range.

**Trim search never settled.** With a 2 ns step successive low-range periods
differed by 0.17 %, so the 0.1 % settling test never passed. Fix: 0.25 ns.

**Pipe marker matched its own echo.** ngspice echoes each command, so the end
marker was read before the command ran and every answer arrived one command
late. Fix: a marker built by substitution, which only the output contains.

**Noise files written to the project root.** The jitter bench ran ngspice in
the root folder. Fix: the bench works in its run folder.

**Wrong noise plot.** The spectrum plot is not always named noise1. Fix:
the plot before the integrated-noise plot is selected.

**Stale measures.** ngspice keeps a failed measure's old value. The trim bench
reads only values printed by the measure just run; the latch bench checks
that every edge follows its event.

**Redirects in control lines.** "<" and ">" in a .control line are redirects
in ngspice. Fix: lt, gt, and, or.

**Wrong average current.** Trapezoidal integration gave a wrong mean of
i(vdd) in the latch bench. Fix: gear integration there.

**Too few periods at ss_cold.** The low range ran 10.5 us, which at ss_cold
held only 15 clean periods after the first valid edge, so the osc bench gave
no figure there (full run 1). Fix: 12 us.

**Jitter crossing out of the run.** The low-range transient of the jitter
bench stopped at 6.8 us, before the crossings it measures at the slower
corners, and the measure failed with "out of interval" at every corner (full
run 1). Fix: 7.6 us in the low range and 2.9 us in the high range.

**Slow trip-point sweep.** At ss_cold and ff_hot every point of the jitter
bench's comparator sweep needed gmin stepping, so one 0.2 mV sweep over
200 mV (1,001 points) was slow. Fix: three short sweeps, 2 mV, then 40 uV,
then 0.5 uV around the trip point.

**Trim search lost the clock.** When the clock ran slower than the period
guessed, three whole periods never fitted in the window that the search
looked back over, so it used up its 40 tries and failed. Fix: the window
grows by 1.3 each time no period is found.

**Static operating point of a running oscillator.** The operating point that
gives the static master current for master_shift_pct is taken with en held
high, where the whole circuit has no stable DC solution. ngspice found it only
by its transient fallback after gmin and source stepping failed (osc run at
tt in CI), so the static value may be that of an unsettled node. Fix: the osc
bench now carries a static copy of the bias cells (source A running into its
closed reset, no switching) on its own supply and reference, and the static
master current is its mean over the same 16 periods of the same transient.
The shift at tt fell from 0.39 % (fallback reference) to 0.003 % (osc run at
tt, before the layout).

**Idle ramp copy on the bias.** After the gate-bias diodes moved into
jujrc_ramp, the second ramp instance that the jitter bench uses to measure the
ramp capacitance put eight more diode units on vbpsw, so every leg carried
half its current in the noise deck and the source term read 62.6 ps instead
of 106.9 ps at tt (jitter_low at tt, then a scratch .noise run with one ramp).
Fix: the idle copy's vbpsw and vbpsw_high pins sit on vdd.

**Supply in a control section.** The ramp deck used {vdd} inside .control,
where it is not substituted, and every measure failed. Fix: .csparam.

**Negative high-range slope.** The jitter bench counted the lower slope
crossing and the reference crossing separately from the settling time, so when
the run began inside a ramp the two came from different ramps, the high-range
slope read negative at tt and the estimator stopped (jitter_high in
`signoff run signoff/jujrc.toml` on commit 4f1050c). Fix: the reference
crossing is taken after the lower one. The failure message then tried to write
to the closed session log. Fix: closing a session forgets its handles.

**Too few low-range periods at code 0.** The osc deck ran the low range for
12 us, which holds only 15 clean periods at code 0 at tt (make records). Fix:
below code 16 the low range runs up to 18 us.

**Frozen current noise.** A current source with trrandom beside voltage
trrandom sources drew its last sample after 12 ns and held it, visible only
once the source was saved (jitter check, scratch runs). Fix: the ramp noise is
a trrandom voltage through a VCCS, and the check measures every source in the
run.

**trrandom breakpoints.** Noise grids whose breakpoints met within a rounding
error, a delay on a source or an enable edge off the grid stopped the transient
with "timestep too small". Fix: all sources share one grid with no delay, and
en rises at 0.2 us.

**Numerical floor of the jitter check.** With the extracted core the
noise-free period scattered by 72 ps rms at reltol 1e-3, so the first full
check failed its own floor test (transient 201.7 ps against 221.5 ps
expected). Fix: reltol 1e-4 in the check's deck, a floor of 3.0 ps.

**Plot columns.** tools/plot_osc.py read the high-range file with the old
column list after the static master was added, and stopped. Fix: the column
list follows the range.

1.6 Layout and extraction
-------------------------

**Gate straps on the diffusion.** Tcl integer division gave 7 for W=15 / 2 and
0 for W=1 / 2, so gate straps of jujrc_comp landed on the source and drain
strips and LVS found vdd shorted to en, range and stage2. Fix: every division
by 2.0.

**Metal1 area of short gates.** The kit generator draws the gate contact of a
0.15 um gate with 0.067 um2 of metal1, under the 0.083 um2 rule (met1.6).
Fix: a strap on the drain-side contact of those gates.

**Stale saved cell.** A save left jujrc_comp.mag in the Magic folder, the next
run loaded it back and gds write failed ("Failure to read entire subtree").
Fix: the scripts write only the GDS.

**Via1 not covered.** The first pad procedure left metal2 short of via1
(met2.5). Fix: the pad reaches back from the strip end.

**Slow first comparator floor plan.** With the nfet rows at the bottom and long
trunks, stage1 carried about 21 fF, 10 fF of it coupling to the mirror node,
and td_high was 5.5 ns at tt and ss_cold (signoff extract, then the comp
bench). Fix: the mirror row faces down onto the pair so that stage1 is one
straight metal2 line (3.56 ns), the generator's metal1 over each contact is
replaced by pads at the strip ends (3.39 ns), MN3 is flipped so its gate meets
stage1 in the shared channel (3.18 ns) and empty tracks sit beside stage2 and
between ramp and vref (3.14 ns).

**Ideal elements in a drawn schematic.** The first LVS of jujrc_ramp refused
the wire estimates Cw1 to Cw6. Fix: a drawn cell drops its wire estimates.

**Unbalanced gate nets.** The first extraction of jujrc_ramp gave gb 26 % more
wiring than ga, hb 18 % more than ha and 37 fF of coupling on na against
22 fF on nb, because the A and B tracks had different neighbours. Fix: the
short A and B tracks share one height from opposite ends, the track orders
were rearranged and empty tracks sit beside switched and cascode nodes. The
worst remaining difference is 6 % (ha against hb).

**Start loss grows with the drawn wiring.** On the extracted ramp the start
loss at tt rose from 8.6 to 13.5 ns in the low range and from 2.35 to 3.75 ns
in the high range (ramp bench, schematic against extracted). Removing the
wiring capacitors net group by net group showed the high-range gate tracks
(about 1.15 ns) and the cascode node (about 0.44 ns) as the cause, from the
length of the full-width interleaved rows. The empty tracks above won back
about 1 ns and 0.15 ns. Open: a two-dimensional unit array or metal3 gate
tracks would shorten it. The trim takes the loss out at 27 C, and the trimmed
rows are met at every corner.

**Extra capacitance inside each MIM unit.** Magic extracts about 25 fF of
metal4 over metal3 inside every cap_mim_m3_1 unit, in addition to the device
itself (signoff extract of a lone generated unit). The capm plate lies between
the two metals at the top plate's potential, so that field should not exist,
and the extracted ramp reads about 4 % more capacitance than it should. It is
equal on both sides, so the skew is unaffected. Not worked round: the sign-off
netlist is Magic's, and the trim centring below was done on it, so a part
without this term would trim about two codes lower.

**Trim codes run out on the extracted core.** With the drawn wiring (about
150 fF on each ramp) and the extracted comparators (0.8 ns slower in the high
range), the low range needed codes 20 to 26 at tt and an ss_cold sample ran
out of codes at 31 with 1.860 MHz, and the high range needed codes 22 to 27
at tt (scratch run of trim_low and trim_high with the layout keys). Fix: the
capacitor units shrink from 16.65 to 15.65 um and the high-range diode gets a
seventeenth sink unit, a ratio of 9.5. One ff_hot sample of the high range
then trimmed to code 0 (15.59 MHz, inside the limit), so the trim segments
were lengthened by 10 % as well (section 2.1, attempt 8).

1.7 Model and its bench
-----------------------

**Current values split by ngspice's notes.** At ss_cold every operating point
of the current sweep needs gmin stepping, and ngspice writes its notes to
stderr unbuffered, so a note landed inside a printed value and the bench
stopped with no value for low_b_20 (`signoff sim signoff/jujrc.toml model
--corner ss_cold`, first try). Fix: the block benches give stderr a log of
its own and search both logs for errors.

**Faulted oscillator not measured.** The transistor run was sized from the
model's frequency, so the trim-bus fault, 25 % slower, had too few periods in
the window, the measure failed and the bench exited with no figure
(`signoff sim signoff/jujrc.toml model --corner ff_hot` on a patched copy).
A bench that cannot measure is no catch. Fix: the window leaves room for a
clock 35 % slower than the model.

1.8 Transitions
---------------

The figures in this section are edges bench runs at code 16 (`signoff sim
signoff/jujrc.toml edges --at sequence=1,2,3`), with the drawn cells
extracted. The run before the repairs is on the circuit of commit 8f91fa5 at
tt; the runs after are on commit 0a8f72c at every corner.

**Overspeed after enable.** With the circuit of commit 8f91fa5, sequence 2 at
tt gave a 3.2 ns pulse 0.54 us after en and half periods from 22.2 ns growing
to the settled 31.8 ns over 2 us, so edges.fast_high_pct read 43.2 % and
edges.short_pulse_pct 4.9 %. Sequence 3 (supply ramp with en high) read
26.1 % and 5.1 %, and sequence 1 read 13.2 % fast in the low range. Cause:
vbc was parked at vdd and came down only as the filtered sink bias rose, so
both cascodes were off and the high-range diode was starved (finding R9).
Fix: vbc parked at vss and biased from the unfiltered reference copy, and a
cascoded, cleared bias detector. After the fix the start is monotonic from
below, and the fastest high-range period at enable is 0.5 to 0.6 % above the
settled one at every corner (sequences 2 and 3).

**Overspeed after a range change.** Sequence 1 at tt on commit 8f91fa5 gave
45.8 % fast in the high range after range went high while running. Cause: the
high-range sinks sat in triode with no drain path in the low range (R10).
Fix: a dummy diode that the sinks feed in the low range. After the fix the
same step reads 1.80 % at tt, 2.06 % at ss_cold and 2.14 % at ff_hot.

**Filter bypass passes the start-up overshoot.** A switch across the sink
filter, closed for the first 1.5 us after enable by a timer in jujrc_vtoi,
brought the high range to its settled period within 0.5 us, but the first
periods came 4.6 % (sequence 2) and 5.4 % (sequence 3) fast at tt, because
the sinks then followed the loop's settling overshoot (scratch runs of the
edges deck at tt). Fix: the bypass was removed. Without it the bias settles
through the filter from below, and a trimmed part is still 2 to 3 % slow
2.3 us after enable at tt.

**Cut pulse at disable.** On commit 8f91fa5, en falling 120 ns into a
258 ns low-range high pulse ended it at once. Fix: core_en holds the core
on until the latch is back in phase A (R11). A first version still gave a
185 ns pulse in sequence 2, because range went high 50 ns after en fell and
the running ramp took the high-range current (scratch run at tt). Fix: a
range latch, transparent while en is high. After both fixes the shortest
pulse is 48.8 to 49.7 % of the settled period at every corner.

**Ramp skew read during the bias settling.** With the bias settling from
below, ramp_skew at ss_cold read 7.1 to 11.4 % over the five samples (one
above the 10 % limit, `signoff run signoff/ramp.toml`), and the high-range
start loss 8.3 ns. Cause: the ramp bench measured one charge of each side 1.3
us after enable in the high range, while the current was still rising, so
side A's earlier charge was the longer. Fix: the low range is measured from
5 us and the high range from 3.5 us after the start of its run. At ss_cold the
five samples then read 0.94 to 2.16 % (`signoff sim signoff/ramp.toml ramp
--corner ss_cold --samples 5`).

**Latch set by a runt trip.** In the CI run of commit 5bd77cc the startup
bench at ff_hot gave two clk pulses of 1.3 and 0.7 ns in the low range, so
bias_startup had no value there. Cause: at ff_hot the low-range comparator
output rises slowly, and the latch and reset path closed the ramp's reset
before the output had finished its swing. The trips peaked at 0.43 to 1.9 V
(scratch rerun of that deck), and a latch set from a 0.4 V trip could fall
back. Fix: each trip reaches the latch through two inverters, so the latch
always switches on a full-swing edge. In run J the same bench at ff_hot gave
no half period shorter than 208 ns and a first valid edge 1.99 us after the
supply, and the edges rows held at every corner.

**Supply current with en low.** The supply current 0.8 to 1.0 us after the
disable read 5.9 uA at tt and 13.6 uA at ff_hot (edges bench, every corner).
The stall timer's inverter was taken first for the cause, since it conducts
while the timer node passes mid-rail, so it was made long (W=0.42, L=1) and
the current is now taken 2.5 to 3 us after the disable. That left 5.7 uA at
tt. Cause: with vbc parked at vss, its diode Mb conducted from vdd. Fix: a
pfet in series with Mb, off while en is low. The supply current with en low
then read 0.26 uA at tt in sequence 2.

**Stall timer in a kit bin that fails the model check.** The stall timer's
two series pfets (W=0.42, L=20) fall in a pfet_01v8 bin whose Pclm is
-0.00102 at ss. Plain ngspice stops on it ("Fatal: Pclm = -0.00102272 is not
positive", instance xdut.xlatch.xmt2, an operating point of the edges deck
of run Q at ss_cold without ng_nomodcheck), while signoff's runs set
ng_nomodcheck and simulated it at ss_cold with a non-physical channel-length
modulation. Cause: the size was chosen for its current alone and never
checked at ss without ng_nomodcheck. Fix: W=0.5, L=20. The same operating
point then runs without a fatal message at tt, ss_cold and ff_hot. In
scratch transients of the latch alone (en falls with both trips held, time
to timeout_n falling), the timer took 1.21 / 1.32 / 1.07 us at tt / ss_cold
/ ff_hot before (ss_cold with ng_nomodcheck) and 1.06 / 1.18 / 0.94 us
after, still more than twice the longest running half period it must wait
for. The timer has not yet run in the whole oscillator with a stalled ramp.

1.9 Simulation settings and readings
-------------------------------------

The comparison runs in this section are `signoff sim` runs of each bench at
tt, ss_cold and ff_hot (sample 1 and 2 where the row has samples) with the
benches of commit 36afb55 (old) and of commits fb8c229 to fd69983 (new), and
reference runs with a finer step, reltol 1e-4 and longer settling. README
section 2.2 gives their figures.

**High-range frequency read before the bias settled.** The trim search took a
code's frequency once two successive periods agreed within 0.1 %, but the
high-range bias settles with a time constant of about 0.43 us, seven periods,
so its readings were 0.5 to 0.9 % low and it chose a code one too high in two
of six samples. The osc bench's 4 us high-range run read 0.7 to 2.3 % low, and
the jitter bench read its high-range crossings 2.5 us after the start and ran
at codes 18 (tt) and 5 (ff_hot) where the settled reading chooses 17 and 6.
Fix: the search extrapolates the period over three windows of four periods
and takes it when two successive extrapolations agree within 2e-4 or the
windows within 1e-4, the osc bench runs the high range to 6 us, and the model
bench reads both ranges from 5 us after en and fails a reading whose two
halves differ by more than 0.05 %.

**Default tolerances.** With ngspice's default reltol the period moves with
the step, an error of the order of the step at every switching event. The
model bench's chain read tg up to 117 ps off and the clk edge up to 132 ps
off with its old steps. Fix: reltol 1e-4 in every transient of the whole
oscillator, where the period hardly moves with the step, and coarser steps.

**Steps too coarse even with reltol 1e-4.** A 4 ns step put the low-range
period 0.8 % short (osc). A 2 ns step in the edges bench gave single
high-range periods 4.4 % short at ff_hot (fast_high 5.1 %, short_pulse
45.5 %). In the trim search's high range 1 ns read up to 0.06 % off and
0.5 ns up to 0.045 %, against the 0.05 % that a trimmed frequency may move.
Fix: 2 ns in the low range of osc, ramp, startup and the trim search; 1 ns
for the edges bench and the high range of osc and ramp; 0.5 ns for the model
bench's high range; 0.25 ns for the trim search's high range.

**Start-up pulse from the default tolerances.** The startup bench with a 2 ns
step and default tolerances put a 10 ns clk pulse into the start-up at
ss_cold and moved first_valid_us from 2.19 to 2.51 us. Fix: reltol 1e-4 with
the 2 ns step.

**Edges stretch too short at a slow crossing.** At ff, 85 C, 1.9 V with R and
C high, sequence 1 printed no figure, because the 3 us stretch at code 15
held fewer than the four low-range periods of about 0.75 us that a settled
reference needs (edges bench at the crossings, commit 39ed695). Fix: each
low-range stretch is held for six clk rising edges, so it holds five whole
periods at any corner, and each high-range stretch 3.9 us after en or 1.8 us
after a change from the low range. Sequence 1 there then read 1.39 / 2.01 /
48.9 % (fast_low, fast_high, short_pulse; run N).

**Start-up run too short at a slow crossing.** At ff, 85 C, 1.9 V with R
and C high the startup bench gave no figure ("the clock never settles within
the tolerance", `make crossings` on commit fd69983): its fixed 14 us run held
16 low-range periods of 671 ns, and the first valid edge needs 16 settled
periods after it. Fix: the run lasts 22 clk rising edges after the supply is
up, with 40 us as the end for a clock that has stopped. At tt, ss_cold and
ff_hot the figures came out unchanged (settle_us 0.3302 / 0.4402 / 0.2392,
first_valid_us 1.8532 / 2.1865 / 1.9896), and at that crossing they read
0.335 and 2.19 us.

**Disable withdrawn inside the running pulse.** At the same crossing,
sequence 2 failed its measurement with "clk not parked after the en fall at
8.934964 us: clk stays high" (run N). en fell 120 ns into a low-range high
pulse of about 375 ns and rose again 200 ns later, inside that pulse, so the
clock ran on as it should, while the measurement expected a park before every
en rise. Fix: an en-low time that ends inside the running pulse, and is
shorter than the last period before it, joins its two en-high stretches into
one window, and a clock that is still high at an en rise after a longer
en-low time still fails (python/jujrc/edges.py, two pytest cases). The same
record then reads 0.006 / 2.57 / 48.6 %.

**Slow trip-point search.** The comparator noise deck found the trip point in
three sweeps of about 363 points, each needing gmin stepping, which took 22
to 51 s of every jitter and model run. Fix: bisection on single operating
points, 24 halvings, 2 to 4 s. The noise spectra came out identical at five
of the six corner and range cases and within 1.7e-4 at ff_hot in the high
range.

2 Attempts at missed rows
=========================

2.1 f_high_trimmed at ss_cold and ff_hot
----------------------------------------

At ff_hot the high range needs more string than code 0 gives, and at ss_cold
more current than code 31 gives. The first estimate blamed the part of each
half period that does not scale with R (comparator delay about 2.3 ns,
ramp-start loss about 2 ns and latch delay about 0.8 ns). The analysis after
attempt 4 shows a larger cause in the high-range current itself.

**Attempt 1.** Ramp capacitors 2.14 pF, high-range legs W=1, L=0.5, nfet
mirror units W=2, L=2. Code 0 was chosen for ff_hot samples, which then ran at
16.8 to 18.5 MHz; 4 of the 15 samples were above 17.28 MHz (full run 1,
`signoff run signoff/jujrc.toml`).

**Attempt 2.** Capacitors 2.25 pF to move the corners into the trim span, nfet
mirror units W=1.5, L=6 and a two-unit reference copy to cut the mismatch of the
bias chain, high-range legs W=1.1, L=0.5 to restore the current. ff_hot gave
16.6 to 18.0 MHz at code 0, 4 of 5 samples above the limit (`signoff sim ...
trim_high --corner ff_hot`). A first try with legs W=1.4, L=0.7 dropped the
high range to 11.9 MHz at code 16, because the longer legs carry less current
at the master's gate voltage.

**Attempt 3.** High-range legs W=0.9, L=0.5, so that the typical part trims
near code 20 and the ff_hot part keeps codes in hand; the ss_cold part then
needs codes near 31. ff_hot gave 16.07 to 16.69 MHz, all 5 samples inside
(`signoff sim signoff/jujrc.toml trim_high --corner ff_hot`). The ss_cold
result for these legs was not kept on record.

**Attempt 4.** High-range legs W=0.95, L=0.5, a compromise between attempts 2
and 3, with the reference filter of section 2.2 in place. ss_cold chose code 31
for every sample and gave 14.21 to 15.47 MHz, 2 of 5 samples below 14.72 MHz
(`signoff sim signoff/jujrc.toml trim_high --corner ss_cold`). ff_hot chose
codes 0 to 3 and gave 16.42 to 17.29 MHz, 1 of 5 samples above 17.28 MHz
(`signoff sim signoff/jujrc.toml trim_high --corner ff_hot`).

The per-code periods in the trim logs of the CI run (`signoff run
signoff/jujrc.toml`, trim_high) show where the frequency is lost. From the
27 C trim to the corner the samples move by only +0.0 to -1.9 %, so the
misses come from the trim at 27 C itself: code 0 still gives 17.2 to 17.4 MHz
on the ff samples and code 31 only 14.3 to 15.5 MHz on the ss samples. From
code 16 to code 0 the low range follows the string (0.770 against 0.756),
while the high range moves only to 0.858.

Scratch operating points of the stability bench's loop at 1.8 V (code 0, 16
and 31, both ranges, at each corner's process and temperature) show why. The
low-range source copies the master within 1.6 % at every code and corner, but
the high-range ratio falls with the master current, from 9.76 at code 0 to
8.95 at code 16 and 8.02 at code 31 (tt), and moves with process, 8.42 (ss)
to 9.53 (ff) at code 16. The low-range legs repeat the master's W=6, L=1.2
unit, while the high-range legs are W=0.95, L=0.5 to keep their gate charge
small, and a mirror of unequal lengths holds its ratio neither over current
nor over process. The next attempt must give the high-range legs the
master's length, in narrower units repeated so that the gate charge per
ampere grows only with L squared. The row stays open with this attempt as
its best figure.

The design review of the first cut showed that long high-range units raise
the gate charge at each turn-on from 0.07 to 0.38 pC and the ramp-start loss
from 1.9 to 9.1 ns, so the attempts below keep the short unit and give it a
diode of its own.

**Attempt 5.** Each range's legs copy a gate-bias diode made of their own unit,
moved from jujrc_vtoi into jujrc_ramp: the low range 2 legs on an 8-unit
diode, the high range 15 legs (W=0.95, L=0.5) on a cascoded 16-unit diode fed
by the 16 high-range sink units. The high-to-low current ratio then holds
8.56 to 8.70 over codes 0, 16 and 31 at every corner (ratio bench). On the
schematic all 15 samples trimmed inside the limits, 15.55 to 16.57 MHz, with
codes 18 to 24 at tt, 26 to 31 at ss_cold and 3 to 12 at ff_hot (`signoff sim
signoff/jujrc.toml trim_high`, schematic). One ss_cold sample used code 31.

**Attempt 6.** 16 high-range legs for each side, a ratio of 9.1, to move the
codes away from 31 and to give the interleaved row an even count. Not run on
the schematic alone, because the layout followed at once.

**Attempt 7.** The same circuit with jujrc_comp and jujrc_ramp extracted. The
drawn wiring and the slower extracted comparator moved the typical part to
codes 22 to 27, so the ss_cold samples would run out of codes (scratch run of
trim_high with the layout keys, stopped after the tt samples).

**Attempt 8.** Capacitor units of 15.65 um instead of 16.65 um and a
seventeenth high-range sink unit, a ratio of 9.5. All 15 samples inside, 15.59
to 16.65 MHz, with codes 13 to 22 at tt, 23 to 29 at ss_cold and 0 to 9 at
ff_hot (scratch run of trim_high with the layout keys). One ff_hot sample at
code 0 left no margin on the fast side, so the trim segments were lengthened
by 10 % and the fixed part shortened by one unit, which widens the span from
1.89 to 2.02 about the same centre. With that, all 15 samples trimmed to 15.47
to 16.68 MHz with codes 16 to 19 at tt, 24 to 27 at ss_cold and 4 to 8 at
ff_hot (`signoff run signoff/jujrc.toml` on commit 4f1050c, run A of the
README, and the same in the CI run of commit 0128994). The row is met.

2.2 jitter_low
--------------

**Attempt 1.** First cut with nfet mirror units W=1.5, L=6 and 2.25 pF ramp
capacitors. The estimate was 417.7 ps at tt against 400 ps, made of a
comparator term of 137.6 ps and a charging-source term of 184 ps for each
half, and 17.6 ps of kT/C (`signoff sim signoff/jujrc.toml jitter_low --corner
tt`). The .noise contributors of the source term were the OTA mirror, the
low-range legs, the reference copy and the master, all mainly thermal.

**Attempt 2.** The sinks of the gate-bias driver take their gate voltage from
the reference copy through a 109 kOhm res_high_po and a 3 pF nfet gate
capacitor. With the gates of the sinks the pole is at 350 kHz at tt (scratch
AC run), so noise of the OTA, the master and the
reference copy above it no longer reaches vbpsw. The source term fell to
140.5 ps and the estimate to 342.7 ps at tt, 389.3 ps at ss_cold and
291.5 ps at ff_hot, every corner inside the limit (`signoff sim
signoff/jujrc.toml jitter_low --corner tt`, then ss_cold and ff_hot). The
settling time after a supply ramp rose from 0.38 to 0.85 us at tt.

**Attempt 3.** The jitter benches now run at the code that the trim search
picks at their corner. At those codes the first cut would read about 350 ps
at ff_hot, its worst corner. Per-device contributions of .noise (scratch
runs with a summary at every point, weighted as the estimator weights them)
gave for the source term at ff_hot: low-range legs 27 %, nfet reference
diodes 11 %, OTA load 19 %, sinks 9 %, reference copy and master 15 %, filter
resistor 6 %, low-range diode 7 %. The low-range unit became W=3, L=3 (strong
inversion, half the thermal noise for the current, with vbpsw still 0.29 V
above the sinks at ss_cold), the OTA load and second stage W=2, L=6 (gm under
the pair's, less flicker) and the nfet unit W=3, L=12 (four times the area).
The sink gates became the filter capacitor with 54 kOhm. On the schematic the
source term fell from 140.5 to 106.9 ps at tt, and the estimate read 292.2 ps
at tt (code 18), 243.5 ps at ss_cold (code 27) and 342.1 ps at ff_hot (code 5),
where the comparator term was now the larger, 175 ps a crossing, 77 % of it
from the nfet mirror load (`signoff sim signoff/jujrc.toml jitter_low`,
schematic). The phase margin fell from 80 to 68 deg (still far above 45).

**Attempt 4.** The extracted comparators and ramp. The drawn comparator is
slower (td 8.5 ns against 6.0 ns at ff_hot in the low range), so its noise is
integrated over a narrower band, and the estimate at ff_hot fell to 290.1 ps
(scratch run of jitter_low with the layout keys, code 12, before the
capacitor units shrank). With the final core the estimate reads 263.2 ps at tt
(code 18), 232.1 ps at ss_cold (code 25) and 303.7 ps at ff_hot (code 6), under
the 320 ps target at the worst corner (`signoff run signoff/jujrc.toml` on
commit 4f1050c, and the same in the CI run of commit 0128994).

2.3 CI simulation time
----------------------

CI must simulate at most 200 core-minutes so that it lands from a 2-core
machine within its 120 minutes.

**Attempt 1.** One writer of the whole-oscillator deck in benches/blocks.tcl,
trim sessions that save only clk, and a 0.5 ns step in sequence 1 of the
edges bench. Run J simulated 651 core-minutes with other runs sharing the
cores, and a quieter fresh-clone run of the same commit about 472.

**Attempt 2.** reltol 1e-4 in every transient of the whole oscillator with
steps chosen from comparison runs (section 1.9), readings from settled
periods by extrapolation in the trim search, the static bias copy moved out
of the osc bench into the record bench master, the model bench's chain at its
own code only, and a bisection for the comparator's trip point. Run L
simulated 185.1 core-minutes in 2032 s on 8 cores, with SIGNOFF PASS on all
three configurations. The item is met.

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
tt in CI), so the static value may be that of an unsettled node. Open: the
figure is for the record only, and a static run with the latch held in one
phase would give a sound reference.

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

2.2 jitter_low at tt
--------------------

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

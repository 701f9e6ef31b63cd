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

2 Attempts at missed rows
=========================

No row of the specification was missed at the typical corner in the first
cut. Rows that are still pending are listed in signoff/pending with their
reasons.

==========================
jujrc design review record
==========================

1 Scope
=======

The plan was reviewed before any circuit was drawn, by reviewers who saw only
the requirements and the plan (findings DR1 to DR10). The first cut was then
read as netlists and logs, and the changed plan went to a reviewer who had no
part in it (findings R1 to R8). Each finding below names the case that failed,
how serious it is, what the design does about it and the run that covers it.
A run that does not exist yet is named as missing. Figures come from the runs
listed in the README results table. The model and its bench were then
read against the transistor records (findings M1 to M3). The whole
oscillator was then run through enable, disable, range and trim changes
(findings R9 to R13), and a plan for its repair was reviewed (T1 to T5).
The repaired oscillator was reviewed again (findings R14 to R17).

2 Findings on the plan
======================

The table lists the ten findings on the plan in the order in which they were
raised.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 32 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Switched source gates take 0.1 to 0.25 pC from the master's own node at
       every turn-on, so at 16 MHz the mean master current falls by 3 to 5 uA
       of 5 uA.
     - Serious
     - The switched gates sit on vbpsw and vbpsw_high, made by diodes of their
       own units in jujrc_ramp and fed by filtered nfet sinks in jujrc_vtoi.
       The master and every static copy stay on vbp.
     - master_shift_pct of the osc bench, against a static copy of the bias
       in the same transient, at every corner; codes 0, 16 and 31 by
       make records. f_high_trimmed at every corner.
   * - DR2
     - A linear 0.70 to 1.30 R0 string leaves ff_hot fast and ss_cold slow
       outside the trim range.
     - Serious
     - The string spans 33.7 to 67.9 trim units (a span of 2.02), each code
       one trim unit of 1.20 kOhm. The capacitor units and the high-range
       ratio were sized on the extracted core so that the corners sit in the
       middle of the span.
     - trim_low and trim_high print the chosen code at every corner and
       sample; the trim at the crossings by make crossings.
   * - DR3
     - An inverter on the first comparator stage reads tripped at ramp start
       at ff_hot.
     - Serious
     - nfet common-source second stage with a pfet load from vbp, then the
       inverter.
     - comp bench, static_ok at every corner and at the crossings; function at
       every corner.
   * - DR4
     - Floating trips at enable or power-up can set S and R together or leave
       phase A early.
     - Serious
     - A bias-up detector (copy of the master into a res_high_po load) and en
       make ready. Until ready, the reset-dominant latch is held in phase A,
       both gates are at vdd, both capacitors are shorted and clk is low. All
       phase signals come from one latch node.
     - startup bench (settle_us, first_valid_us) at every corner; latch bench
       hold_ok and both_trips_phase at the crossings; osc first_valid figures.
   * - DR5
     - A loop bench of the OTA and converter alone misses range and the real
       bias load.
     - Serious
     - The stability bench loads the loop with jujrc_ramp (source A running)
       and both comparators, with code and range as parameters.
     - stability bench, pm_deg at code 0 and 31, range 0 and 1, every corner
       and the crossings.
   * - DR6
     - Short restarted transients cannot bisect 32 codes at ss_cold.
     - Serious
     - One ngspice session a sample drives the search by pipe (benches/search.tcl):
       the code is predicted from code 16 and the string law, then from a
       line through the codes read, at most six codes, each read from settled
       periods (an extrapolation over three windows of periods, two in a row
       within 2e-4). The corner measurement follows in the same session with
       a mismatch witness before and after.
     - trim_low and trim_high; the wall time of one sample is in the README.
   * - DR7
     - The idle cascode drains its source node, and refilling it shifts the
       ramp start.
     - Minor
     - The cascode is short and wide (W=15, L=0.15), so its node is small and
       it runs in weak inversion.
     - ramp bench, start_loss_low_ns and start_loss_high_ns on the extracted
       ramp at every corner, and tg in the model bench's chain at every
       corner.
   * - DR8
     - Pass and pull-up switches driven by one phase and its inverse overlap
       for about 100 ps.
     - Minor
     - Each gate has its own pass and pull-up; the latch drives them from
       separate non-overlapping signals with an interlock on the other side's
       reset.
     - latch bench, gap_min_ps at the crossings; master_shift_pct.
   * - DR9
     - One comparator tail cannot give both ranges the right current.
     - Minor
     - A switched range leg on each tail and on the second-stage load.
     - comp bench and comp_delay_high on the extracted comparator at every
       corner; osc idd_high_ua.
   * - DR10
     - The comparator noise band read from .noise is too narrow by about a
       third.
     - Minor
     - The estimator integrates the input-referred density up to 1/(2 td),
       with td from the same corner's transient.
     - pytest test_comparator_band_runs_to_half_the_inverse_delay; the jitter
       benches print every term; make jitter-check compares a seeded trrandom
       transient with the estimate.

3 Findings on the first cut
===========================

The table lists the eight findings on the first cut. R1 to R4 came from
reading its netlists and logs, R5 to R8 from the reviewer's short ngspice runs.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 32 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The 15 high-range legs (W=0.95, L=0.5) mirror a diode of W=6, L=1.2
       units, so the ratio runs 9.76 to 8.02 over code at tt and 8.42 to 9.53
       from ss to ff, and f_high_trimmed ends at 14.21 MHz at ss_cold and
       17.29 MHz at ff_hot.
     - Serious
     - Each range's legs copy a gate-bias diode made of their own unit: 2 low
       legs on 8 units (W=3, L=3), 16 high legs on a cascoded diode of 16
       units (W=0.95, L=0.5) fed by 17 sink units. The high-to-low ratio holds
       within 1.5 % over code and corner.
     - ratio bench at codes 0, 16 and 31, every corner (make records);
       f_high_trimmed at every corner and sample.
   * - R2
     - The jitter benches run at code 16, so ff_hot runs at 2.42 MHz, and a
       trimmed ff_hot part reads about 350 to 365 ps, the worst corner.
     - Serious
     - Each jitter bench runs the trim search at 27 C and 1.8 V at its corner
       and prints the code. The charging-current term was lowered from the
       .noise contributions (failure log, section 2.2, attempt 3).
     - jitter_low and jitter_high at every corner at the trimmed code, on
       the extracted comparators and ramp.
   * - R3
     - The osc deck's operating point converges only by the transient
       fallback, so master_shift_pct compares against an unsettled value.
     - Minor
     - A static copy of the bias cells runs in the same transient on its own
       supply and reference, and gives the static master current.
     - master_shift_pct at codes 0, 16 and 31, every corner (make records).
   * - R4
     - make, the README's first command, fails on a fresh machine without
       matplotlib, and CI never runs make.
     - Minor
     - requirements.txt lists the imported packages. .ci/run installs them
       and runs make and make test.
     - .ci/run on a fresh clone with an empty HOME.
   * - R5
     - Long high-range units (W=6, L=1.2) raise the gate charge at each
       turn-on from 0.07 to 0.38 pC and the ramp-start loss from 1.9 to
       9.1 ns, so ss_cold cannot trim.
     - Serious
     - The high range keeps its short unit and gets its own cascoded diode of
       that unit (R1).
     - ramp bench start_loss_high_ns at every corner; master_shift_pct;
       f_high_trimmed.
   * - R6
     - With long legs, hanging the switched gates on vbp stops the
       oscillator, so the planned model fault is no catch.
     - Serious
     - The high range keeps short legs. With the diodes now inside
       jujrc_ramp, the top-cell slip of vbp for vbpsw_high also puts the
       high-range diode on the master node and clk stops in the high range at
       tt, ss_cold and ff_hot (scratch runs of the ramp deck with the slip),
       so the model fault is another top-cell slip: the trim bus reaches the
       converter in reversed bit order (tests/faults/trim_bus_reversed.patch),
       so code 16 sets code 1. The block benches wire the converter's trim
       pins themselves and cannot see it. The faulted oscillator still runs
       and is measured in both ranges: 31.5 / 30.6 % error at ss_cold and
       30.7 / 29.1 % at ff_hot (`signoff sim signoff/jujrc.toml model` on a
       patched copy, low / high range).
     - The fault trim_bus_reversed, aimed at model_high, in every
       `signoff run signoff/jujrc.toml` at every corner.
   * - R7
     - The netlist's capacitance is not the ramp's: 3 % short at tt and 13 %
       short with the cap high.
     - Serious
     - The model bench takes C as I x dt / dV: I from the static sources
       with the converter in place and the ramp held at 0.35 V, dt / dV from
       0.2 to 0.5 V of a ramp driven by the real latch with both extracted
       comparators and the top cell's wire loads attached. At code 16 this
       gives 2.196 pF at tt, 2.453 pF at ss_cold and 1.959 pF at ff_hot in
       the low range, and the kT/C term uses the same value.
     - model_low and model_high at every corner (0.34 / 0.47 % at tt,
       `signoff sim signoff/jujrc.toml model --corner tt`).
   * - R8
     - The diode units drawn beside the legs sat in jujrc_vtoi's schematic,
       and the plan put the MIM bottom plates on the ramp nets.
     - Minor
     - The diode units moved from jujrc_vtoi into jujrc_ramp. Top plates on
       the ramp nets through metal4 stubs and metal5 trunks of equal length,
       bottom plates on vss.
     - LVS of jujrc_ramp in signoff run signoff/ramp.toml.

4 Findings on the model
=======================

The table lists the findings on the model and its bench, raised by reading
the first model records, the bench decks and their logs.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 32 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - td, tg and C measured at code 16 only and held over the trim sweep make
       the model's span too narrow: against the transistor records at tt it
       read +2.8 % at code 0 and -5.7 % at code 31 in the high range.
     - Serious
     - The chain bench runs at codes 0, 16 and 31 (and the bench's code), and
       td, tg and C at the codes between are interpolated linearly in 1/I.
       The start loss is mostly charge, so it follows 1/I, and the effective
       capacitance of the high range rises by 1.8 % from code 0 to code 31.
     - `make model-agreement` (codes 0 and 31, every corner) and the trim
       sweeps of `make model-records`.
   * - M2
     - The reference reaches the cells through 1 kOhm and is loaded by the
       converter, so the comparators see 0.5893 V in the low range and
       0.5922 V in the high range at tt. One vref for both ranges puts 0.5 %
       into one of them.
     - Minor
     - The parameter file carries the reference level of each range, read at
       the comparator's crossing in the chain bench.
     - model_low and model_high.
   * - M3
     - The model bench's current sweep drove the ramp cell's phase pins from
       ideal sources in place of the latch's drivers.
     - Minor
     - The static phases come through kit inverters, as in the ratio bench.
       At tt the 128 currents moved by less than 3e-11 of their value
       (`signoff sim signoff/jujrc.toml model_blocks --corner tt`), so no
       figure moved. The jitter benches' source-noise deck still holds its
       static phases with ideal sources.
     - model_low and model_high.

5 Findings on the whole oscillator
==================================

With every row met, the oscillator was run through what a microcontroller
does to its clock: enable, disable, range and trim changes while running, a
short en pulse and a late or lost reference (tt, code 16, drawn cells
extracted). The table lists the five findings. The before and after figures
are edges bench runs at tt, code 16, on the circuit before and after the
repair (failure log, section 1.8).

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 32 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9
     - En rises in the high range: a 3.0 ns pulse, then half periods up to
       43 % fast for about 1.4 us. vbc was parked at vdd and waited on the
       filtered sink bias, so the master's cascode and the high-range
       diode's cascode were off, the follower pulled vbp to 0.15 V and the
       bias detector asserted on that overcurrent. The first low-range
       period was 13 % fast.
     - Serious
     - vbc is parked at vss while en is low, near its 0.27 V bias, with its
       diode opened so that the park draws no current, and its nfet takes
       the unfiltered reference copy, so the cascodes conduct from the first
       nanosecond. The bias detector copies the master through a
       cascode on vbc, trips near a third of full current and is cleared
       while the core is off. The bias now starts from below and settles
       through the sink filter, so after en rises early periods are slow,
       never fast. The planned bypass of the sink filter was tried with a
       1.5 us timer and not kept, because it passed the loop's settling
       overshoot to the sinks (5.4 % fast at tt, sequence 3).
     - edges_fast_low, edges_fast_high and edges_short_pulse at every corner
       in sequences 1 to 3; first_edge_low and first_edge_high.
   * - R10
     - Range low to high while running: half periods up to 45 % fast for
       about 2 us, because the 17 high-range sinks sat at zero drain voltage
       in the low range and entering saturation kicked vbn.
     - Serious
     - In the low range the sinks conduct through a switch on the inverse of
       range into a dummy diode of the 16 high-range units in one device, so
       their drain stays near its running level.
     - Sequence 1 of the edges bench (edges_fast_high); the planted fault
       range_sinks_starved, which ties that switch off.
   * - R11
     - En falls inside a high pulse and clk falls at once, leaving a cut
       pulse.
     - Minor
     - The latch makes core_en, which stays high after en falls until the
       latch is back in phase A, and the OTA, converter and comparators run
       from it, so the last high pulse is whole. A timer ends a pulse whose
       ramp has stalled (0.94 to 1.18 us in transients of the latch alone);
       no stalled ramp has been simulated in the whole oscillator. A latch on range, transparent while en
       is high, holds the range while en is low, so a change then never
       reaches the last pulse.
     - edges_short_pulse in sequences 1 and 2; the time from en falling to
       park, printed as edges.park_ns.
   * - R12
     - With en low the divider draws 11.0 uA from vref, 11 mV across a 1 kOhm
       source.
     - Minor
     - An nfet of W=20 at the vss end of the divider opens it while the core
       is off. About 30 Ohm against 27 kOhm, so it moves alpha by about
       0.05 %, and its temperature coefficient moves alpha by under 0.02 %
       over -40 to 85 C. The frequency shift is trimmed out.
     - edges.iref_off_ua and edges.idd_off_ua, taken from the transient at
       every corner.
   * - R13
     - Magic's extraction charges about 25 fF of metal4 over metal3 inside
       each MIM unit that the capm plate shields, so the sign-off netlist
       reads about 4 % high in C and silicon would trim about two codes lower.
     - Minor
     - None in the circuit. The trim codes with 100 fF taken out of each
       ramp were recorded at ff_hot and at the two crossings with fast
       transistors and fast passives: code 3 in both ranges, about three
       codes below Magic's netlist, so still inside the span.
     - `make trim-mim` (README, section 4).

6 Findings on the transitions plan
==================================

A first repair planned a synthesised clock controller with a ready count. Its
review changed the plan to the analog repair above, which keeps the
specification's "no control logic". The table lists the five findings.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 32 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - One ready count cannot serve both ranges: at ss_cold only two low-range
       periods fit the first-edge row, while the high range needs about 22.
     - Serious
     - No count. The start-up itself is made free of overshoot, so the first
       edge is not fast.
     - edges rows and first_edge rows at every corner.
   * - T2
     - An asynchronous stop by en cuts the running high pulse, and a row
       window that ends at the en fall cannot see it.
     - Serious
     - The latch stops only in clk's low phase, with a timer for a stalled
       ramp; the edges window runs until clk is parked.
     - edges_short_pulse, sequences 1 and 2.
   * - T3
     - A range change while en is low reaches the core in the wrong place,
       or a period in the wrong range passes a row.
     - Serious
     - Range reaches the cells through the range latch, transparent while en
       is high. Each period is judged against the range on the pin at its
       end, and a period that spans a change against the faster setting.
     - Sequence 2 of the edges bench.
   * - T4
     - With en high while the supply ramps, state that only en resets starts
       at random.
     - Serious
     - The bias-up hold covers the supply ramp; the range latch is
       transparent and the stall timer is reset with en high.
     - Sequence 3 of the edges bench.
   * - T5
     - A controller in every whole-oscillator bench would take CI from 62 to
       more than 110 minutes.
     - Serious
     - No controller: the repair adds 35 transistors to two leaf cells, and the
       edges bench runs as three short sequences in parallel. Every
       transient of the whole oscillator takes reltol 1e-4 with coarser
       steps, frequencies are read from settled periods, the osc bench no
       longer carries a static copy of the bias, and the model bench runs its
       chain at its own code only. CI then simulates 185 core-minutes in
       34 minutes on 8 cores, about 95 minutes on 2.
     - The core-minutes and wall time of run L in the README.

7 Findings on the repaired transitions
=====================================

The repaired oscillator was read again, with runs of a lost and a stepped
reference, the latch bench, the high range's settling and a slow supply ramp.
The table lists the five findings and what has been done about each so far.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 32 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - The high-range frequency was read before the bias had settled (time
       constant about 0.43 us, seven periods), so the high-range codes and
       f_high_trimmed leaned 0.5 to 1.2 % low; default tolerances moved the
       period with the step.
     - Serious
     - Done: every transient of the whole oscillator takes reltol 1e-4; the
       trim search extrapolates over three windows and the osc, model, edges
       and jitter benches read settled periods (failure log, section 1.9).
       Open: the convergence runs at every corner and the settling time to
       within 1 % as a datasheet figure.
     - The old, new and reference runs of run P at tt, ss_cold and ff_hot
       (README, section 2.2); the settling-time figure is missing.
   * - R15
     - The latch bench's own hold and sequence checks read 0 on the repaired
       latch, and no row reads them.
     - Moderate
     - Open: the bench is to follow the repaired disable and state the supply
       level from which the hold must work.
     - Missing; the latch bench at the crossings prints the checks (README,
       section 4).
   * - R16
     - A reference lost or stepped down while running gives runt pulses and
       fast periods, because the comparators take vref directly while the
       charging current follows it through the converter and the sink
       filter.
     - Serious
     - Open: a threshold that follows vref through a low-pass of the same
       time constant, and a bias loss that stops the latch only in clk's low
       phase.
     - Missing: sequence 4 of the edges bench and a -10 % step of vref.
   * - R17
     - The stall timer's pfets (W=0.42, L=20) sat in a kit bin whose Pclm is
       negative at ss, fatal in plain ngspice and simulated without a word
       under ng_nomodcheck; the timer has never run in the whole
       oscillator; the bias detector has no hysteresis.
     - Moderate
     - Done: W=0.5, which passes a plain operating point at tt, ss_cold and
       ff_hot (failure log, section 1.8). Open: the timer timed in the whole
       oscillator, hysteresis on the detector.
     - An operating point of the edges deck without ng_nomodcheck at each
       sign-off corner; the whole-oscillator timing is missing.
   * - R18
     - A slow supply ramp with en high gives fast periods at ss_cold; the
       charging bias lags the supply.
     - Moderate
     - Documented: hold en low until the supply is in range (datasheet,
       section 5.3).
     - No bench runs it.

8 Open points
=============

The drawn wiring costs time at each ramp start. On the extracted ramp the
start loss at tt is 13.5 ns in the low range and 3.75 ns in the high range,
against 8.6 and 2.35 ns on the schematic, mostly from the length of the
full-width interleaved gate and cascode tracks. It is trimmed out at 27 C and
its drift is inside the trimmed rows at every corner, but a two-dimensional
unit array would shorten it. The ramp trunks run in metal5, because one
metal layer cannot route the A B B A over B A A B array without the two ramps
crossing. Magic extracts about 25 fF of metal4 over metal3 inside each MIM
unit that the capm plate should shield, so the extracted ramp reads about 4 %
high, and a part without it would trim about two codes lower.

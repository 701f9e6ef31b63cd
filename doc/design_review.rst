==========================
jujrc design review record
==========================

1 Scope
=======

The plan was reviewed before any circuit was drawn, by reviewers who saw only
the requirements and the plan. Each finding below names the case that failed
in the plan, how serious it is, what the first cut does about it and the run
that covers it. A run that does not exist yet is named as missing. Figures
named here come from the runs listed in the README results table.

2 Findings
==========

The table lists the ten findings in the order in which they were raised.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 32 28

   * - Item
     - Failing case
     - Severity
     - Fix in the first cut
     - Covered by
   * - DR1
     - Switched source gates take 0.1 to 0.25 pC from the master's own node at
       every turn-on, so at 16 MHz the mean master current falls by 3 to 5 uA
       of 5 uA.
     - Serious
     - The switched gates sit on vbpsw, made by its own diode-connected pfet
       branch (8 master units, 16 more in the high range) fed by nfet sinks
       from a copy of the master. The master and every static copy stay on vbp.
     - osc bench, master_shift_pct at every corner, code 16 only (0.10 % at
       tt, 0.29 % at ss_cold, 0.22 % at ff_hot). Its static reference
       comes from an operating point that converges only by the transient
       fallback (failure log, section 1.5). The run at code 0 and 31 does not
       exist yet.
       trim_high at every corner.
   * - DR2
     - A linear 0.70 to 1.30 R0 string leaves ff_hot fast and ss_cold slow
       outside the trim range.
     - Serious
     - The string spans 34.7 to 65.7 units of one res_high_po segment, that is
       0.74 to 1.40 R0 in steps of 0.0213 R0. At tt code 16 gives 1.92 MHz
       and 15.08 MHz, so both ranges trim a few codes above the centre.
     - trim_low and trim_high print the chosen code at every corner and
       sample. The trim-range record at the crossings does not exist yet.
   * - DR3
     - An inverter on the first comparator stage reads tripped at ramp start
       at ff_hot.
     - Serious
     - nfet common-source second stage with a pfet load from vbp, then the
       inverter.
     - comp bench, static_ok at tt, ss_cold and ff_hot (trip low at 0 V and at
       vref - 20 mV, high at vref + 20 mV).
   * - DR4
     - Floating trips at enable or power-up can set S and R together or leave
       phase A early.
     - Serious
     - A bias-up detector (copy of the master into a res_high_po load) and en
       make ready. Until ready, the reset-dominant latch is held in phase A,
       both gates are at vdd, both capacitors are shorted and clk is low. All
       phase signals come from one latch node.
     - startup bench (settle_us, first_valid_us) at every corner; latch bench
       hold_ok and both_trips_phase; osc first_valid figures.
   * - DR5
     - A loop bench of the OTA and converter alone misses range and the real
       bias load.
     - Serious
     - The stability bench loads the loop with jujrc_ramp (source A running)
       and both comparators, with code and range as parameters.
     - stability bench, pm_deg at code 0 and 31, range 0 and 1, every corner.
   * - DR6
     - Short restarted transients cannot bisect 32 codes at ss_cold.
     - Serious
     - One ngspice session a sample drives the search by pipe: the code is
       predicted from code 16 and the string law, then neighbours are tried,
       at most six codes, each read only from two successive periods within
       0.1 %. The corner measurement follows in the same session and the
       master cascode threshold is printed before and after as a witness.
     - trim_low and trim_high. One ss_cold sample is timed in the README.
   * - DR7
     - The idle cascode drains its source node, and refilling it shifts the
       ramp start.
     - Minor
     - The cascode is short and wide (W=15, L=0.15), so its node is small and
       it runs in weak inversion. A first sizing (W=8, L=0.5) lost 2.6 ns at
       the ramp start.
     - The model's ramp simulation that measures tg does not exist yet.
       trim_high at every corner covers its drift indirectly.
   * - DR8
     - Pass and pull-up switches driven by one phase and its inverse overlap
       for about 100 ps.
     - Minor
     - Each gate has its own pass and pull-up; the latch drives them from
       separate non-overlapping signals with an interlock on the other side's
       reset.
     - latch bench, gap_min_ps at every corner (at least 150 ps).
   * - DR9
     - One comparator tail cannot give both ranges the right current.
     - Minor
     - A switched range leg on each tail and on the second-stage load.
     - comp bench, td_high_ns and td_low_ns at every corner; osc idd_high_ua.
   * - DR10
     - The comparator noise band read from .noise is too narrow by about a
       third.
     - Minor
     - The estimator integrates the input-referred density up to 1/(2 td),
       with td from the same corner's transient.
     - pytest test_comparator_band_runs_to_half_the_inverse_delay; the
       jitter benches print every term. The check against a seeded trrandom
       transient does not exist yet.

3 Open points from the first cut
================================

The comparator delay is 2.3 to 2.6 ns in the high range, above the 1.5 ns
block target, so td plus tg exceeds the 2.5 ns of the high-range budget. The
period is trimmed at 27 C, so only its drift over supply and temperature
should reach the frequency rows, and the corner runs confirm that it moves
them by less than 2 %. The high range misses for another reason: its short
legs (L=0.5) do not hold their ratio to the L=1.2 master, which falls from
9.76 at code 0 to 8.02 at code 31 and moves by 13 % between ss and ff, so the
string cannot trim the ss_cold and the ff_hot samples to 16 MHz at 27 C
(failure log, section 2.1). The
gate-bias driver reaches 99 % of the source current about 4 ns after the
phase edge rather than 2 ns, for the same reason: its sink is a fixed current.
Both are recorded in the failure log.

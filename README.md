# jujrc

jujrc is a trimmable RC relaxation oscillator on SKY130 that provides a
microcontroller's system clock: 2 MHz for low-power operation or 16 MHz for full
speed, chosen by the range pin. Two MIM capacitors are charged in turn from the
0 V reset towards the 0.6 V reference by switched-bias pfet current sources. The
idle source has its gate pulled to vdd for the whole idle half period instead of
having its current steered aside, which lowers its low-frequency and RTS noise in
silicon (Low-Frequency Noise Phenomena in Switched MOSFETs, Sections III and
IV-B). ngspice does not model that reduction, so every jitter figure below is a
steady-state estimate from .noise and is never credited with it.

The charging current is a copy of a reference current set by half the reference
over a 5-bit trimmed resistor string, so to first order the frequency depends on
R and C only. Each range's charging legs copy a gate-bias diode built of their
own unit, so the range ratio is a count of identical devices. Trim is chosen
once for each range at 27 C and 1.8 V and held over supply and temperature.

## 1 Block diagram

```
 vref ─┬──────────────────────────────────────────────┬──────────────┐
       │ divider, 1/2                                 │              │
  ┌────▼────────┐ gate ┌───────────────────────────┐  │              │
  │ jujrc_ota   ├─────►│ jujrc_vtoi                │◄─┼── trim4..0   │
  │ Miller OTA  │◄─────┤ follower, trimmed string, │  │              │
  └─────────────┘  fb  │ master, filtered sinks    │  │              │
                       └─────────────┬─────────────┘  │              │
                          vbp, vbc, vbpsw, vbpsw_high │              │
                       ┌─────────────▼─────────────┐  │              │
             range ───►│ jujrc_ramp                │  │              │
                       │ gate-bias diodes, legs,   │  │              │
                       │ switches, 2 x 4 MIM units │  │              │
                       └──────┬─────────────┬──────┘  │              │
                        ramp_a│             │ramp_b   │              │
                       ┌──────▼────┐  ┌─────▼─────┐   │              │
                       │jujrc_comp │  │jujrc_comp │◄──┴──────────────┘
                       └──────┬────┘  └─────┬─────┘
                        trip_a│             │trip_b
                       ┌──────▼─────────────▼──────┐
               en ────►│ jujrc_latch               ├──► clk
                       │ SR latch, phase drivers,  │
                       │ bias-up hold, clk buffer  ├──► phases to jujrc_ramp
                       └───────────────────────────┘
```

The latch also makes core_en and core_range. core_en enables the OTA, the
converter and the comparators and stays high after en falls until clk is
low. core_range is the range pin held while en is low, and it drives the
converter, the ramps and the comparators.

The five leaf cells are xschem schematics in `xschem/`; the top cell
`spice/jujrc.spice` is hand-written SPICE that wires them and carries 10 fF of
estimated wire load on every net between cells. jujrc_comp and jujrc_ramp are
drawn by the scripts in `layout/` and are simulated from their extracted
layouts wherever they appear.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| vref | analog in | 0.6 V reference, up to 1 kOhm source impedance |
| en | in | high runs the oscillator; after en falls the running high pulse completes, then clk is parked low and both capacitors are discharged |
| range | in | low selects 2 MHz, high selects 16 MHz; may change while running, and a change while en is low takes effect at the next enable |
| trim4 .. trim0 | in | frequency trim, frequency rises with the code; may change while running |
| clk | out | CMOS clock; every edge from the first after en rises to the park after en falls is valid |

## 2 Results

Every row below was simulated with jujrc_comp and jujrc_ramp extracted from
their layouts (capacitance only) and jujrc_ota, jujrc_vtoi and jujrc_latch as
schematics with junction areas and wire estimates. That is what "extracted
core" means in the table. The model rows compare the SystemVerilog model,
whose parameters come from block benches on the same netlists, with the whole
transistor oscillator at the same code. The figures come from run J, made on
2026-12-25 on the circuit of commit 39ed695, which holds the repairs of the
transitions (start-up, range change, disable and the divider switch):

- J: `.ci/run` on a fresh clone of commit 39ed695 with ../shared beside it and
  an empty HOME, on this 8-core machine. It ran `make` and `make test` (33
  checks of the model's testbench and 231 pytest cases passed) and
  `signoff run` on comp.toml, jujrc.toml and ramp.toml. Its verdicts and wall
  time are given at the end of this section.
- K: `signoff sim signoff/jujrc.toml edges --at sequence=1,2,3` on the circuit
  before the repairs (commit 8f91fa5, tt) and after them (commit 0a8f72c,
  every corner). These runs give the before and after figures of the failure
  log, section 1.8.

Runs A to H and R, which the records of section 4 name, were made on the
circuit of commit 4f1050c, before the repairs of the transitions.

Trimmed rows cover five fixed-seed mismatch samples at each corner and give
the range over them. The edges rows cover sequences 1 to 3 at each corner.

| Row | Limit | tt | ss_cold | ff_hot | Run | Status |
|---|---|---|---|---|---|---|
| function_typ, function | at least 16 clean periods | 16 | 16 | 16 | J | met |
| f_low_trimmed | 1.9 to 2.1 MHz | 1.976 to 2.009 | 1.976 to 2.018 | 1.959 to 1.978 | J | met |
| f_high_trimmed | 14.72 to 17.28 MHz | 15.99 to 16.16 | 16.05 to 16.42 | 15.45 to 15.56 | J | met |
| duty_low | 45 to 55 % | 49.70 to 50.61 | 49.66 to 50.60 | 49.70 to 50.60 | J | met |
| duty_high | 45 to 55 % | 50.01 to 50.46 | 49.98 to 50.41 | 50.03 to 50.50 | J | met |
| first_edge_low | at most 5 us | 2.07 | 2.36 | 2.23 | J | met |
| first_edge_high | at most 5 us | 1.97 | 2.08 | 1.83 | J | met |
| idd_high | at most 400 uA, tt | 210.0 | 189.9 (record) | 242.9 (record) | J | met |
| jitter_low (steady-state estimate) | at most 400 ps | 269.2 | 237.1 | 309.8 | J | met |
| jitter_low_stretch | at most 100 ps | 269.2 | 237.1 | 309.8 | J | missed, stretch |
| jitter_high_stretch (steady-state estimate) | at most 25 ps | 33.6 | 30.3 | 40.0 | J | missed, stretch |
| model_low (code 16) | at most 1.5 % | 0.37 | 0.18 | 0.53 | J | met |
| model_high (code 16) | at most 1.5 % | 0.59 | 0.74 | 0.27 | J | met |
| vtoi_phase_margin | at least 45 deg | 70.4 to 70.6 | 72.9 to 73.1 | 68.2 to 68.4 | J | met |
| bias_startup | at most 3 us | 0.33 | 0.44 | 0.24 | J | met |
| comp_delay_high | at most 3.5 ns | 3.14 | 3.15 | 2.97 | J | met |
| ramp_skew | at most 10 % | 0.89 to 1.84 | 0.93 to 2.18 | 0.80 to 1.71 | J | met |
| edges_fast_low | at most 5 % | 0.02 to 0.78 | 0.01 to 1.28 | 0.03 to 1.55 | J | met |
| edges_fast_high | at most 8 % | 0.46 to 1.97 | 0.51 to 2.97 | 0.18 to 2.08 | J | met |
| edges_short_pulse | at least 45 % | 48.9 to 49.7 | 48.4 to 49.6 | 48.9 to 49.7 | J | met |

The records below come from the same run.

| Record | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| frequency at code 16, low range (osc) | 1.937 MHz | 1.615 MHz | 2.389 MHz | J |
| frequency at code 16, high range (osc) | 15.41 MHz | 13.00 MHz | 18.60 MHz | J |
| trimmed codes, low range | 16 to 19 | 24 to 27 | 4 to 8 | J |
| trimmed codes, high range | 18 to 19 | 25 to 26 | 6 to 7 | J |
| jitter terms, low range, one half (comparator, source, kT/C) | 115.1, 106.6, 16.6 ps | 95.3, 97.1, 14.2 ps | 140.4, 118.1, 19.3 ps | J |
| jitter bench code, low and high range | 18, 18 | 25, 25 | 6, 5 | J |
| master_shift_pct (DR1), code 16 | 0.0028 % | 0.0028 % | 0.0031 % | J |
| effective ramp capacitance, low range jitter bench | 2.207 pF | 2.441 pF | 2.005 pF | J |
| supply current, low range, code 16 | 113.3 uA | 103.7 uA | 129.8 uA | J |
| model / transistor frequency, code 16, low range | 1.9308 / 1.9381 MHz | 1.6121 / 1.6150 MHz | 2.3761 / 2.3888 MHz | J |
| model / transistor frequency, code 16, high range | 15.660 / 15.569 MHz | 13.380 / 13.282 MHz | 18.747 / 18.696 MHz | J |
| edges: en rising to the first clk edge, sequences 1 to 3 | 0.97 to 1.45 us | 1.11 to 1.64 us | 0.83 to 1.26 us | J |
| edges: en falling to the clk park, sequences 1 to 3 | 16 to 138 ns | 21 to 189 ns | 11 to 89 ns | J |
| edges: supply current with en low, 2.5 to 3 us after the disable | 0.27 uA | 0.20 uA | 1.82 to 1.90 uA | J |
| edges: vref current with en low, 2.5 to 3 us after the disable | 52 to 56 pA | 38 to 42 pA | 91 to 94 pA | J |

The jitter figures are steady-state estimates from .noise on the extracted
comparators and ramp, at the code that the trim search picks at each corner.
They take no credit for the switched biasing. The low-range supply current
includes about 42 uA that the high-range sinks pass into their dummy diode
while the range is low, so that a change to the high range finds them
running. With en low, the divider is open and the vref current is a leakage
of tens of picoamperes.

Four faults are planted, each a patch in tests/faults applied to a copy. The
circuit fault ota_miller_cap removes the OTA's Miller capacitor and
vtoi_phase_margin catches it. trim_bus_reversed connects the trim bus to the
converter in reversed bit order in the top cell, so code 16 sets code 1; the
model's block benches wire the converter themselves and cannot see it, while
the whole oscillator runs about 30 % slow, and model_high catches it.
range_sinks_starved ties off the switch that feeds the high-range sinks into
their dummy diode in the low range, as they were before the repair, and
edges_fast_high catches it in sequence 1 (47.9 % fast at tt in a scratch run
on a patched copy) while the oscillator still runs. The layout fault
ramp_cap_swap is caught by LVS. Run J ran all four: the faults checks read PASS 3 of 3 items passed, 1719 s; PASS 1 of 1 items passed, 4 s (the jujrc line covers ota_miller_cap, trim_bus_reversed and range_sinks_starved, the ramp line ramp_cap_swap).

The plots below show clk and both ramps at tt and code 16 from the typical run
of `make` (tools/plot_osc.py, drawn into build/), and the pins, clk and ramps
through sequence 2 of the edges bench at tt (tools/plot_edges.py on `signoff
sim signoff/jujrc.toml edges --corner tt --at sequence=2` with the circuit of
commit d344d28, before the trip buffers; `make transitions` redraws it).

![clk and both ramps at tt, extracted core](doc/osc_tt.png)

![clk, ramps, en and range through sequence 2 at tt](doc/edges_tt.png)

### 2.1 Where CI's time goes

The table gives, for run J, the simulation runs of each bench and their
core-minutes, taken from the first to the last file written in each run
folder (tools/ci_cost.py on build/signoff). The faults rerun their rows in
copies of the project.

```
group                                    bench             runs  core-min  longest
comp/spec                                comp                 3       2.0      0.8
jujrc.sim.osc/spec                       osc                  1      10.7     10.7
jujrc/faults/ota_miller_cap/run/spec     stability           12       0.3      0.0
jujrc/faults/range_sinks_starved/run/spec edges                9      25.4      3.8
jujrc/faults/trim_bus_reversed/run/spec  model                3      45.4     16.8
jujrc/spec                               edges                9      29.7      4.4
jujrc/spec                               jitter_high          3      25.0      9.1
jujrc/spec                               jitter_low           3      22.6      8.9
jujrc/spec                               model                3      60.6     21.9
jujrc/spec                               osc                  3      50.4     17.7
jujrc/spec                               stability           12       0.3      0.0
jujrc/spec                               startup              3       5.1      1.8
jujrc/spec                               trim_high           15     186.3     15.2
jujrc/spec                               trim_low            15     127.7     10.5
ramp                                     faults               1       0.1      0.1
ramp/spec                                ramp                15      59.2      4.5
total                                                       110     650.8
```

Run J ended with SIGNOFF PASS comp, SIGNOFF PASS jujrc, SIGNOFF PASS ramp,
exit 0, and printed signoff/pending. It took 7222 s (120.4 min) of wall time
on 8 cores, and its 110 simulation runs took 651 core-minutes. The records of
section 4 (make trim-mim and the edges bench at the crossings) shared the
cores with it for about 50 of those minutes, so both figures are somewhat
high. An earlier rehearsal of .ci/run on commit 5bd77cc, on a nearly idle machine,
finished its spec stage in 52 min, where run J took 71 min, so an idle run of
this commit is expected to take about 100 min on 8 cores, close to CI's limit
of 120 min.

That is well over the 200 core-minutes that CI must stay within to land from
a 2-core machine inside its 120 minutes. The trim searches dominate, then the
model bench with its fault, the jitter benches, the edges bench with its fault
and the osc bench. The critical path on 8 cores is the trim searches (30
sessions of 7 to 10 min each) followed by the model bench's fault, whose
slowest run takes about 20 min. This change took the whole-oscillator deck
writer into benches/blocks.tcl, shared by the trim search, the jitter, jitter
check and model benches (the trim search's deck was compared as text with the
earlier one and is identical; the other decks take the same lines and were
not compared); made the trim sessions save only clk
(the codes and frequencies of two samples at ss_cold came out identical, and
the time moved by about 5 %); and ran sequence 1 of the edges bench with a
0.5 ns step. The reduction to 200 core-minutes has not been made, and
signoff/pending lists it. Before this change the whole of `.ci/run` took
3731 s on this machine (run F's repeat on commit 5e70317); its time was not
broken down by bench.

## 3 Layout

jujrc_comp and jujrc_ramp are drawn by one Magic script each, with the kit's
device generators placed and wired at computed coordinates. `make` builds the
GDS into build/gds. The cell areas below are from runs C and D. Area is
reported and does not gate.

| Cell | Area | Matched sets |
|---|---|---|
| jujrc_comp | 1303.1 um2 | input pair A B B A with dummies, tail below; nfet mirror A B B A with dummies |
| jujrc_ramp | 8593.2 um2 | capacitors A B B A over B A A B; low and high unit rows with the diode units at the centre and A and B interleaved about them, dummies at the ends |

The ramp trunks of the capacitor array run in metal5 above metal4 stubs of
equal length, because one metal layer cannot route the array without the two
ramps crossing. Magic extracts about 25 fF of metal4 over metal3 inside each
MIM unit that the capm plate should shield, so the extracted ramp reads about
4 % high. The sign-off netlist is Magic's, and the trim was centred on it.

![jujrc_comp](doc/jujrc_comp.png)

![jujrc_ramp](doc/jujrc_ramp.png)

## 4 Records outside CI

These runs are too long for CI or are records only. Each was run once on the
circuit of commit 4f1050c (later commits leave it unchanged), on 2026-12-24 and
2026-12-25.

**Crossings** (`make crossings`). Each block's shortest bench, with the drawn
cells extracted, at three corners beyond the sign-off set: fast and hot at low
supply (ff, 85 C, 1.7 V, R and C low), slow and cold with fast passives (ss,
-40 C, 1.7 V, R and C low), and fast transistors with slow passives (ff, 85 C,
1.9 V, R and C high). Every block worked and every figure that has a row met
it, so no crossing row is kept open. The trim runs are one nominal sample.

| Bench | Figure | ff 85 C 1.7 V RC low | ss -40 C 1.7 V RC low | ff 85 C 1.9 V RC high |
|---|---|---|---|---|
| stability | phase margin, code 0 and 31, both ranges | 68.8 to 69.0 deg | 67.3 to 67.7 deg | 73.6 to 73.8 deg |
| comp | td high / low range, static levels | 3.04 / 9.72 ns, ok | 3.15 / 10.89 ns, ok | 2.97 / 9.51 ns, ok |
| latch | least non-overlap, hold, sequence | 238 ps, ok, ok | 377 ps, ok, ok | 188 ps, ok, ok |
| startup | bias settled | 0.74 us | 0.81 us | 0.63 us |
| ramp | skew, code 16 nominal | 0.07 % | 0.69 % | 1.27 % |
| trim_low | code, frequency at the crossing | 6, 1.944 MHz | 2, 2.002 MHz | 28, 1.992 MHz |
| trim_high | code, frequency at the crossing | 5, 15.31 MHz | 2, 16.16 MHz | 27, 15.78 MHz |

The passives-against-transistors crossings use codes 2 and 28, so the trim
span keeps only a few codes in hand for mismatch there.

On the repaired circuit (commit 39ed695) the edges bench was run at the
crossings with `signoff sim benches/crossings.toml edges --at
sequence=1,2,3`, and the run was stopped part way so that the CI run of
section 2 had the cores. The table gives the worst figure over sequences 1
to 3 where all three ran.

| Crossing | fast_low_pct | fast_high_pct | short_pulse_pct |
|---|---|---|---|
| ff, 85 C, 1.7 V, R and C low | 1.17 % | 2.35 % | 48.6 % |
| ss, -40 C, 1.7 V, R and C low | 1.02 % | 2.09 % | 48.5 % |

At ff, 85 C, 1.9 V with R and C high, sequence 1 gave no figure: the
low-range period there is about 0.75 us, so the 3 us stretch at code 15 held
fewer than the four periods that the measurement needs for a settled
reference. Sequences 2 and 3 there, the edges bench at the two new crossings
(ss, 85 C, 1.9 V, R and C high, and ff, -40 C, 1.7 V, R and C low) and the
short benches and trims at those two crossings were not run on the repaired
circuit; signoff/pending lists them.

**Trim without the double-counted MIM charge** (`make trim-mim`, finding
R13, on commit 39ed695). Magic's extraction charges about 25 fF of metal4
over metal3 inside each MIM unit, which the capm plate shields in silicon.
The record takes 100 fF out of each ramp with a negative capacitor in a copy
of the top cell and runs the trim search at ff_hot and at the two crossings
with fast transistors and fast passives, one nominal sample each. The code
is chosen at 27 C and 1.8 V, so all three corners trim to the same code.

| Corner | Low range: code, frequency | High range: code, frequency |
|---|---|---|
| ff_hot (ff, 85 C, 1.9 V, R and C low) | 3, 1.964 MHz | 3, 15.49 MHz |
| ff, 85 C, 1.7 V, R and C low | 3, 1.939 MHz | 3, 15.19 MHz |
| ff, -40 C, 1.7 V, R and C low | 3, 1.986 MHz | 3, 15.98 MHz |

With Magic's netlist the same corner trims to codes 4 to 8 (low) and 6 to 7
(high) over the five samples of run J, so silicon would sit about three codes
lower, still inside 0 to 31 but with only about three codes in hand for
mismatch at the fast corner.

**Codes 0, 16 and 31** (`make records`). The high-to-low current ratio and the
master shift of DR1 at each corner.

| Record | Code | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| high-to-low source current ratio | 0 / 16 / 31 | 9.607 / 9.603 / 9.620 | 9.620 / 9.631 / 9.740 | 9.620 / 9.611 / 9.610 |
| master_shift_pct, high range | 0 / 16 / 31 | 0.0007 / 0.0018 / 0.0021 % | 0.0000 / 0.0011 / 0.0016 % | 0.0011 / 0.0014 / 0.0023 % |
| frequency, low range | 0 / 16 / 31 | 1.449 / 1.937 / 2.814 MHz | 1.208 / 1.621 / 2.330 MHz | 1.790 / 2.386 / 3.453 MHz |
| frequency, high range | 0 / 16 / 31 | 12.06 / 15.67 / 22.05 MHz | 10.42 / 13.46 / 18.94 MHz | 14.39 / 18.75 / 26.33 MHz |

The osc runs at code 0 were made after the low range was lengthened below
code 16 (commit 6134c8f). At ss_cold and code 0 the high range gave 15
clean periods of 16, because its period was still rising by 0.1 % a period
at the end of the 4 us run. No trimmed part runs there (ss_cold trims to codes
24 to 27). The high range settles with the time constant of the reference
filter (about 0.7 us), so at tt and code 16 the period is still 0.3 % short of
its final value 2.5 us after en.

**Seeded-noise check of the jitter estimate** (`make jitter-check`, DR10). One
low-range transient at tt (code 18, extracted core, reltol 1e-4) with seeded
trrandom sources: a held Gaussian source on each comparator's reference input,
held for td (9.25 ns) with the rms of the comparator term times the slope, and
a white current on each ramp with the density that gives the source term. The
sources were measured in the run (218.4 ps expected from them against 218.1 ps
from the printed terms). Over 305 clean periods (standard error of the rms
4.1 %) the period jitter was 179.5 ps against the expected 218.1 ps for
independent halves, a ratio of 0.82 +/- 0.03. The noise-free floor was 3.0 ps.
The estimator's own figure, with kT/C and the charging-current terms fully
correlated, is 263.2 ps. The shortfall is not an error in the estimator's
arithmetic. It is probably the comparator, which averages the held reference
noise over its own delay rather than passing its full rms, so the estimate
errs on the safe side. That split was not proven: runs with the comparator
sources alone and with the source noise alone were not made. The run took
55 min of wall time.

**Model against transistors at codes 0 and 31** (`make model-agreement`, run
G, on the code of commit c191f21). It runs the model bench at codes 0 and 31
at every corner. The table gives the frequency error of the model in the low
and high range. The specification's limit is 1.5 %, which CI holds at code 16.

| Code | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0 | 0.30 / 0.62 % | 0.16 / 0.63 % | 0.51 / 0.43 % |
| 31 | 0.35 / 0.28 % | 0.16 / 0.80 % | 0.54 / 0.03 % |

**Records on the model** (`make model-records`, run H, on the code of commit
c191f21).
The target runs the block benches alone (bench model_blocks) at code 16 at
every corner and at code 18 over -40, 27 and 85 C and 1.7, 1.8 and 1.9 V at
tt, the model bench with its transistor runs at the four ends of that span,
and then `tools/model_records.py` on the parameter files. Its text records
are written to build/records/model_trim.txt, model_drift.txt and
model_accumulated.txt, and its plots to doc/.

| Record | Figure |
|---|---|
| trim sweep, low range | monotonic at every corner, largest step 2.90 to 3.04 %, nominal codes 18 (tt), 25 (ss_cold), 7 (ff_hot) |
| trim sweep, high range | monotonic at every corner, largest step 2.78 to 2.81 %, nominal codes 17 (tt), 24 (ss_cold), 7 (ff_hot) |
| drift at code 18, tt, -40 to 85 C, 1.7 to 1.9 V | low range -2.0 to +1.3 %, high range -3.6 to +3.1 % |
| model against transistors at the four ends of that span | low range -0.38 to -0.25 %, high range +0.31 to +0.62 % |
| accumulated jitter, code 16, 20 seeds, 10^4 / 10^6 periods, low range | 30.2 / 211.8 ns (tt), 33.2 / 230.2 ns (ss_cold), 26.5 / 187.7 ns (ff_hot); 0.75 to 1.10 times the sqrt(N) expectation |
| accumulated jitter, code 16, 20 seeds, 10^4 / 10^6 periods, high range | 3.74 / 25.8 ns (tt), 4.06 / 27.5 ns (ss_cold), 3.35 / 23.2 ns (ff_hot) |

The model's trim sweep at codes 0 and 31 lies within 0.80 % of the whole
transistor oscillator of run G at every corner (worst: ss_cold, high range,
code 31). The accumulated jitter grows as the square root of the number of
periods because the model draws independent deviates for every half period. It checks the model's generator and its
bookkeeping, not the low-frequency noise of the silicon, which the model does
not carry from period to period.

![model trim sweep](doc/model_trim.png)

![model drift at code 18, tt](doc/model_drift.png)

![model accumulated jitter](doc/model_accumulated.png)

## 5 Logic

jujrc has no control logic. range and trim are static pins and the latch is a
transistor cell, so the sign-off flow's logic rows (a self-checking logic
bench, a reset test in Icarus that fails on any unknown output, the kit's
OpenROAD flow with its slack at slow and fast corners, and a planted logic
fault) do not apply. The model's self-checking bench (`make model-test`,
model/jujrc_model_tb.sv) checks the model's known answers, not logic.

## 6 Set-up

```
make          # netlists, layouts, then the oscillator at typical (build/osc_tt.png)
make test     # pytest, then signoff run on every configuration in signoff/
make crossings      # each block's shortest bench and the edges bench at the crossing corners
make trim-mim       # trim codes without the double-counted MIM charge
make transitions    # edges bench sequence 2 at tt, plotted into doc/edges_tt.png
make records        # current ratios and master shift at codes 0, 16 and 31
make jitter-check   # seeded-noise transient against the low-range estimate
make model-test     # known answers of the SystemVerilog model (also run by make test)
make model-agreement  # model against transistors at codes 0 and 31, every corner
make model-records  # trim sweeps, drift and accumulated jitter on the model
```

The project needs ngspice 45, xschem, Magic, netgen, KLayout, the sky130A PDK
under `$PDK_ROOT`, tclsh, Icarus Verilog (iverilog -g2012), python3 with the packages of `requirements.txt`
(`.ci/run` installs them), and `signoff`, the sign-off command installed on the
design machines. signoff runs the benches at every corner, checks DRC, LVS and
extraction of the drawn cells, and holds each figure to the specification;
only a last line of `SIGNOFF PASS` is signed off. Items not met yet are listed,
with their reasons, in `signoff/pending`, which CI prints.

## 7 Contents

| Path | Contents |
|---|---|
| `xschem/` | leaf schematics and symbols: jujrc_ota, jujrc_vtoi, jujrc_ramp, jujrc_comp, jujrc_latch |
| `spice/jujrc.spice` | top cell |
| `layout/` | Magic scripts of the drawn cells |
| `benches/` | ngspice decks and Tcl command benches (the model bench is `model.tcl`, the transitions bench `edges.sp`); `*_post.py` turn waveforms into figures; `crossings.toml` holds the crossing corners |
| `model/` | SystemVerilog model, its command-line top and its self-checking bench |
| `python/jujrc/` | jitter estimator, clock measurements, the edges measurement of the transitions and the model's parameter files and figures (product code, tested in `tests/`) |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `tests/` | pytest cases, inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `tools/` | plots of the typical run, the transitions and the layouts, records of the model, core-minutes of the run folders (ci_cost.py) |
| `doc/` | datasheet, design review record, failure log, plots |

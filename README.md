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
transistor oscillator at the same code. The runs were made on 2026-12-24 and
2026-12-25 on the circuit of commit 4f1050c, which later commits leave
unchanged:

- A: `signoff run signoff/jujrc.toml` (SIGNOFF OPEN, 39 min on 8 cores with
  other work running; open only model_low and model_high, and the stretch row
  jitter_high_stretch gave no value at tt because of a bench failure fixed in
  commit 5d8379c).
- B: `signoff sim signoff/jujrc.toml jitter_low jitter_high` on commit 5d8379c.
- C: `signoff run signoff/comp.toml` (SIGNOFF PASS).
- D: `signoff run signoff/ramp.toml` (SIGNOFF PASS; the locked row takes its
  five mismatch samples at tt).
- E: `signoff sim signoff/ramp.toml ramp --corner ss_cold,ff_hot --samples 5`,
  for the record.
- F: `.ci/run` on a fresh clone of commit c191f21 with an empty HOME, which
  adds the model bench and the low-range supply current (SIGNOFF PASS on all
  three configurations).
- G: `make model-agreement`, the model bench at codes 0 and 31.
- H: `make model-records`, the records of section 4 that run on the model.

Trimmed rows cover five fixed-seed mismatch samples at each corner and give the
range over them.

| Row | Limit | tt | ss_cold | ff_hot | Run | Status |
|---|---|---|---|---|---|---|
| function_typ, function | at least 16 clean periods | 16 | 16 | 16 | A, F | met |
| f_low_trimmed | 1.9 to 2.1 MHz | 2.008 to 2.019 | 1.967 to 2.013 | 1.963 to 1.987 | A, F | met |
| f_high_trimmed | 14.72 to 17.28 MHz | 15.90 to 16.12 | 16.38 to 16.68 | 15.47 to 15.82 | A, F | met |
| duty_low | 45 to 55 % | 49.45 to 50.77 | 49.46 to 50.80 | 49.39 to 50.77 | A, F | met |
| duty_high | 45 to 55 % | 50.31 to 51.15 | 50.40 to 51.20 | 50.22 to 51.14 | A, F | met |
| first_edge_low | at most 5 us | 1.79 | 1.54 | 1.12 | A, F | met |
| first_edge_high | at most 5 us | 1.47 | 1.69 | 1.23 | A, F | met |
| idd_high | at most 400 uA, tt | 211.2 | 193.6 (record) | 242.1 (record) | A, F | met |
| jitter_low (steady-state estimate) | at most 400 ps | 263.2 | 232.1 | 303.7 | A, B, F | met |
| jitter_low_stretch | at most 100 ps | 263.2 | 232.1 | 303.7 | A, B, F | missed, stretch |
| jitter_high_stretch (steady-state estimate) | at most 25 ps | 31.1 | 27.5 | 37.3 | B, F | missed, stretch |
| model_low (code 16) | at most 1.5 % | 0.34 | 0.15 | 0.49 | F | met |
| model_high (code 16) | at most 1.5 % | 0.47 | 0.59 | 0.14 | F | met |
| vtoi_phase_margin | at least 45 deg | 70.4 to 70.6 | 72.9 to 73.1 | 68.2 to 68.5 | A, F | met |
| bias_startup | at most 3 us | 0.72 | 0.98 | 0.53 | A, F | met |
| comp_delay_high | at most 3.5 ns | 3.14 | 3.15 | 2.97 | C, F | met |
| ramp_skew | at most 10 % | 2.18 to 5.71 | 2.60 to 6.51 (record) | 1.53 to 4.28 (record) | D, E, F | met |

The records below come from the same runs. Where F is named, the CI run gave
the same figures.

| Record | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| frequency at code 16, low range | 1.937 MHz | 1.621 MHz | 2.386 MHz | A (osc) |
| frequency at code 16, high range | 15.67 MHz | 13.46 MHz | 18.75 MHz | A (osc) |
| trimmed codes, low range | 16 to 20 | 24 to 27 | 4 to 9 | A |
| trimmed codes, high range | 16 to 19 | 24 to 27 | 4 to 8 | A |
| jitter terms, low range, one half (comparator, source, kT/C) | 114.9, 102.9, 16.6 ps | 95.1, 94.0, 14.2 ps | 140.2, 114.2, 19.3 ps | B |
| jitter bench code, low and high range | 18, 18 | 25, 25 | 6, 5 | B |
| master_shift_pct (DR1), code 16 | 0.0018 % | 0.0011 % | 0.0014 % | A (osc) |
| effective ramp capacitance, low range bench | 2.207 pF | 2.441 pF | 2.005 pF | B |
| ramp start loss, low range, code 16, 5 samples | 13.1 to 14.0 ns | 13.0 to 14.1 ns | 13.3 to 14.2 ns | D, E |
| ramp start loss, high range, code 16, 5 samples | 3.53 to 3.68 ns | 3.41 to 3.54 ns | 3.39 to 3.64 ns | D, E |
| supply current, low range, code 16 | 65.9 uA | 60.0 uA | 76.7 uA | F (osc) |
| model / transistor frequency, code 16, low range | 1.9297 / 1.9363 MHz | 1.6119 / 1.6143 MHz | 2.3750 / 2.3867 MHz | F (model) |
| model / transistor frequency, code 16, high range | 15.680 / 15.607 MHz | 13.407 / 13.329 MHz | 18.751 / 18.724 MHz | F (model) |
| effective ramp capacitance at code 16, low / high range, side a | 2.196 / 2.200 pF | 2.453 / 2.446 pF | 1.959 / 2.004 pF | H (model_blocks) |

The jitter figures are steady-state estimates from .noise on the extracted
comparators and ramp, at the code that the trim search picks at each corner.
They take no credit for the switched biasing. The planted circuit fault
ota_miller_cap (tests/faults) runs in every `signoff run` of
signoff/jujrc.toml and was caught by vtoi_phase_margin in runs A and F. The
second circuit fault, trim_bus_reversed, connects the trim bus to the
converter in reversed bit order in the top cell, so code 16 sets code 1. The
model's block benches wire the converter themselves and cannot see it, while
the whole oscillator runs about 30 % slow, and model_high caught it in run F
(29.1 to 30.6 % at the three corners). The planted layout fault ramp_cap_swap was caught by LVS in
run D.

One trim sample takes about 6 to 7 min of one core with the extracted core
(trim_low at ss_cold, 393 s; trim_high at ss_cold, 409 s, in run A).

The plot below shows clk and both ramps at tt and code 16 from the osc run at
tt of run A (tools/plot_osc.py; `make` draws the same plot into build/).

![clk and both ramps at tt, extracted core](doc/osc_tt.png)

Run F is the whole of `.ci/run` on a fresh clone of commit c191f21 with
../shared beside it and an empty HOME, on this 8-core machine. It ran `make`
and `make test` (33 checks of the model's testbench and 189 pytest cases
passed) and ended SIGNOFF PASS on signoff/comp.toml, signoff/jujrc.toml and
signoff/ramp.toml. Both circuit faults were caught (ota_miller_cap by
vtoi_phase_margin, trim_bus_reversed by model_high) and the layout fault by
LVS. The figures of runs A to D came out the same. It took 4428 s (73.8 min),
with the model records of run H sharing the cores for its first 45 min. That
is well over the 30 minutes that CI aims at: the 30 trim searches and the
model bench with its fault runs at three corners dominate. The stretch rows
jitter_low_stretch and jitter_high_stretch were printed as missed and gate
nothing. signoff/pending then held one row for the model records, which ran
in run H, so the file is now empty. `.ci/run` was then repeated on a fresh
clone of commit 5e70317, which changes only documents and empties
signoff/pending, on the idle machine: exit 0, SIGNOFF PASS on all three
configurations, every fault caught, the same figures, 3731 s (62.2 min).
Commit 64aa771 then feeds the static phases of the model bench's current
sweep through kit inverters and adds the generator of the model's test
cases. The currents at tt moved by less than 3e-11 of their value
(`signoff sim signoff/jujrc.toml model_blocks --corner tt`), and `make
model-test` and the pytest cases passed on a fresh clone, but the whole of
`.ci/run` was not repeated after it.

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

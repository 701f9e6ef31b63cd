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
| clk | out | CMOS clock; every edge from the first after en rises with the supply in range to the park after en falls is valid (datasheet, section 5.3) |

## 2 Results

Every row below was simulated with jujrc_comp and jujrc_ramp extracted from
their layouts (capacitance only) and jujrc_ota, jujrc_vtoi and jujrc_latch as
schematics with junction areas and wire estimates. That is what "extracted
core" means in the table. The model rows compare the SystemVerilog model,
whose parameters come from block benches on the same netlists, with the whole
transistor oscillator at the same code. The figures come from run S, made on
2026-12-25 on the circuit of commit 86f49a7 (the repairs of the transitions,
with the stall timer's pfets widened out of a kit bin that fails the model
check at ss) with benches that read every frequency from settled periods:

- S: `.ci/run` on a fresh clone of commit 86f49a7 with ../shared beside it and
  an empty HOME, on this 8-core machine with nothing else running. It ran
  `make` and `make test` (33 checks of the model's testbench and 233 pytest
  cases passed) and `signoff run` on comp.toml, jujrc.toml and ramp.toml.
  Its verdicts and time are given at the end of this section.
- L: the same on commit fd69983, on the circuit of commit 39ed695, before
  the stall timer's pfets were widened. Its figures differ from run S only
  in the last digit shown of a few edges figures, the high-range duty cycle
  at ff_hot and the supply current with en low at ss_cold and ff_hot.
- Q: the same on commit d589ebf (the startup bench's count of clk edges and
  documents since fd69983), with the circuit of run L. It gave the same worst
  figure of every row of jujrc.toml as run L.
- J: the same on commit 39ed695, with the earlier benches.
- K: `signoff sim signoff/jujrc.toml edges --at sequence=1,2,3` on the circuit
  before the repairs (commit 8f91fa5, tt) and after them (commit 0a8f72c,
  every corner). These runs give the before and after figures of the failure
  log, section 1.8.
- M: `signoff sim signoff/jujrc.toml master` at every corner and `make
  transitions`, on commit fd69983.
- N: `make crossings` and `make trim-mim` on commit fd69983 (section 4).
- P: the comparison runs of the old and new bench settings (section 2.2).

Runs A to H and R, which the records of section 4 name, were made on the
circuit of commit 4f1050c, before the repairs of the transitions.

Trimmed rows cover five fixed-seed mismatch samples at each corner and give
the range over them. The edges rows cover sequences 1 to 3 at each corner.

| Row | Limit | tt | ss_cold | ff_hot | Run | Status |
|---|---|---|---|---|---|---|
| function_typ, function | at least 16 clean periods | 16 | 16 | 16 | S | met |
| f_low_trimmed | 1.9 to 2.1 MHz | 1.976 to 2.010 | 1.977 to 2.019 | 1.959 to 1.978 | S | met |
| f_high_trimmed | 14.72 to 17.28 MHz | 15.91 to 16.16 | 16.08 to 16.29 | 15.56 to 15.67 | S | met |
| duty_low | 45 to 55 % | 49.77 to 50.64 | 49.74 to 50.69 | 49.77 to 50.66 | S | met |
| duty_high | 45 to 55 % | 50.00 to 50.44 | 49.98 to 50.42 | 50.01 to 50.49 | S | met |
| first_edge_low | at most 5 us | 2.07 | 2.37 | 2.24 | S | met |
| first_edge_high | at most 5 us | 2.04 | 2.16 | 1.83 | S | met |
| idd_high | at most 400 uA, tt | 211.5 | 192.8 (record) | 243.4 (record) | S | met |
| jitter_low (steady-state estimate) | at most 400 ps | 270.8 | 238.4 | 313.8 | S | met |
| jitter_low_stretch | at most 100 ps | 270.8 | 238.4 | 313.8 | S | missed, stretch |
| jitter_high_stretch (steady-state estimate) | at most 25 ps | 33.0 | 28.6 | 37.6 | S | missed, stretch |
| model_low (code 16) | at most 1.5 % | 0.24 | 0.13 | 0.40 | S | met |
| model_high (code 16) | at most 1.5 % | 0.52 | 0.68 | 0.21 | S | met |
| vtoi_phase_margin | at least 45 deg | 70.4 to 70.6 | 72.9 to 73.1 | 68.2 to 68.4 | S | met |
| bias_startup | at most 3 us | 0.33 | 0.44 | 0.24 | S | met |
| comp_delay_high | at most 3.5 ns | 3.14 | 3.15 | 2.97 | S | met |
| ramp_skew | at most 10 % | 0.88 to 1.87 | 0.90 to 2.17 | 0.81 to 1.68 | S | met |
| edges_fast_low | at most 5 % | 0.01 to 1.37 | 0.01 to 1.25 | 0.02 to 1.46 | S | met |
| edges_fast_high | at most 8 % | 0.05 to 1.96 | 0.05 to 2.14 | 0.01 to 1.98 | S | met |
| edges_short_pulse | at least 45 % | 48.9 to 49.9 | 48.8 to 49.9 | 48.9 to 49.8 | S | met |

The records below come from the same run, except the master shift.

| Record | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| frequency at code 16, low range (osc) | 1.935 MHz | 1.614 MHz | 2.385 MHz | S |
| frequency at code 16, high range (osc) | 15.60 MHz | 13.30 MHz | 18.73 MHz | S |
| trimmed codes, low range | 16 to 19 | 24 to 27 | 4 to 8 | S |
| trimmed codes, high range | 17 to 19 | 25 to 26 | 6 to 7 | S |
| jitter terms, low range, one half (comparator, source, kT/C) | 115.7, 107.0, 16.6 ps | 95.7, 97.5, 14.3 ps | 141.8, 119.3, 19.5 ps | S |
| jitter bench code, low and high range | 18, 17 | 25, 25 | 6, 6 | S |
| master_shift_pct (DR1), code 16, high range | 0.0025 % | 0.0013 % | 0.0023 % | M |
| effective ramp capacitance, low range jitter bench | 2.207 pF | 2.441 pF | 2.005 pF | S |
| supply current, low range, code 16 | 113.2 uA | 103.7 uA | 129.5 uA | S |
| model / transistor frequency, code 16, low range | 1.9307 / 1.9354 MHz | 1.6124 / 1.6145 MHz | 2.3758 / 2.3853 MHz | S |
| model / transistor frequency, code 16, high range | 15.675 / 15.594 MHz | 13.397 / 13.307 MHz | 18.766 / 18.727 MHz | S |
| edges: en rising to the first clk edge, sequences 1 to 3 | 0.96 to 1.44 us | 1.11 to 1.64 us | 0.83 to 1.25 us | S |
| edges: en falling to the clk park, sequences 1 to 3 | 17 to 138 ns | 22 to 189 ns | 11 to 89 ns | S |
| edges: supply current with en low, 2.5 to 3 us after the disable | 0.27 uA | 0.22 to 0.23 uA | 1.80 to 1.88 uA | S |
| edges: vref current with en low, 2.5 to 3 us after the disable | 52 to 56 pA | 38 to 42 pA | 91 to 95 pA | S |

The jitter figures are steady-state estimates from .noise on the extracted
comparators and ramp, at the code that the trim search picks at each corner.
They take no credit for the switched biasing. The low-range supply current
includes about 42 uA that the high-range sinks pass into their dummy diode
while the range is low, so that a change to the high range finds them
running. With en low, the divider is open and the vref current is a leakage
of tens of picoamperes. The master shift compares the master current of the
running oscillator with a static copy of the bias cells. It comes from the
record bench master (run M), because the static copy made every step of the osc bench about 1.6
times slower.

Four faults are planted, each a patch in tests/faults applied to a copy. The
circuit fault ota_miller_cap removes the OTA's Miller capacitor and
vtoi_phase_margin catches it. trim_bus_reversed connects the trim bus to the
converter in reversed bit order in the top cell, so code 16 sets code 1; the
model's block benches wire the converter themselves and cannot see it, while
the whole oscillator runs about 30 % slow, and model_high catches it.
range_sinks_starved ties off the switch that feeds the high-range sinks into
their dummy diode in the low range, as they were before the repair, and
edges_fast_high catches it in sequence 1 (47.2 % fast at tt in a run P on a
patched copy) while the oscillator still runs. The layout fault
ramp_cap_swap is caught by LVS. Run S ran all four: the faults checks read
PASS 3 of 3 items passed, 551 s, for jujrc (ota_miller_cap,
trim_bus_reversed and range_sinks_starved) and PASS 1 of 1 items passed, 3 s,
for ramp (ramp_cap_swap).

The plots below show clk and both ramps at tt and code 16 from the typical run
of `make` in run L (tools/plot_osc.py), and the pins, clk and ramps through
sequence 2 of the edges bench at tt (`make transitions`, run M).

![clk and both ramps at tt, extracted core](doc/osc_tt.png)

![clk, ramps, en and range through sequence 2 at tt](doc/edges_tt.png)

### 2.1 Where CI's time goes

The tables give the simulation runs of each bench and their core-minutes,
taken from the first to the last file written in each run folder
(tools/ci_cost.py on build/signoff). The faults rerun their rows in copies of
the project. Before this change, run J gave the following.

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

Run J took 7222 s of wall time on 8 cores, and the records of section 4 shared
the cores with it for about 50 of those minutes, so both figures read high; a
fresh-clone run of the same commit on a quieter machine simulated about 472
core-minutes in about 90 minutes. The trim searches dominated (30 sessions
of 7 to 10 minutes), then the model bench and its fault, whose slowest run of
about 20 minutes sat on the critical path after the trim searches.

After the change, run L gave the following.

```
group                                    bench             runs  core-min  longest
comp/spec                                comp                 3       1.3      0.5
jujrc.sim.osc/spec                       osc                  1       2.9      2.9
jujrc/faults/ota_miller_cap/run/spec     stability           12       0.3      0.0
jujrc/faults/range_sinks_starved/run/spec edges                9      17.0      2.3
jujrc/faults/trim_bus_reversed/run/spec  model                3      11.5      3.9
jujrc/spec                               edges                9      20.0      2.7
jujrc/spec                               jitter_high          3      11.7      4.5
jujrc/spec                               jitter_low           3       3.0      1.2
jujrc/spec                               model                3      15.4      5.3
jujrc/spec                               osc                  3       9.2      3.5
jujrc/spec                               stability           12       0.2      0.0
jujrc/spec                               startup              3       3.1      1.3
jujrc/spec                               trim_high           15      56.3      4.9
jujrc/spec                               trim_low            15      13.1      1.1
ramp                                     faults               1       0.0      0.0
ramp/spec                                ramp                15      19.8      1.5
total                                                       110     185.1
```

Run L ended with SIGNOFF PASS comp, SIGNOFF PASS jujrc, SIGNOFF PASS ramp,
exit 0, and printed signoff/pending. It took 2032 s (33.9 min) of wall time on
8 cores with nothing else running, and its 110 simulation runs took 185.1
core-minutes, within the 200 that let CI land from a 2-core machine. On 2
cores the simulations alone take about 93 minutes. The other steps of
`.ci/run` add little: netlists and layouts about 5 s, pytest about 14 s, and
DRC, LVS and extraction a few seconds each. No run is longer than 5.3 minutes, so on 8 cores the critical path
is the spec stage of jujrc.toml (1083 s) followed by its faults (549 s). The
trim_high sessions remain the largest item (56 core-minutes), because each
needs two start-ups of the high range, one at 27 C and one at the corner.

Run Q, on commit d589ebf, took 1968 s (32.8 min) of wall time on the same
idle machine and 180.4 core-minutes in 110 runs (tools/ci_cost.py on its
build/signoff). Run S, the closing run on commit 86f49a7, took 2005 s
(33.4 min) and 182.7 core-minutes in 110 runs: trim_high 55.1, ramp 18.9,
edges 18.6 and its fault 17.1, model 14.5 and its fault 11.6, trim_low 14.4,
jitter_high 11.9, osc 9.8 and 3.1 for the typical run, jitter_low 3.1,
startup 2.9, comp 1.4, the stability bench and its fault 0.4. Its jujrc spec
stage took 1048 s and its faults 551 s.

### 2.2 Transient settings and their check

Every transient of the whole oscillator now runs with reltol 1e-4, where the
period hardly moves with the maximum step, and the frequencies that rows read
come from settled periods. Each change was first run against the old setting
at tt, ss_cold and ff_hot (samples 1 and 2 where the row has samples; signoff
takes no single sample), and where the two differed by more than the allowed
amount (0.05 % and the same code for a trimmed frequency, a tenth of the
margin for other figures) a reference run with a finer step and a long
settling decided between them. These comparison runs (run P) were made with
`signoff sim` on the benches of commit 36afb55 (old) and of commits fb8c229 to
b471697 (new) while other runs shared the cores. The settings are given below.

| Bench | Maximum step, low / high range | Reading |
|---|---|---|
| trim_low, trim_high | 2 ns / 0.25 ns | extrapolated over three windows of 1 (low) or 4 (high) periods, two successive extrapolations within 2e-4 |
| jitter_low, jitter_high | as the trim search | slopes and delays over the last three periods of the settled corner reading |
| model | 2 ns / 0.5 ns (chain 0.5 / 0.25 ns) | 4 (low) or 8 (high) periods from 5 us after en, halves within 0.05 % |
| osc | 2 ns / 1 ns | last 16 periods of 15 us (low) and 6 us (high) |
| edges | 1 ns | low-range stretches held for six clk rising edges, high-range 3.9 us after en or 1.8 us after a change |
| ramp | 2 ns / 1 ns | as before |
| startup | 2 ns | as before |

The trim search at samples 1 and 2 (code, frequency in MHz) is compared
below. The old high-range readings were taken before the bias had settled.

| Bench, corner | Old | New | Reference |
|---|---|---|---|
| trim_high, tt | 18, 15.9939 / 19, 16.0995 | 18, 16.1013 / 18, 15.9061 | 18, 16.101 / 18, 15.9067 |
| trim_high, ss_cold | 26, 16.4163 / 26, 16.1975 | 25, 16.0869 / 26, 16.2937 | 25, 16.0839 / 26, 16.2936 |
| trim_high, ff_hot | 6, 15.4777 / 7, 15.4455 | 6, 15.558 / 7, 15.5825 | 6, 15.557 / 7, 15.582 |
| trim_low, tt | 17, 2.00933 / 17, 2.00167 | 17, 2.00954 / 17, 2.00187 | 17, 2.00936 / 17, 2.00169 |
| trim_low, ss_cold | 24, 1.97639 / 25, 2.01837 | 24, 1.97693 / 25, 2.0189 | 24, 1.9769 / 25, 2.01878 |
| trim_low, ff_hot | 5, 1.97108 / 5, 1.95865 | 5, 1.97128 / 5, 1.95872 | 5, 1.9711 / 5, 1.95836 |

The new trim readings lie within 0.02 % of the reference with the same code
every time. The old high-range readings were 0.5 to 0.9 % low and chose a code
one too high twice. Duty cycles moved by at most 0.09 points. The other
benches compare as follows (old / new / reference where one was run).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| jitter_low, ps (code) | 269.24 / 270.77 (18) | 237.13 / 238.44 (25) | 309.79 / 313.81 (6) |
| jitter_high, ps (code) | 33.62 (18) / 33.04 (17) / 32.77 | 30.31 / 28.59 / 28.39 (25) | 40.04 (5) / 37.55 (6) / 37.42 |
| model error_low_pct | 0.374 / 0.240 / 0.232 | 0.176 / 0.128 / 0.125 | 0.532 / 0.398 / 0.389 |
| model error_high_pct | 0.590 / 0.519 / 0.536 | 0.740 / 0.681 / 0.701 | 0.269 / 0.209 / 0.233 |
| model, transistor f_high, MHz | 15.5685 / 15.5941 / 15.5900 | 13.2817 / 13.3068 / 13.3037 | 18.6963 / 18.7272 / 18.7205 |
| osc first_valid_low_us | 2.0684 / 2.0736 / 2.0694 | 2.362 / 2.3688 / 2.3695 | 2.2349 / 2.2359 / 2.2364 |
| osc first_valid_high_us | 1.9681 / 2.0368 / 2.037 | 2.0767 / 2.1575 / 2.1582 | 1.8264 / 1.8256 / 1.8259 |
| osc idd_high_ua | 209.96 / 211.46 / 211.46 | 189.88 / 192.84 / 192.86 | 242.88 / 243.37 / 243.32 |
| osc f_high_mhz, code 16 | 15.408 / 15.596 / 15.592 | 13.002 / 13.305 / 13.306 | 18.603 / 18.732 / 18.722 |
| edges sequence 1, fast_low / fast_high / short_pulse, % | 0.779 / 1.969 / 48.94, 1.364 / 1.962 / 48.93, 1.367 / 1.973 / 48.93 | 1.279 / 2.972 / 48.39, 1.249 / 2.143 / 48.83, 1.250 / 2.144 / 48.84 | 1.546 / 2.084 / 48.92, 1.462 / 1.975 / 48.89, 1.460 / 1.991 / 48.88 |
| edges sequence 2, same | 0.015 / 0.460 / 49.74, 0.011 / 0.032 / 49.85 | 0.014 / 0.510 / 49.64, 0.007 / 0.055 / 49.87 | 0.456 / 0.227 / 49.59, 0.018 / 0.016 / 49.85 |
| edges sequence 3, same | 0.035 / 0.580 / 49.59, 0.006 / 0.035 / 49.85 | 0.027 / 0.579 / 49.65, 0.005 / 0.086 / 49.86 | 0.025 / 0.183 / 49.69, 0.029 / 0.025 / 49.84 |
| ramp skew_pct, samples 1 and 2 | 1.111, 0.888 / 1.130, 0.880 | 1.350, 1.251 / 1.341, 1.211 | 0.926, 0.804 / 0.941, 0.813 |
| startup settle_us | 0.3294 / 0.3303 | 0.4387 / 0.4403 | 0.2385 / 0.2392 |

Where old and new differ by more than a tenth of the margin, the reference
sides with the new figure: the model's low-range error (default tolerances in
the old chain, tg up to 117 ps off), jitter_high and the high-range first
valid edge (the old readings before the bias had settled), and the edges
figures of sequence 1 at ss_cold (the old 0.5 ns step gave a first
high-range period of 72.47 ns where the new run and the reference give
73.5 ns, and its low-range reference came from four periods still settling).
At tt the sequence 1 fast_low moved from 0.78 to 1.36 % because the new bench
times its trim and range changes 50 ns before a clk rising edge, so the next
whole period runs through the change, which is the harsher case; with the old
timing and the new settings it reads 0.90 %. The model bench now runs its
chain only at its own code, and its parameter file says that td, tg and C are
held at the other codes; the records of `make model-records` use the bench
model_blocks, which still runs codes 0, 16 and 31.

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

These runs are too long for CI or are records only. The crossings and the
trim without the double-counted MIM charge were run on 2026-12-25 on the
repaired circuit with the benches of commit fd69983 (run N), before the
stall timer's pfets were widened in commit 86f49a7, and were not repeated
after it; the other
records were run once on the circuit of commit 4f1050c, before the repairs of
the transitions, on 2026-12-24 and 2026-12-25, and have not been repeated.

**Crossings** (`make crossings`, run N). Each block's shortest bench and the
edges bench, with the drawn cells extracted, at five corners beyond the
sign-off set: fast and hot at low supply (ff, 85 C, 1.7 V, R and C low), slow
and cold with fast passives (ss, -40 C, 1.7 V, R and C low), fast transistors
with slow passives (ff, 85 C, 1.9 V, R and C high), and the two that pair a
process with the opposite temperature, with the trim still chosen at 27 C and
1.8 V (ss, 85 C, 1.9 V, R and C high, and ff, -40 C, 1.7 V, R and C low). The
trim runs are one nominal sample. The startup figures come from the startup
bench of the final commit, which runs for a count of clk edges rather than a
fixed 14 us, because at ff, 85 C, 1.9 V with R and C high the fixed run held
only 16 periods and gave no figure (failure log, section 1.9).

| Bench | Figure | ff 85 C 1.7 V RC low | ss -40 C 1.7 V RC low | ff 85 C 1.9 V RC high | ss 85 C 1.9 V RC high | ff -40 C 1.7 V RC low |
|---|---|---|---|---|---|---|
| stability | phase margin, codes 0 and 31, both ranges | 68.8 to 69.0 deg | 67.3 to 67.7 deg | 73.6 to 73.8 deg | 71.2 to 71.4 deg | 69.1 to 69.4 deg |
| comp | td high / low range, static levels | 3.04 / 9.72 ns, ok | 3.15 / 10.89 ns, ok | 2.97 / 9.51 ns, ok | 3.45 / 11.45 ns, ok | 2.73 / 8.96 ns, ok |
| latch | least non-overlap | 238 ps | 375 ps | 188 ps | 272 ps | 256 ps |
| startup | bias settled, first valid edge | 0.42, 2.10 us | 0.48, 1.98 us | 0.34, 2.19 us | 0.46, 2.15 us | 0.35, 2.01 us |
| ramp | skew, code 16 nominal | 0.43 % | 0.29 % | 0.44 % | 0.45 % | 0.29 % |
| trim_low | code, frequency at the crossing | 6, 1.945 MHz | 2, 2.003 MHz | 28, 1.993 MHz | 25, 1.977 MHz | 6, 1.991 MHz |
| trim_high | code, frequency at the crossing | 6, 15.44 MHz | 3, 16.24 MHz | 27, 15.68 MHz | 25, 15.59 MHz | 6, 16.17 MHz |
| edges | fast_low, sequences 1 to 3 | 1.47 / 0.01 / 0.02 % | 1.30 / 0.02 / 0.02 % | 1.39 / 0.01 / 0.28 % | 1.38 / 0.01 / 0.01 % | 1.27 / 0.02 / 0.03 % |
| edges | fast_high, sequences 1 to 3 | 1.94 / 0.01 / 0.02 % | 2.32 / 0.01 / 0.01 % | 2.01 / 2.57 / 0.16 % | 1.90 / 0.06 / 0.13 % | 2.30 / 0.02 / 0.01 % |
| edges | shortest pulse, sequences 1 to 3 | 48.9 / 49.8 / 49.8 % | 48.7 / 49.8 / 49.9 % | 48.9 / 48.6 / 49.7 % | 48.9 / 49.8 / 49.8 % | 48.8 / 49.9 / 49.9 % |

Every block worked and every figure that has a row met it, so no crossing row
is kept open. The comparator's delay at ss, 85 C, 1.9 V (3.45 ns) is the
closest to its limit of 3.5 ns, which holds at the sign-off corners. The
passives-against-transistors crossings use codes 2 and 3 at one and 27 and 28
at the other, so the trim span keeps only a few codes in hand for mismatch
there. The latch bench's own
hold and sequence checks read 0 at every crossing but ss, -40 C, 1.7 V with R
and C low, where hold reads 1. These checks were written for the latch before
the repairs of the transitions, which holds the core on after en falls, and
no row reads them (datasheet, section 10). On the circuit of commit 4f1050c
they read 1 at the first three crossings.

**Trim without the double-counted MIM charge** (`make trim-mim`, finding
R13, run N). Magic's extraction charges about 25 fF of metal4 over metal3
inside each MIM unit, which the capm plate shields in silicon. The record
takes 100 fF out of each ramp with a negative capacitor in a copy of the top
cell and runs the trim search at ff_hot and at the two crossings with fast
transistors and fast passives, one nominal sample each. The code is chosen
at 27 C and 1.8 V, so all three corners trim to the same code.

| Corner | Low range: code, frequency | High range: code, frequency |
|---|---|---|
| ff_hot (ff, 85 C, 1.9 V, R and C low) | 3, 1.964 MHz | 3, 15.55 MHz |
| ff, 85 C, 1.7 V, R and C low | 3, 1.940 MHz | 3, 15.33 MHz |
| ff, -40 C, 1.7 V, R and C low | 3, 1.985 MHz | 3, 16.07 MHz |

With Magic's netlist the same corner trims to codes 4 to 8 (low) and 6 to 7
(high) over the five samples of run L, so silicon would sit about three codes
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
make records        # current ratios, master shift and frequencies at codes 0, 16 and 31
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
| `benches/` | ngspice decks and Tcl command benches (the model bench is `model.tcl`, the transitions bench `edges.sp`, the master-shift record `master.sp`); `*_post.py` turn waveforms into figures; `crossings.toml` holds the crossing corners |
| `model/` | SystemVerilog model, its command-line top and its self-checking bench |
| `python/jujrc/` | jitter estimator, clock measurements, the edges measurement of the transitions and the model's parameter files and figures (product code, tested in `tests/`) |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `tests/` | pytest cases, inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `tools/` | plots of the typical run, the transitions and the layouts, records of the model, core-minutes of the run folders (ci_cost.py) |
| `doc/` | datasheet, design review record, failure log, plots |

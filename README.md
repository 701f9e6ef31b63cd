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
R and C only. Trim is chosen once for each range at 27 C and 1.8 V and held over
supply and temperature.

## 1 Block diagram

```
 vref ─┬──────────────────────────────────────────────┬──────────────┐
       │ divider, 1/2                                 │              │
  ┌────▼────────┐ gate ┌───────────────────────────┐  │              │
  │ jujrc_ota   ├─────►│ jujrc_vtoi                │◄─┼── trim4..0   │
  │ Miller OTA  │◄─────┤ follower, trimmed string, │  │              │
  └─────────────┘  fb  │ master, vbpsw driver      │  │              │
                       └─────────────┬─────────────┘  │              │
                            vbp, vbc, vbpsw           │              │
                       ┌─────────────▼─────────────┐  │              │
             range ───►│ jujrc_ramp                │  │              │
                       │ switched-bias sources,    │  │              │
                       │ 2 x 2.25 pF, resets       │  │              │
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

The five leaf cells are xschem schematics in `xschem/`; the top cell
`spice/jujrc.spice` is hand-written SPICE that wires them and carries 10 fF of
estimated wire load on every net between cells.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| vref | analog in | 0.6 V reference, up to 1 kOhm source impedance |
| en | in | high runs the oscillator; low holds clk low and both capacitors discharged |
| range | in | low selects 2 MHz, high selects 16 MHz; static |
| trim4 .. trim0 | in | frequency trim, frequency rises with the code; static |
| clk | out | CMOS clock |

## 2 Results

Every figure below comes from the schematic: the five xschem leaf cells with
junction areas and estimated wire loads, under the top cell. No figure comes
from the model or from an extracted layout yet. Each was made on 2026-12-24 by
`signoff sim signoff/jujrc.toml BENCH --corner CORNER` on the circuit of
commit 78ef594, which later commits leave unchanged, with BENCH as given in
the last column. Trimmed rows cover five
fixed-seed mismatch samples at each corner and give the range over them.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Status |
|---|---|---|---|---|---|---|
| function_typ, function | at least 16 clean periods | 16 | 16 | 16 | osc | met |
| frequency at code 16, low | for the record | 1.921 MHz | 1.568 MHz | 2.417 MHz | osc | untrimmed |
| frequency at code 16, high | for the record | 15.08 MHz | 11.89 MHz | 19.69 MHz | osc | untrimmed |
| f_low_trimmed | 1.9 to 2.1 MHz | 1.980 to 2.010 | 1.965 to 2.017 | 1.967 to 1.979 | trim_low | met |
| f_high_trimmed | 14.72 to 17.28 MHz | 15.95 to 16.14 | 14.21 to 15.47 | 16.42 to 17.29 | trim_high | missed at ss_cold and ff_hot, pending |
| duty_low | 45 to 55 % | 49.42 to 50.78 | 49.42 to 50.88 | 49.42 to 50.71 | trim_low | met |
| duty_high | 45 to 55 % | 49.17 to 49.93 | 49.15 to 49.95 | 49.10 to 49.89 | trim_high | met |
| first_edge_low | at most 5 us | 1.54 us | 1.17 us | 1.31 us | osc | met |
| first_edge_high | at most 5 us | 0.75 us | 0.91 us | 0.73 us | osc | met |
| idd_high | at most 400 uA, tt | 205.0 uA | 183.7 uA | 239.2 uA | osc | met |
| jitter_low (steady-state estimate) | at most 400 ps | 342.7 ps | 389.3 ps | 291.5 ps | jitter_low | met |
| jitter_low_stretch | at most 100 ps | 342.7 ps | 389.3 ps | 291.5 ps | jitter_low | missed, stretch |
| jitter_high_stretch (steady-state estimate) | at most 25 ps | 32.9 ps | 37.8 ps | 27.4 ps | jitter_high | missed, stretch |
| vtoi_phase_margin | at least 45 deg | 82.6 to 82.7 | 85.0 to 85.1 | 80.0 to 80.1 | stability | met |
| bias_startup | at most 3 us | 0.85 us | 1.11 us | 0.62 us | startup | met |
| master_shift_pct (DR1) | for the record | 0.10 % | 0.29 % | 0.22 % | osc | record |
| model_low, model_high | at most 1.5 % | not built | | | model | pending |

The jitter benches give steady-state estimates from .noise that take no
credit for the switched biasing. They run at code 16, not at each corner's
trimmed code. The ss_cold part then runs slower than a trimmed one (1.57 MHz),
so its estimate is high, but the ff_hot part runs faster (2.42 MHz), so its
estimate is lower than a trimmed part's would be. This stands in
signoff/pending. The planted fault ota_miller_cap (tests/faults) runs in every
`signoff run`, which fails unless vtoi_phase_margin catches it.

The plot below shows clk and both ramps at tt and code 16, from the osc run at
tt above (tools/plot_osc.py).

![clk and both ramps at tt, schematic](doc/osc_tt.png)

The trim search of one ss_cold sample (DR6) was timed by the run
`signoff sim signoff/jujrc.toml trim_low --corner ss_cold`: its five samples
ran in parallel and ended after 13 min 22 s of wall time, while three other
single-thread simulations shared the 8 cores.

The whole of `.ci/run` was then run once on a fresh clone of this design with
an empty HOME. It ended `SIGNOFF OPEN` with exit 0, gave the same figures as
the single runs above, caught the planted fault, and took 63 min on 8 cores
(3527 s in the spec check), about twice the 30 minutes that CI aims at,
because the trim benches dominate. This is open.

## 3 Set-up

```
make          # netlists from xschem, then the oscillator at typical (frequency, duty, current, build/osc_tt.png)
make test     # pytest, then signoff run on every configuration in signoff/
```

The project needs ngspice 45, xschem, the sky130A PDK under `$PDK_ROOT`, tclsh,
python3 with pytest (and matplotlib for the plot), and `signoff`, the sign-off
command installed on the design machines. signoff runs the benches at every
corner and holds each figure to the specification; only a last line of
`SIGNOFF PASS` is signed off. Items not met yet are listed, with their reasons,
in `signoff/pending`, which CI prints.

## 4 Contents

| Path | Contents |
|---|---|
| `xschem/` | leaf schematics and symbols: jujrc_ota, jujrc_vtoi, jujrc_ramp, jujrc_comp, jujrc_latch |
| `spice/jujrc.spice` | top cell |
| `benches/` | ngspice decks and Tcl command benches; `*_post.py` turn waveforms into figures |
| `python/jujrc/` | jitter estimator and clock measurements (product code, tested in `tests/`) |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | pytest cases, inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, design review record, failure log, plots |

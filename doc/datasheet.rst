===============
jujrc datasheet
===============

1 Description
=============

jujrc is a trimmable RC relaxation oscillator for the system clock of a
microcontroller on SKY130. It runs at 2 MHz in the low range and at 16 MHz in
the high range, selected by the range pin. Two MIM capacitors of four
15.65 um units each (about 2.2 pF with the drawn wiring) are charged in turn
from 0 V towards the 0.6 V reference. When a ramp reaches the reference its
comparator switches the SR latch, which starts the other ramp and discharges
the first.

The charging sources are switched-biased. The idle source has its gate pulled
to vdd for the whole idle half period rather than having its current steered
aside. In silicon this large-signal excitation lowers the source's
low-frequency and RTS noise (Low-Frequency Noise Phenomena in Switched
MOSFETs, Sections III and IV-B). ngspice does not model the reduction, so the
jitter figures in section 6 are steady-state estimates from .noise and take no
credit for it.

The charging current is a copy of half the reference divided by a 5-bit
trimmed resistor string, so to first order the frequency depends on R and C
only:

.. code-block:: text

   f = 1 / (2 (C Vref / I + td + tg)),   I = k Vref / (2 R)

Here k is the mirror ratio set by the range pin, td the comparator and latch
delay and tg the time a source's gate needs to return from vdd to its bias.

2 Block diagram
===============

The blocks and the nets between them are shown below. Each block is one
xschem leaf cell, and the top cell jujrc wires them.

.. code-block:: text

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

The latch also makes core_en and core_range. core_en enables the OTA, the
converter and the comparators and stays high after en falls until clk is
low. core_range is the range pin held while en is low, and it drives the
converter, the ramps and the comparators.

3 Pins
======

The pins of the top cell jujrc are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.7 to 1.9 V
   * - vref
     - analog in
     - 0.6 V threshold reference, up to 1 kOhm source impedance
   * - en
     - in
     - high runs the oscillator; after en falls the running high pulse
       completes, then clk is parked low and both capacitors are discharged
   * - range
     - in
     - low selects 2 MHz, high selects 16 MHz; may change while running, and
       a change while en is low takes effect at the next enable
   * - trim4 .. trim0
     - in
     - frequency trim, frequency rises with the code; may change while running
   * - clk
     - out
     - CMOS clock; every edge from the first after en rises with the supply
       in range to the park after en falls is one the clocked logic may take
       (section 5.3)

4 Operating conditions
======================

The conditions below are those under which every figure of section 6 was
simulated.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Parameter
     - Range
     - Note
   * - Supply vdd
     - 1.7 to 1.9 V
     - 1.8 V typical
   * - Temperature
     - -40 to 85 C
     - 27 C typical
   * - Reference vref
     - 0.6 V
     - through 1 kOhm in every bench
   * - clk load
     - sky130_fd_sc_hd__clkbuf_16, four sky130_fd_sc_hd__dfxtp_1 and 100 fF
     - as a clock root and its first flops
   * - Pin drive
     - sky130_fd_sc_hd__inv_1
     - en, range and trim pins

The sign-off corners are tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C, high R
and C) and ff_hot (1.9 V, 85 C, low R and C).

5 Operation
===========

5.1 Enable and start-up
-----------------------

While en is low the OTA and the bias are powered down, the reference
divider is open, clk is low and both capacitors are shorted. The cascode
bias vbc is held at vss, near its running level of about 0.27 V, and comes
from the unfiltered copy of the master once en rises, so the cascodes conduct
from the start and the bias rises from below without overshoot. The latch
holds phase A until a cascoded copy of the master current shows that the
bias is up. The gate bias of the charging sources then settles through the
sink filter, so in a start from en rising the first periods are slow, never
fast, and the first valid edge follows within the figures of section 6.3.
Under a supply ramp with en tied high the same hold applies, but the benches
show it keeping the periods within tolerance only for a ramp that ends before
the clock starts (section 5.3).

5.2 Trim
--------

Each code switches one trim unit of res_high_po (1.20 kOhm), and the fixed
part holds 33.7 trim units, so the string spans 33.7 units at code 31 to 67.9
units at code 0, a span of 2.02. The code is chosen once for each range at
27 C and 1.8 V and held over supply and temperature, so a microcontroller
stores one code for each range. Each range's legs copy a diode built of their
own unit, so the high range follows the string in proportion: its current is
9.6 times the low range's, within 1.5 % over codes 0, 16 and 31 at every
corner.

5.3 Transitions
---------------

The oscillator gives only edges that the clocked logic may take, from the
first edge after en rises with the supply in range, until clk is parked after
en falls. No period is faster than the range's frequency tolerance above the
settled frequency, and no pulse is shorter than the duty limit allows. A
supply ramp with en high slower than the 1 us of the benches is not covered,
and a slow one fails this at ss_cold in both ranges: the clock starts below
1.7 V, and while vdd still rises and shortly after it stops, periods run
faster than the tolerance because the charging bias lags the supply. Hold en
low until the supply is in range; the first valid edge of section 6.3 then
applies.

When en falls, the latch keeps the core enabled (its output core_en) until
it is back in phase A, so the running high pulse completes and clk is then
parked low. A timer ends the wait if a ramp has stalled, for example with
the reference lost; in a transient of the latch alone it took 0.94 to
1.18 us over the three sign-off corners. No stalled ramp has been simulated
in the whole oscillator yet. The range pin reaches the cells through a
latch that is transparent while en is high, so range may change while
running, and a change made while en is low takes effect at the next enable.
In the low range the high-range sinks feed a dummy diode, so a change to the
high range finds them already in saturation and the new current is there
from the next ramp. That dummy diode costs about 42 uA of supply current in
the low range. Trim may change while running, and the string settles
monotonically.

6 Electrical characteristics
============================

Every figure below is marked with its source and the run that made it.
Extracted figures come from whole-circuit or block benches with jujrc_comp
and jujrc_ramp extracted from their layouts (capacitance only) and jujrc_ota,
jujrc_vtoi and jujrc_latch as schematics with junction areas and wire
estimates. Model figures come from the SystemVerilog model of section 7 with
its parameters taken from those same extracted block benches. The runs are
listed in the README. S is the CI run on a fresh clone of commit 86f49a7, on
the circuit with the repairs of the transitions (section 5.3) and the stall
timer's pfets widened out of a kit bin that fails the model check at ss, with
benches that read every frequency from settled periods. Runs L and Q, on the
circuit before that widening, gave the same figures but for a few in the
last digit shown. The other runs
were made on the circuit of commit 4f1050c, before those repairs, and are
named only for figures that were not repeated: R is `make records`, G `make
model-agreement` and H `make model-records`. Trimmed figures cover five
fixed-seed mismatch samples at each corner.

6.1 Frequency
-------------

The table gives the frequency before trim at three codes and after trim at
every corner.

.. list-table::
   :header-rows: 1
   :widths: 30 24 26 10 10

   * - Parameter
     - Condition
     - Figure
     - Source
     - Run
   * - Low range, codes 0 / 16 / 31
     - tt
     - 1.449 / 1.937 / 2.814 MHz
     - extracted
     - R
   * - Low range, codes 0 / 16 / 31
     - ss_cold
     - 1.208 / 1.621 / 2.330 MHz
     - extracted
     - R
   * - Low range, codes 0 / 16 / 31
     - ff_hot
     - 1.790 / 2.386 / 3.453 MHz
     - extracted
     - R
   * - High range, codes 0 / 16 / 31
     - tt
     - 12.06 / 15.67 / 22.05 MHz
     - extracted
     - R
   * - High range, codes 0 / 16 / 31
     - ss_cold
     - 10.42 / 13.46 / 18.94 MHz
     - extracted
     - R
   * - High range, codes 0 / 16 / 31
     - ff_hot
     - 14.39 / 18.75 / 26.33 MHz
     - extracted
     - R
   * - Low range after trim
     - every corner, 5 samples
     - 1.959 to 2.019 MHz
     - extracted
     - S
   * - High range after trim
     - every corner, 5 samples
     - 15.56 to 16.29 MHz
     - extracted
     - S

The trim is chosen at 27 C and 1.8 V, and the figure after trim is read at
the corner's supply and temperature with the same code and mismatch draw.

6.2 Supply current
------------------

The supply current is the mean over the last 16 periods of the osc bench at
code 16, clock load excluded.

.. list-table::
   :header-rows: 1
   :widths: 30 24 26 10 10

   * - Parameter
     - Condition
     - Figure
     - Source
     - Run
   * - Supply current, low range
     - tt / ss_cold / ff_hot
     - 113.2 / 103.7 / 129.5 uA
     - extracted
     - S
   * - Supply current, high range
     - tt / ss_cold / ff_hot
     - 211.5 / 192.8 / 243.4 uA
     - extracted
     - S
   * - Supply current with en low
     - tt / ss_cold / ff_hot
     - 0.27 / 0.22 to 0.23 / 1.80 to 1.88 uA
     - extracted
     - S
   * - vref current with en low
     - tt / ss_cold / ff_hot
     - 5.2e-05 to 5.6e-05 / 3.8e-05 to 4.2e-05 / 9.1e-05 to 9.5e-05 uA
     - extracted
     - S

6.3 Start-up
------------

Start-up is read from en rising with the supply in range to the first edge
after which every period is within 5 % (low range) or 8 % (high range) of the
settled period. The bias figure comes from a ramp of vdd from 0 V to its
final value in 1 us with en tied high, in the low range at code 16: it is
read from vdd crossing 90 % of its final value to the time after which the
string's feedback node fb stays within 1 % of its final value.

.. list-table::
   :header-rows: 1
   :widths: 30 24 26 10 10

   * - Parameter
     - Condition
     - Figure
     - Source
     - Run
   * - First valid edge after en, low range
     - tt / ss_cold / ff_hot
     - 2.07 / 2.37 / 2.24 us
     - extracted
     - S
   * - First valid edge after en, high range
     - tt / ss_cold / ff_hot
     - 2.04 / 2.16 / 1.83 us
     - extracted
     - S
   * - Bias settled after a 1 us supply ramp
     - tt / ss_cold / ff_hot
     - 0.33 / 0.44 / 0.24 us
     - extracted
     - S

The gate bias of the charging sources settles from below through the sink
filter, with a time constant of about 0.4 us at ss_cold in the high range, so
in a start from en rising the first periods are slow and no period is fast
(section 6.8). The supply current with en low is read 2.5 to 3 us after the
disable, once the stall timer has run out. The low-range supply current
includes about 42 uA that the high-range sinks pass into their dummy diode.

6.4 Duty cycle
--------------

The duty cycle is that of clk at the clock load.

.. list-table::
   :header-rows: 1
   :widths: 30 24 26 10 10

   * - Parameter
     - Condition
     - Figure
     - Source
     - Run
   * - Duty cycle, low range, after trim
     - every corner, 5 samples
     - 49.74 to 50.69 %
     - extracted
     - S
   * - Duty cycle, high range, after trim
     - every corner, 5 samples
     - 49.98 to 50.49 %
     - extracted
     - S

6.5 Jitter
----------

The period jitter below is a steady-state estimate from .noise at the code
that the trim search picks at each corner. It adds the comparator, kT/C and
charging-current terms of both halves, the last fully correlated, and takes no
credit for the noise reduction of the switched biasing.

.. list-table::
   :header-rows: 1
   :widths: 30 24 26 10 10

   * - Parameter
     - Condition
     - Figure
     - Source
     - Run
   * - Period jitter, low range
     - tt / ss_cold / ff_hot
     - 270.8 / 238.4 / 313.8 ps rms
     - extracted
     - S
   * - Period jitter, high range
     - tt / ss_cold / ff_hot
     - 33.0 / 28.6 / 37.6 ps rms
     - extracted
     - S
   * - Accumulated jitter over 10\ :sup:`4` / 10\ :sup:`6` periods, low range
     - tt, code 16
     - 30.2 / 211.8 ns rms
     - model
     - H
   * - Accumulated jitter over 10\ :sup:`4` / 10\ :sup:`6` periods, high range
     - tt, code 16
     - 3.74 / 25.8 ns rms
     - model
     - H

The model draws independent deviates for every half period, so its
accumulated jitter grows as the square root of the number of periods by
construction. Over 20 seeds at every corner it lies at 0.75 to 1.10 times
that expectation, within the statistics of 20 seeds (about 16 % standard
error). The record checks the model's generator and bookkeeping. It
says nothing of the low-frequency noise of the silicon, which the model does
not carry from one period to the next.

.. image:: model_accumulated.png

6.6 Trim step and range
-----------------------

The model was swept over all 32 codes in each range at each corner. Its
current comes from a bench at every code, and td, tg and the effective
capacitance from the chain bench at codes 0, 16 and 31 with linear
interpolation in 1/I between them.

.. list-table::
   :header-rows: 1
   :widths: 30 24 26 10 10

   * - Parameter
     - Condition
     - Figure
     - Source
     - Run
   * - Largest trim step, low range
     - every corner
     - 2.90 to 3.04 %
     - model
     - H
   * - Largest trim step, high range
     - every corner
     - 2.78 to 2.81 %
     - model
     - H
   * - Frequency rises with the code
     - every corner, both ranges
     - yes
     - model
     - H
   * - Code nearest the target, low / high range
     - tt / ss_cold / ff_hot, nominal
     - 18 / 17, 25 / 24, 7 / 7
     - model
     - H
   * - Error at that code, low range
     - tt / ss_cold / ff_hot, nominal
     - +0.59 / -0.90 / -0.42 %
     - model
     - H
   * - Trimmed codes, low / high range
     - every corner, 5 samples
     - 4 to 27 / 6 to 26
     - extracted
     - S

Every corner's target lies inside the code range in both ranges, with at
least four codes in hand at each end for mismatch.

.. image:: model_trim.png

6.7 Temperature and supply drift
--------------------------------

The part is trimmed at 27 C and 1.8 V (code 18 in both ranges at tt), and the
code is then held. The model's frequency at that code over temperature and
supply is given below, from parameter sets made by the block benches at each
point (tt process).

.. list-table::
   :header-rows: 1
   :widths: 16 16 17 17 17 17

   * - Temperature
     - Supply
     - Low range
     - Low drift
     - High range
     - High drift
   * - -40 C
     - 1.7 V
     - 2.0099 MHz
     - -0.10 %
     - 16.505 MHz
     - +1.30 %
   * - 27 C
     - 1.7 V
     - 1.9967 MHz
     - -0.75 %
     - 16.168 MHz
     - -0.77 %
   * - 85 C
     - 1.7 V
     - 1.9714 MHz
     - -2.01 %
     - 15.699 MHz
     - -3.65 %
   * - -40 C
     - 1.8 V
     - 2.0261 MHz
     - +0.71 %
     - 16.659 MHz
     - +2.24 %
   * - 27 C
     - 1.8 V
     - 2.0118 MHz
     - +0.00 %
     - 16.294 MHz
     - +0.00 %
   * - 85 C
     - 1.8 V
     - 1.9853 MHz
     - -1.32 %
     - 15.811 MHz
     - -2.96 %
   * - -40 C
     - 1.9 V
     - 2.0386 MHz
     - +1.33 %
     - 16.800 MHz
     - +3.11 %
   * - 27 C
     - 1.9 V
     - 2.0235 MHz
     - +0.58 %
     - 16.424 MHz
     - +0.80 %
   * - 85 C
     - 1.9 V
     - 1.9966 MHz
     - -0.76 %
     - 15.913 MHz
     - -2.34 %

Over the whole span the model's frequency moves by -2.0 to +1.3 % in the low
range and -3.6 to +3.1 % in the high range (model, H). The trimmed rows of
section 6.1 hold the corners themselves on the transistors.

The model is checked against the whole transistor oscillator at the four ends
of the span in the table below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - End
     - Low, transistors
     - Low, model
     - High, transistors
     - High, model
   * - -40 C, 1.7 V
     - 2.0152 MHz
     - 2.0099 MHz (-0.26 %)
     - 16.404 MHz
     - 16.505 MHz (+0.62 %)
   * - -40 C, 1.9 V
     - 2.0438 MHz
     - 2.0386 MHz (-0.25 %)
     - 16.715 MHz
     - 16.800 MHz (+0.51 %)
   * - 85 C, 1.7 V
     - 1.9774 MHz
     - 1.9714 MHz (-0.30 %)
     - 15.651 MHz
     - 15.699 MHz (+0.31 %)
   * - 85 C, 1.9 V
     - 2.0042 MHz
     - 1.9966 MHz (-0.38 %)
     - 15.856 MHz
     - 15.913 MHz (+0.36 %)

The transistor figures are extracted, from the model bench at tt and code 18
at each end (H). With the process moved as well, the rows model_low and
model_high make the same comparison at code 16 at ss_cold (-40 C, 1.7 V) and
ff_hot (85 C, 1.9 V) in every CI run (section 7).

.. image:: model_drift.png

6.8 Transitions
---------------

The edges bench runs the whole oscillator at code 16 through three
sequences: (1) en rises in the low range, trim steps 16 to 15 and back with
the bits a few ns apart, range goes high while running and en falls inside a
high pulse; (2) en rises in the high range, range goes low while running, en
falls inside a low-range high pulse, range is set high while en is low and en
rises again 200 ns after it fell; (3) the supply ramps from 0 V in 1 us with
en high in the high range, range goes low while running and en falls. Every
clk period from en rising to the park is held against the settled period of
the range on the pin at its end, and a period that spans a change against
the faster setting. The table gives the range over the three sequences.

.. list-table::
   :header-rows: 1
   :widths: 30 24 26 10 10

   * - Parameter
     - Condition
     - Figure
     - Source
     - Run
   * - Fastest period above the settled one, low range (limit 5 %)
     - tt / ss_cold / ff_hot
     - 0.01 to 1.37 / 0.01 to 1.25 / 0.02 to 1.46 %
     - extracted
     - S
   * - Fastest period above the settled one, high range (limit 8 %)
     - tt / ss_cold / ff_hot
     - 0.05 to 1.96 / 0.05 to 2.14 / 0.01 to 1.98 %
     - extracted
     - S
   * - Shortest pulse, share of the settled period (limit 45 %)
     - tt / ss_cold / ff_hot
     - 48.9 to 49.9 / 48.8 to 49.9 / 48.9 to 49.8 %
     - extracted
     - S
   * - en rising to the first clk edge
     - tt / ss_cold / ff_hot
     - 0.96 to 1.44 / 1.11 to 1.64 / 0.83 to 1.25 us
     - extracted
     - S
   * - en falling to the clk park
     - tt / ss_cold / ff_hot
     - 17 to 138 / 22 to 189 / 11 to 89 ns
     - extracted
     - S

The waveforms below show sequence 2 at tt (`make transitions` on commit
fd69983).

.. image:: edges_tt.png

7 Model
=======

The model (model/jujrc_model.sv) is a timed real-number SystemVerilog
oscillator run in Icarus Verilog. Each half period is C vref / I + td + tg
for its side, range and code, and clk is high in one half and low in the
other. The parameter file of each corner is written by the model bench from
block benches through the sign-off netlists:

* I, the charging current of each side at every code, with the converter in
  place, the phases static and the ramp held at 0.35 V.
* C, the effective ramp capacitance, I dt / dV over 0.2 to 0.5 V of a ramp
  driven by the real latch with both extracted comparators and the top
  cell's wire loads attached.
* td, the comparator delay at that ramp's slope, with the real latch as load.
* tg, the time from the other comparator's trip to the extrapolated start of
  the ramp, through a second latch and ramp, with the clk edge difference of
  the two halves.
* vref, the reference level at the comparator's crossing in each range.
* The jitter terms of the estimator of section 6.5, drawn as seeded normal
  deviates with the charging-current term shared by the two halves of a
  period.

The model does not carry start-up or the charge that switching draws from the
bias. The table below gives its frequency error against the whole transistor
oscillator at the same code.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Code
     - tt, low / high
     - ss_cold, low / high
     - ff_hot, low / high
   * - 16 (rows model_low and model_high, F)
     - 0.34 / 0.47 %
     - 0.15 / 0.59 %
     - 0.49 / 0.14 %
   * - 0 (G)
     - 0.30 / 0.62 %
     - 0.16 / 0.63 %
     - 0.51 / 0.43 %
   * - 31 (G)
     - 0.35 / 0.28 %
     - 0.16 / 0.80 %
     - 0.54 / 0.03 %

The specification's limit is 1.5 % in each range at every corner. The planted
fault trim_bus_reversed, a top cell with the trim bus in reversed bit order,
moves the transistors by about 30 % and not the model, and model_high catches
it (F).

8 Area and layout
=================

The drawn cells have the areas below, from the LVS runs of their
configurations. Area is reported and does not gate. The other cells are not
drawn.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Cell
     - Area
     - Run
   * - jujrc_comp (placed twice)
     - 1303.1 um2
     - C
   * - jujrc_ramp
     - 8593.2 um2
     - D

.. image:: jujrc_comp.png

.. image:: jujrc_ramp.png

The waveforms below show clk and both ramps at tt and code 16 (extracted,
the typical run of `make` in run L).

.. image:: osc_tt.png

9 Logic
=======

jujrc has no control logic. range and trim are static pins and the latch is a
transistor cell, so the sign-off flow's logic rows (a self-checking logic
bench, a reset test in Icarus that fails on any unknown output, the kit's
OpenROAD flow with its slack at slow and fast corners, and a planted logic
fault) do not apply. The self-checking bench of the model (`make model-test`)
checks the model, not logic.

10 Open items
=============

Only a last line of SIGNOFF PASS from `signoff run` is signed off. The items
below stand in signoff/pending, which CI prints.

* jujrc_ota, jujrc_vtoi and jujrc_latch are not drawn yet, so their
  configurations with the locked rows ota_phase_margin, trim_step and
  phase_gap do not exist.
* The latch's stall timer (about 1.1 us, timed only in a transient of the
  latch alone) has never run in a bench of the whole oscillator: no bench
  stalls a ramp after en falls, so the bound on the park time with a lost
  reference is not shown.
* The settling time to within 1 % of the final frequency after enable is
  not yet a figure; the rows read settled periods, and the first valid edge
  is given instead.
* The records of `make records`, `make model-agreement`, `make model-records`
  and `make jitter-check` have not been rerun on the repaired circuit, so
  sections 6.1, 6.5 to 6.7 and 7 name runs on the circuit before the repairs.

The findings below are known and not yet repaired.

* The comparators take vref directly, while the charging current follows it
  through the converter and the sink filter, so a reference that is lost or
  steps down while running gives runt pulses and fast periods.
* The latch bench's own hold and sequence checks read 0 on the repaired
  latch, also at the crossings. In that bench run_a, run_b and clk rise to
  about 0.95 V near the middle of a 1 us supply ramp with en high before the
  hold takes over, and the sequence check still expects the stop at once
  that the latch had before it waited for clk's low phase. No row reads
  these checks.
* The low range draws about 42 uA for the high-range sinks' dummy diode.

With the metal4-over-metal3 charge that Magic adds inside each MIM unit taken
out (about 25 fF a unit), ff_hot and the crossings with fast transistors and
fast passives trim to code 3 in both ranges (`make trim-mim`), inside the
span but with about three codes in hand for mismatch.

The stretch rows jitter_low_stretch (100 ps) and jitter_high_stretch (25 ps)
are printed as missed and gate nothing.

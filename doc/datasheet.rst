===============
jujrc datasheet
===============

1 Description
=============

jujrc is a trimmable RC relaxation oscillator for the system clock of a
microcontroller on SKY130. It runs at 2 MHz in the low range and at 16 MHz in
the high range, selected by the range pin. Two MIM capacitors of four
15.65 um units each (about 2.2 pF with the drawn wiring) are charged in turn from 0 V towards the 0.6 V reference. When a ramp reaches the
reference its comparator switches the SR latch, which starts the other ramp
and discharges the first.

The charging sources are switched-biased. The idle source has its gate pulled
to vdd for the whole idle half period rather than having its current steered
aside. In silicon this large-signal excitation lowers the source's
low-frequency and RTS noise (Low-Frequency Noise Phenomena in Switched
MOSFETs, Sections III and IV-B). ngspice does not model the reduction, so the
jitter figures in section 4 are steady-state estimates from .noise and take no
credit for it.

The charging current is a copy of half the reference divided by a 5-bit
trimmed resistor string, so to first order the frequency depends on R and C
only:

.. code-block:: text

   f = 1 / (2 (C Vref / I + td + tg)),   I = k Vref / (2 R)

Here k is the mirror ratio set by the range pin, td the comparator and latch
delay and tg the time a source's gate needs to return from vdd to its bias.

2 Pins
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
     - high runs the oscillator; low holds clk low and both capacitors
       discharged
   * - range
     - in
     - low selects 2 MHz, high selects 16 MHz; static while running
   * - trim4 .. trim0
     - in
     - frequency trim, frequency rises with the code; static
   * - clk
     - out
     - CMOS clock

3 Operation
===========

3.1 Enable and start-up
-----------------------

While en is low the OTA and the bias are powered down, clk is low and both
capacitors are shorted. After en rises, the latch holds phase A until a copy
of the master current shows that the bias is up. The first valid edge then
follows within the figures of section 4. Under a supply ramp with en tied
high the same hold applies.

3.2 Trim
--------

Each code switches one trim unit of res_high_po (1.20 kOhm), and the fixed
part holds 33.7 trim units, so the string spans 33.7 units at code 31 to 67.9
units at code 0, a span of 2.02. The code is chosen once for each range at
27 C and 1.8 V and held over supply and temperature, so a microcontroller
stores one code for each range. Each range's legs copy a diode built of their
own unit, so the high range follows the string in proportion: its current is
9.6 times the low range's, within 1.5 % over codes 0, 16 and 31 at every
corner.

4 Electrical characteristics
============================

The table gives each figure with its corner and the run that made it. Every
figure is extracted: jujrc_comp and jujrc_ramp come from their layouts
(capacitance only), and the other cells are schematics with junction areas
and wire estimates. No figure comes from the model yet. The runs are those of
the README (run A is `signoff run signoff/jujrc.toml`, run B the jitter
benches, runs C and D the drawn cells' configurations), on 2026-12-24. The
corners are tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C, high R and C) and ff_hot
(1.9 V, 85 C, low R and C). Trimmed figures cover five fixed-seed mismatch
samples at each corner.

.. list-table::
   :header-rows: 1
   :widths: 30 22 22 26

   * - Parameter
     - Condition
     - Figure (extracted)
     - Run
   * - Frequency at code 16, low range
     - tt / ss_cold / ff_hot
     - 1.937 / 1.621 / 2.386 MHz
     - A (osc)
   * - Frequency at code 16, high range
     - tt / ss_cold / ff_hot
     - 15.67 / 13.46 / 18.75 MHz
     - A (osc)
   * - Frequency after trim, low range
     - every corner, 5 samples
     - 1.963 to 2.019 MHz
     - A (trim_low)
   * - Frequency after trim, high range
     - every corner, 5 samples
     - 15.47 to 16.68 MHz
     - A (trim_high)
   * - Trimmed codes, low range / high range
     - every corner, 5 samples
     - 4 to 27 / 4 to 27
     - A
   * - Duty cycle, both ranges
     - every corner, 5 samples
     - 49.39 to 51.20 %
     - A
   * - Supply current, high range
     - tt / ss_cold / ff_hot, code 16
     - 211.2 / 193.6 / 242.1 uA
     - A (osc)
   * - First valid edge after en, low range
     - tt / ss_cold / ff_hot
     - 1.79 / 1.54 / 1.12 us
     - A (osc)
   * - First valid edge after en, high range
     - tt / ss_cold / ff_hot
     - 1.47 / 1.69 / 1.23 us
     - A (osc)
   * - Bias settled after a supply ramp
     - tt / ss_cold / ff_hot
     - 0.72 / 0.98 / 0.53 us
     - A (startup)
   * - Period jitter, low range, steady-state estimate
     - tt / ss_cold / ff_hot, trimmed code
     - 263.2 / 232.1 / 303.7 ps rms
     - B (jitter_low)
   * - Period jitter, high range, steady-state estimate
     - tt / ss_cold / ff_hot, trimmed code
     - 31.1 / 27.5 / 37.3 ps rms
     - B (jitter_high)
   * - Phase margin of the V-to-I loop
     - every corner, code 0 and 31, both ranges
     - 68.2 to 73.1 deg
     - A (stability)
   * - Comparator delay at the high-range slope
     - tt / ss_cold / ff_hot
     - 3.14 / 3.15 / 2.97 ns
     - C (comp)
   * - Charge-time difference of ramps A and B
     - every corner, 5 samples
     - 1.53 to 6.51 %
     - D, E (ramp)

The supply current in the low range is not measured by any bench yet.

5 Area
======

The drawn cells have the areas below, from the LVS runs of their
configurations. The other cells are not drawn.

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

6 Open items
============

The items that are not met or not built yet, each with its reason and best
figure, are listed in signoff/pending. Only a last line of SIGNOFF PASS from
`signoff run signoff/jujrc.toml` is signed off.

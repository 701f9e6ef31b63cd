===============
jujrc datasheet
===============

1 Description
=============

jujrc is a trimmable RC relaxation oscillator for the system clock of a
microcontroller on SKY130. It runs at 2 MHz in the low range and at 16 MHz in
the high range, selected by the range pin. Two 2.25 pF MIM capacitors are
charged in turn from 0 V towards the 0.6 V reference. When a ramp reaches the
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

The string holds 34.7 units of res_high_po at code 31 and 65.7 units at code
0, which is 0.74 to 1.40 of its centre value in steps of 0.0213. The code is
chosen once for each range at 27 C and 1.8 V and held over supply and
temperature, so a microcontroller stores one code for each range. The
high-range current does not follow the string in proportion, because the
high-range mirror ratio falls from 9.76 at code 0 to 8.02 at code 31 (tt), so
the high range cannot be trimmed to 16 MHz on every ss and ff part.

4 Electrical characteristics
============================

The table gives each figure with its corner and the run that made it. Every
figure comes from the schematic (five xschem leaf cells with junction areas and
estimated wire loads). No figure comes from the model or from an extracted
layout yet. Runs are `signoff sim signoff/jujrc.toml BENCH --corner CORNER`
of the current design. The corners are tt (1.8 V, 27 C), ss_cold (1.7 V,
-40 C, high R and C) and ff_hot (1.9 V, 85 C, low R and C). Trimmed figures
cover five fixed-seed mismatch samples at each corner.

.. list-table::
   :header-rows: 1
   :widths: 30 22 22 26

   * - Parameter
     - Condition
     - Figure (schematic)
     - Run
   * - Frequency at code 16, low range
     - tt / ss_cold / ff_hot
     - 1.921 / 1.568 / 2.417 MHz
     - osc
   * - Frequency at code 16, high range
     - tt / ss_cold / ff_hot
     - 15.08 / 11.89 / 19.69 MHz
     - osc
   * - Frequency after trim, low range
     - every corner, 5 samples
     - 1.965 to 2.017 MHz
     - trim_low
   * - Frequency after trim, high range
     - tt, 5 samples
     - 15.95 to 16.14 MHz
     - trim_high
   * - Frequency after trim, high range
     - ss_cold / ff_hot, 5 samples
     - 14.21 to 15.47 / 16.42 to 17.29 MHz (outside the limits, open)
     - trim_high
   * - Duty cycle, both ranges
     - every corner, 5 samples
     - 49.10 to 50.88 %
     - trim_low, trim_high
   * - Supply current, high range
     - tt / ss_cold / ff_hot, code 16
     - 205.0 / 183.7 / 239.2 uA
     - osc
   * - First valid edge after en, low range
     - tt / ss_cold / ff_hot
     - 1.54 / 1.17 / 1.31 us
     - osc
   * - First valid edge after en, high range
     - tt / ss_cold / ff_hot
     - 0.75 / 0.91 / 0.73 us
     - osc
   * - Bias settled after a supply ramp
     - tt / ss_cold / ff_hot
     - 0.85 / 1.11 / 0.62 us
     - startup
   * - Period jitter, low range, steady-state estimate
     - tt / ss_cold / ff_hot, code 16
     - 342.7 / 389.3 / 291.5 ps rms
     - jitter_low
   * - Period jitter, high range, steady-state estimate
     - tt / ss_cold / ff_hot, code 16
     - 32.9 / 37.8 / 27.4 ps rms
     - jitter_high
   * - Phase margin of the V-to-I loop
     - every corner, code 0 and 31, both ranges
     - 80.0 to 85.1 deg
     - stability

The supply current in the low range is not measured by any bench yet. The
jitter benches run at code 16 rather than at the trimmed code. This gives a
high estimate at ss_cold (1.57 MHz) and a low one at ff_hot (2.42 MHz).

5 Area
======

No cell is drawn yet, so no area is reported.

6 Open items
============

The items that are not met or not built yet, each with its reason and best
figure, are listed in signoff/pending. Only a last line of SIGNOFF PASS from
`signoff run signoff/jujrc.toml` is signed off.

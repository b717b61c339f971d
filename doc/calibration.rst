Calibration loop
================

The loop compares a one-eighth replica of the gm cell with the switched
capacitor Cs and moves the tuning DAC until the two deliver the same charge
per reference cycle. The replica and the main cells take their tails from two
legs of the same DAC, so the main cells follow the replica only as well as the
two mirror chains match. This page covers those chains, the loop's timing,
its mismatch and the sizing of Cs.

Tail mirrors
------------

Every tail mirror device is nfet_01v8_lvt built from one finger, 4 um wide and
1.5 um long. The DAC's main leg feeds the main tails' diode in ``lpf_bias``,
and its replica leg feeds the replica's own diode in ``gm_replica``.

.. list-table::
   :header-rows: 1

   * - Device
     - Fingers
     - Area (um2)
     - Current at the nominal code
   * - Main tails' diode
     - 12
     - 72
     - 167 uA (``itail``)
   * - Main tail, eight of them
     - 72
     - 432
     - 1.0 mA
   * - Replica's diode
     - 12
     - 72
     - 167 uA less half an LSB (``irep``)
   * - Replica's tail
     - 9
     - 54
     - 125 uA
   * - Replica's load bias copy
     - 9
     - 54
     - 125 uA

Both legs come from one PMOS unit array in ``tune_dac``. The reference diode is
21 devices of three 1 um fingers (L = 4 um) on the 20 uA of ``ib_dac``, and a
unit has five of the same fingers, so a unit carries 5/63 of 20 uA, 1.59 uA,
which is half an LSB. The main leg has 51.5 offset units and the replica leg
50.5, so ``itail`` runs from 82 uA at code 0 to 282 uA at code 63 and
``irep`` stays half an LSB below it.

In the netlist each group of units (the reference, each leg's offset units
and each bit's units) is one kit device with ``m`` and ``mult`` set to the
group's unit count. The kit draws a device's mismatch once and scales it
by 1/sqrt(W*L*mult), which is the spread of the sum of that many
independent units, and its width-dependent corner terms still see one
1 um unit. One op run at tt and one at ss gave 32 separate units and one
``m=32 mult=32`` device the same current to seven digits. Over 200
mismatch seeds at tt, the ratio of a 51-unit group to a 50-unit group
spread by 0.98% as separate units and by 1.00% as two grouped devices
(sigma of the ratio, op runs by hand with the kit's mismatch switch on).
The grouped netlist runs the calibration loop's circuit about twice as
fast. Its draws differ from those of separate units, so the mismatch rows
that hold the DAC took new samples with it.

The replica's loads are biased by feed-forward. A third 9-finger copy of the
replica's tail feeds a PMOS diode, and each load is half that diode, so the
loads carry the tail current at every code and follow each step of the
search. The integrator holds the replica's outputs at its virtual ground and
its own CMFB takes the residue, which is a few microamps.

The ``tracking`` bench sweeps all 64 codes through the DAC, the main diode and
eight main tails, and the replica's diode and tail. Each main tail carries a
pair of the main cell's size and the replica's tail its own pair, with the
drains held at 0.7 V and a 1.05 V input common mode. It prints the mean gm of
the eight main cells against eight times the replica's, net of the designed
half LSB, at the worst code (``tracking_pct``). The half LSB is divided out as
a gm ratio, using the slope of the replica's gm against its leg current from
the same sweep.

Timing
------

Cs is split in two halves. Half A dumps into the integrator on phi1
and charges on phi2 of the cycle before. Half B charges on phi1 and dumps on
phi2 of the same cycle. phi1 is high while ``clk_ref`` is high and phi2 while
it is low, each shortened by the non-overlap gap.

The logic changes ``rev`` on the falling edge of ``clk_ref`` (about 0.5 ns
after it in the ``whole`` bench, through the flop delay, the bridge and a kit
buffer), with the polarity of the next cycle. Half A's polarity latch is
open while phi2 is high, so it charges under the next cycle's polarity and
holds it through its dump on phi1. The replica's drive, the commutation of
Cint and half B take ``rev`` through a latch that opens only in the gap
after the rising edge, so they all change between packets. ``int_rst`` and
``strobe`` pass the same latch, which opens the 8-cycle window and closes it
in that gap too. While the phases are stopped (``run`` low) the latch is held
open, so the integrator stays in reset.

An example, three integrate cycles with the drive + then - then -::

   cycle           |   k (+)             |   k+1 (-)           |   k+2 (-)           |
   clk_ref         |‾‾‾‾‾‾‾‾‾‾|__________|‾‾‾‾‾‾‾‾‾‾|__________|‾‾‾‾‾‾‾‾‾‾|__________|
   phi1            |_‾‾‾‾‾‾‾‾_|__________|_‾‾‾‾‾‾‾‾_|__________|_‾‾‾‾‾‾‾‾_|__________|
   phi2            |__________|_‾‾‾‾‾‾‾‾_|__________|_‾‾‾‾‾‾‾‾_|__________|_‾‾‾‾‾‾‾‾_|
   rev (logic)     |+ + + + + |- - - - - |- - - - - |- - - - - |- - - - - |+ + + + + |
   half A polarity |+ + + + + |- - - - - |- - - - - |- - - - - |- - - - - |+ + + + + |
   replica, Cint,  |+ (in the gap)       |- (in the gap)       |- (in the gap)       |
   half B polarity |                     |                     |                     |
   half A          |dumps +, charges -   |dumps -, charges -   |dumps -, charges +   |
   half B          |charges +, dumps +   |charges -, dumps -   |charges -, dumps -   |

Each bit takes 12 cycles: 2 with the integrator in reset, 8 of integration
in the order + - - + + - - +, one strobe cycle and one decide cycle. In the
last two the plates hold and the comparator decides on the frozen plates,
and the logic reads ``cmp`` at the end of the decide cycle. The order
+ - - + + - - + inverts every offset once per pair of cycles and also cancels,
to first order, the charge that the commutated plates share with the
buffer's output parasitics at each swap.

The replica's DAC leg carries half an LSB less than the main leg at every
code. The search keeps a bit while the replica is too slow, so it ends on the
highest code whose replica is below the balance, which is the main leg's
nearest code.

Mismatch
--------

The ``calloop`` bench runs the loop alone on transistors: the bias block, the
DAC with both legs, the replica, Cs, the integrator, the comparator and the
phase generator. It finds the search's end code one transient a trial,
stepping from code 29 until two neighbouring codes decide apart; where the
decision falls monotonically with the code this is the code on which the
six-bit successive approximation ends (``whole`` runs the logic's own search).
It then measures the replica's small-signal gm with its tail fed from the DAC's main
leg at the found code. ``gm_error_pct`` is that gm against the loop's target
(see Sizing of Cs below).

In the first cut the loop spread from -6.8% to +23.6% over 10 samples. We
found the cause by turning mismatch on one block at a time in that circuit,
with every other device's mismatch removed (``mult=1e12`` on its instance,
which scales only the kit's mismatch term) and the same seeds, so each block
kept its own draws. The table gives each block's shift of ``gm_error_pct``
from the run without mismatch (3.96%), for seeds 1 to 4. One code step is
about 0.8% of gm near the codes found.

.. list-table::
   :header-rows: 1

   * - Mismatch in
     - Seed 1
     - Seed 2
     - Seed 3
     - Seed 4
   * - Every block
     - -10.73
     - +0.46
     - +3.69
     - -3.17
   * - Replica (its pair, loads and mirror)
     - -4.21
     - +7.83
     - +0.31
     - -1.04
   * - Integrator
     - -5.31
     - +4.26
     - +1.66
     - -3.65
   * - Comparator
     - 0.00
     - -0.80
     - -0.80
     - +0.81
   * - Cs and its switches
     - 0.00
     - -0.80
     - +0.07
     - 0.00
   * - Phase generator and kit cells
     - +0.85
     - 0.00
     - 0.00
     - 0.00
   * - Bench parts (cascode bias, load diode, Cs copies)
     - +0.01
     - +0.11
     - +0.03
     - +0.07

Inside the integrator, for seeds 1 and 2, the output sinks and the CMFB
devices gave -4.40 and +0.82, the boost amplifiers 0.00 and +2.50, the X
sources +0.82 (seed 2) and the common-gate devices 0.00 (seed 2).

The replica and the integrator carry almost all of the spread, and both act
through the same path. Their offsets are large against the signal: the
replica's pair (6 mV sigma) and its old loads, lvt devices of 3.5 um2 on a
copy of ``vcmc`` (about 4 uA of differential current), and the integrator's
1 um output sinks (about 2 uA). The commutation inverts them every pair of
cycles, but the plates swing with the offset charge by a cycle's worth, and
we think that the 1 um sinks, whose output conductance was low, turned that
swing back into a current that does not cancel. The same sinks gave most of
the first cut's 4% systematic error: with them 2 um long the loop lands at
0.990 of Cs*fclk at tt instead of 0.960.

We went at the two sources. The replica's loads are now standard-Vt PMOS of
16 um2 at L = 1 um, fed forward from the replica's own leg, and the
integrator's output sinks and CMFB devices are 2 um long at the same current
density, with the bias diode they mirror. The boost amplifiers' pairs were
tried at four times the area, but the extra capacitance on X took the boost
loop's phase margin to 54 deg, and a larger compensation capacitor that
restored it slowed the virtual ground enough to move the landing by five
codes, so they were put back.

This is not enough. The loop now lands within the row at tt without
mismatch, and samples 1, 3 and 4 stay within +-2%, but sample 2 still ends
at -7.15% (code 44). The same block-by-block run on that sample, with the
DAC now in the loop, gives these shifts from the run without mismatch
(+0.01%, code 31):

.. list-table::
   :header-rows: 1

   * - Mismatch in
     - Shift (%)
     - Code
   * - Every block
     - -7.16
     - 44
   * - Replica
     - -4.56
     - 37
   * - Integrator
     - -2.23
     - 34
   * - Comparator
     - -0.76
     - 32
   * - DAC and bias
     - -0.33
     - 34

The replica's share is its own offset, since the bench measures gm on the
same replica that the loop tuned, so its tail mirror cancels. Its pair is
sized as one eighth of the main pair and keeps 6 mV of offset sigma against
the 50 mV drive, so the chopping has to cancel offsets of about 12% of the
signal to better than 1 part in 10.

We then put a fixed source of +6 mV and -6 mV at the replica's input, with no
mismatch, and read the integrator's held plates at code 31. One code step
moved the plates by 8.6 mV, and the 12 mV between the two offsets moved
them by 37.6 mV, so 6 mV of offset moved the result by 2.2 codes (about
1.8% of gm), and a positive offset made the loop land at a lower gm. Two
mechanisms left the offset in the result:

- At each swap, about 100 fF on the integrator's outputs (mostly the
  sinks' drain junctions) shared charge with the 0.40 pF plates and took a
  quarter to a half of the plate voltage. The order + - - + + - - +
  cancels that only to first order, and the rest grows with the square of
  the share.
- The reset short, one 1 um device, started every window at the replica's
  current times its resistance. That start value is not chopped, and it
  carried 0.36 mV per mV of offset and about one code of fixed error.

The integrator now has cascodes between its outputs and the sinks, which
hide the junctions, twice the Cint (0.82 pF a side) and a reset short of
four 1 um devices a side. The same 12 mV then moves the plates 4.5 mV
against a code step of 18.7 mV, 0.24 code, which is about 18 times less
sensitive than before. Ten samples at tt ended between -0.71% and +0.95%
(0.49% sigma) with an intermediate version of these changes; the results
below come from the final circuit.

Sizing of Cs
------------

The loop settles where the charge that the replica delivers in a cycle equals
the charge that Cs removes. Cs is sized from the terms that move that balance
away from Cs*fclk, each taken from a run at tt without mismatch on the present
circuits with Cs at 6.56 pF (plates of 28.49 um), run by hand with ``signoff
sim``. A positive term means that the loop lands with more gm than Cs*fclk.

.. list-table::
   :header-rows: 1

   * - Term
     - Value
     - Run that gives it
   * - Chord compression of the replica at 50 mV
     - +1.32%
     - ``calloop``, ``chord_pct`` -1.3191 at the found code 30 (two
       operating points against the small-signal gm)
   * - Tap droop, plates sampling the end of the charge phase against the
       replica's mean drive
     - +1.43%
     - ``calloop``, ``tap_droop_pct``
   * - Half LSB on the replica's leg
     - +0.53% of gm at code 30, centred by the search, so 0 in the mean
     - ``calloop``, ``half_lsb_pct``
   * - Switch resistance, settling, parasitics on X and the integrator, in
       the calibration loop's own bench
     - +4.65% (+-0.5% from where the balance falls within the code step)
     - ``calloop``: the landing at 1.0755 times Cs*fclk (0.70572 mS against
       0.6562 mS) divided by the two terms above
   * - The whole circuit against that bench: the kit cells as laid, the
       logic's 300 ps, the top level's wiring
     - +2.14%
     - ``whole``: code 32 and 303.71 MHz against the filter's 297.36 MHz at
       code 30, so the whole circuit lands at 1.0985 times Cs*fclk

The filter's 297.36 MHz at code 30 lies on the line between two ``whole``
runs at tt on these circuits, code 25 with 281.47 MHz (Cs at 6.37 pF) and
code 32 with 303.71 MHz; the filter's own cells and biquads are the same in
both, so its -3 dB at a code does not depend on where the loop lands.

The product is 1.0985, so the whole circuit settles at gm = 1.0985*Cs*fclk,
in units of the replica's gm at the main leg's current. gm_target is that
gm where the filter's -3 dB is 300 MHz at tt: the replica's gm is
0.70572 mS at code 30, where the filter gives 297.36 MHz, and taking its
-3 dB as proportional to the cells' gm at a fixed Q (an assumption over the
1% it is moved, not a separate run), gm_target = 0.70572*300/297.36 =
0.7120 mS. This takes the replica-to-main ratio and the drawn biquad's node
capacitances from the filter itself, in place of the cell's design point.
The account then asks 0.7120 mS/(1.0985*100 MHz) = 6.48 pF. Cs is 6.56 pF,
four plates of 1.641 pF, 28.49 um a side (C = 2.00 fF/um2 times the area
plus 0.605 fF/um times the side, fitted to two of the kit's sizes; the
``calloop`` bench's AC of four copies reads 0.6562 mS at 100 MHz). That is
1.2% above the account: tt lands at 303.71 MHz, and ss at 299.46 MHz on code
59, where HD3 is -35.42 dBc. ss calibrates about 1.4% lower than tt against
the filter's need, and HD3 at ss worsens at lower codes (-34.91 dBc at code
56 with the 1 um replica cascode diode), so Cs keeps ss near its upper codes.
``calloop`` holds its own result against Cs*fclk/0.9298, the product of its
own three terms, since the bench has neither the logic nor the extracted
cells.

The remainder terms are what is left of two landings, not separate block
measurements. The plate switches are W = 80 um and the integrator's X path
runs at 400 uA a side; with 40 um switches and 200 uA the calibration
loop's remainder was +2.90%, smaller because Cs did not settle within the
phases and delivered less charge, by an amount that followed the phase
widths (design-failure log, landing followed the kit cells' delays at ss).
With commutation switches of one 1 um device a type and the replica's
earlier cascodes it was +5.71%, larger because the switches' resistance
lowers the replica's charge that reaches the plates (design-failure log,
calibration at low supply and high temperature).

Results
-------

Schematic runs with estimated wire loads, made by hand with ``signoff sim``
on the present circuits, with other runs sharing the machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - tt
     - ss
     - ff
   * - ``tracking``, 20 samples
     - ``tracking_pct``, worst code (%)
     - -3.13 to +2.86, 5 outside +-1.5
     - not run
     - not run
   * - ``dac``, 20 samples
     - ``dnl_lsb``, worst
     - 0.151
     - not run
     - not run
   * - ``calamp``
     - ``pm_deg``
     - 64.3
     - 66.9
     - 74.5
   * - ``calamp``
     - ``swing_v``
     - 0.100
     - 0.313
     - 0.359
   * - ``calloop``, no mismatch
     - code, ``gm_error_pct``
     - 30, 0.00 with the account above
     - not run
     - not run
   * - ``calloop``, 10 samples
     - ``gm_error_pct``
     - +0.22 to +1.82 (codes 28 to 32), clean-clone CI run of commit
       ``daf1c0d``
     - not run
     - not run
   * - ``model``, no mismatch
     - transistor code, f-3dB (MHz)
     - 30, 297.54
     - not run on the present circuits
     - 11, 302.16

``calloop`` and ``model`` take the kit cells from their plain netlists and
land two codes or so below ``whole``, which takes them from their extracted
layouts (the sizing of Cs above).

At tt, 1.7 V and 85 C the whole circuit calibrates to code 37 and
308.07 MHz (row ``bandwidth_low_supply_hot``; ``whole`` by hand with
``signoff sim``, the second calibration left out). The loop's balance there
depends on the replica's pair running where the main pairs run, and on the
commutation switches, whose resistance rises with temperature and as the
logic supply falls; the design-failure log (calibration at low supply and
high temperature) has the runs. On the circuits of commit ``c808489``,
before the DAC's unit groups were written as grouped devices, ``tracking``
gave -1.56% to +1.32% in 20 samples at that crossing (-1.81% to +1.61% at
27 C with the same seeds). The tracking row is missed at
27 C. The mirrors run in moderate inversion (gm/ID near 9.4 at the nominal
code and more below it), and most of the variance is the replica's chain
(its 72 um2 diode and 54 um2 tail); the design-failure log holds the
attempts on it. The block-by-block shares in the mismatch section were
measured before integration, with the first replica pair.

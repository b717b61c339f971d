NOWLIP datasheet
================

NOWLIP is a fourth-order low-pass filter for the signal path between an
optical receiver's equalizer and its ADC. Two equal biquads of Q 0.577 give a
linear phase, and the -3 dB bandwidth of 300 MHz is set at start-up by a
calibration loop against the 100 MHz reference clock.

Operation
---------

The filter is two identical biquads. Each is a two-integrator loop of four
telescopic gm cells (input, damping, feedback and integrator) with grounded
MIM capacitors on its two nodes. Every tail is 72 units of one NMOS mirror
unit, and the DAC's current ``itail`` enters a 12-unit diode, so one code
sets the gm of all eight cells (1.0 mA a tail at the nominal code, 0.49 to
1.69 times that over the codes).

Each cell's PMOS loads carry 0.6 of its tail, and a sink at each pair
drain takes the rest. A quarter of the load current is fed forward from the
DAC's current. The other three quarters follow the cell's own tail through
a copy of its pair on four tail units, so a cell whose inputs fall too low
for its tail loses its load current with it and cannot push the node it
drives to the rail. The sinks of all cells that drive one node share that
node's control line, and one common-mode amplifier a node drives it with a
proportional and an integral path. A biquad therefore has two common-mode
loops, one on node 1 (three cells) and one on node 2 (one cell and the
next stage's input), and the filter has one operating point. The tails'
gates follow the DAC's diode through 300 ohm, and the loads follow the
tails through a code step.

While ``rst_n`` is low the calibration loop is powered with its clock phases
stopped. A one-eighth replica of the gm cell, driven with 50 mV from the
taps of ``vcm_ref``, delivers its current into a gain-boosted common-gate
integrator, and a switched capacitor Cs of 6.56 pF clocked at 100 MHz takes
the same charge back when the replica's gm equals Cs times fclk. The replica
has its own mirror leg, its loads and its cascode bias follow that leg, so
it does not wait for the filter. The difference integrates over 8 reference
cycles, with the drive reversed in the order + - - + + - - + so that every
offset cancels, and a StrongARM comparator reads its sign. After ``rst_n``
rises and is synchronised, a successive-approximation search decides one
bit in 12 cycles, from code 32, and ``done`` rises 75 cycles after
``rst_n``. The replica's leg carries half an LSB less than the main leg, so
the search ends on the nearest code. The loop is then powered down and the
code is held, so no reference-clock spur reaches the signal path.

The filter's tails settle to 0.1% within about 300 ns of the search's last
code step, and its figures below are read 300 ns after ``done``. The
bandwidth is set once. If the die warms after calibration, the bandwidth follows the
drift of the gm cells' bias, and a new ``rst_n`` pulse calibrates again.

Section values
--------------

The node capacitances were first computed from the lone W = 72 um cell's Gm
(5.86 mS at code 27, tt), its output conductance (8.1 uS), its excess phase
at 532 MHz (91 mrad) and the node capacitances of the cells on each node,
all from runs of the cell made by hand at tt while sizing, with no fit to
the filter's response. The present W = 64 um pair takes 22 fF off each
input, and both nodes' totals are 0.98 of that design's, because HD3 at ss
needs the calibrated overdrive that a little more Gm gives. With 10 fF of
estimated wire a side, that schematic gave f0 = 510.1 MHz and Q = 0.578 at
the nominal code at tt.

Since the biquad is drawn, C1 and C2 are taken net of its extracted wiring.
They are 124.0 fF and 2.595 pF a side (7.725 and 35.87 um squares), which
bring the extracted biquad back to 510.7 MHz and Q = 0.578 at the nominal
code at tt (``biquad`` bench of ``signoff/biquad.toml``, run by hand on
the circuits of commit ``1e4e4fa``). Node 1 is then about 85% device and
wiring capacitance and node 2 about 20%, so Q moves with the MIM corners,
to 0.557 at ss and 0.606 at ff (``biquad`` bench of the sign-off run of
commit ``1e4e4fa``).

Layout
------

One biquad is drawn (``make layout``) in 275.8 by 162.0 um. The four gm
cells sit in two rows mirrored about a routing channel that carries the
ports, vdd and vss. Each cell's input pair is common-centroid in a deep
n-well of its own, because its body is its own tail, with the tail at the
channel side and the PMOS loads and cascodes at the outer edge. The cell's
tail sense sits at one end of the pair's well, its four tail units just
outside the well and its cascoded diode at the ends of the PMOS cascode
row. The quarter of each load side on ``vbp`` is one of its four groups,
the two sides' groups diagonal about the load array's centre. The two
common-mode amplifiers sit at the ends, with the C2 halves side by side
above one and the C1 halves above the other, each pair at the same height.

Sign-off's extraction (capacitance only, ``make extract``) gives 4,519 fF
of wiring in the whole block: 179.5 fF on n1p, 183.2 fF on n1n, 126.1 fF on
outp and 134.3 fF on outn (node 2), against the 10 fF a node that the
schematic once estimated. Each figure is the sum of the extracted netlist's
capacitors on that net, couplings to nets that move with the node included.
Every figure below that involves the filter comes from this extracted
netlist for both biquads.

The picture is rendered by ``layout/plot.py`` (``make layout-plot``) from the
GDS of commit ``1e4e4fa``.

.. image:: plots/biquad_layout.png

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - ``inp``, ``inn``
     - in
     - differential input, common mode 1.05 V +-50 mV, driven from 100 ohm
       a side; the figures hold for that source
   * - ``outp``, ``outn``
     - out
     - differential output, common mode 1.05 V. The load must be one gm-cell
       input pair and 30 +-10 fF a side.
   * - ``clk_ref``
     - in
     - 100 MHz reference clock at vddd levels
   * - ``rst_n``
     - in
     - active low. Calibration starts when it rises. It must stay low for at
       least 500 ns on every reset, counted from the settled supplies at
       power-up.
   * - ``done``
     - out
     - calibration finished
   * - ``code[5:0]``
     - out
     - the calibrated DAC code
   * - ``vdd``, ``vddd``, ``vss``
     - supply
     - analog and logic supplies, 1.7 to 1.9 V, and ground

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - Analog and logic supplies (``vdd``, ``vddd``)
     - 1.7 to 1.9 V
   * - Junction temperature
     - -20 to 85 C
   * - Input common mode
     - 1.05 V +-50 mV
   * - Source resistance
     - 100 ohm a side
   * - Load a side
     - one gm-cell input pair and 30 +-10 fF
   * - Reference clock
     - 100 MHz, vddd levels
   * - Signal swing for the HD3 figure
     - 200 mVpp differential at the output

Power-up and reset
------------------

``rst_n`` must be held low for at least 500 ns once both supplies have
settled, which covers the bias reference's start-up (403 ns at ss, the
worst of the fast and slow supply ramps in the sign-off run). While it is
low the filter runs at code 32 and the loop is powered with its phases
stopped. Calibration starts when ``rst_n``
rises and ``done`` rises 75 reference cycles (750 ns) later at every corner.
The filter's tails then settle within about 300 ns, so the output meets its
figures about 1.05 us after ``rst_n`` rises. A later ``rst_n`` pulse of
500 ns calibrates again, in the same 75 cycles and to the same code at tt,
ss and ff (rows ``recalibration_time`` and ``recalibration_code``, in the
clean-clone CI run of commit ``daf1c0d``; ``whole`` runs this second
calibration at each corner after its tone, with the inputs at their common
mode).

The filter has one operating point, and it reaches it from a 10 us supply
ramp as from a 100 ns one: after a 10 us ramp at ss the search lands on the
same code (59) and the filter meets the rows of the ``whole`` bench, with
8.71 mV of common-mode error over the tone window (rows ``slowramp_*``, in
the clean-clone CI run of commit ``daf1c0d``).
Held away from it, with the second biquad's outputs at 0.15 V or at 1.6 V or
with every signal node at 0 V or at vdd, it returns within 20 mV of 1.05 V
within 1.51 us of release at codes 0 and 63 at every corner, and within
3.25 us of a 100 ns supply ramp at code 0 at ss (1.04 us at code 63). These
times are read from the ``escape`` bench's tables in the sign-off run of commit ``1e4e4fa``.

Characteristics
---------------

Figures of ``whole`` run by hand at each corner (``signoff sim`` without
mismatch, one run a corner, the circuits of this revision, the second
calibration left out), with the kit's
standard cells in ``phase_gen`` and ``logic_if`` from their extracted layouts
and HD3 read with the output's fundamental set to 200 mVpp-diff. Both biquads
come from the drawn biquad's extracted netlist. The other blocks are
schematics with estimated wire loads. The biquad's f0 and Q come from the
sign-off run of commit ``1e4e4fa``, whose filter is the present one. Typical is tt, 1.8 V, 27 C; the extremes are ss,
1.7 V, -20 C with high passives and ff, 1.9 V, 85 C with low passives.

.. list-table::
   :header-rows: 1

   * - Parameter
     - ss
     - tt
     - ff
     - Unit
     - Limit
   * - Calibrated -3 dB bandwidth
     - 299.5
     - 303.7
     - 302.1
     - MHz
     - 282 to 318
   * - Group-delay variation, 30 MHz to f-3dB
     - 7.96
     - 5.81
     - 2.94
     - %
     - at most 10
   * - HD3, 200 mVpp-diff at the output, 50 MHz
     - -35.4
     - -36.0
     - -35.8
     - dBc
     - at most -35
   * - Gain of a 50 MHz tone
     - -0.15
     - -0.15
     - -0.17
     - dB
     - -1.5 to 0.5
   * - Calibration time
     - 75
     - 75
     - 75
     - cycles
     - at most 96
   * - Supply power after calibration
     - 22.6
     - 23.1
     - 22.8
     - mW
     - at most 24 at tt
   * - Worst common mode of the signal nodes off 1.05 V, tone window
     - 8.7
     - 8.9
     - 13.3
     - mV
     - at most 20
   * - Calibrated code
     - 59
     - 32
     - 11
     -
     - 0 to 63
   * - Biquad f0 and Q at the nominal code, before calibration
     - 426.0 / 0.557
     - 510.8 / 0.577
     - 601.8 / 0.606
     - MHz / -
     - 532 / 0.577

Figures of the filter come from the extracted biquads. Those marked
"model" below come from the model (``doc/model.rst``), fitted at each corner
to block runs on transistors, and those marked ".noise" are estimates.

.. list-table::
   :header-rows: 1

   * - Parameter
     - ss
     - tt
     - ff
     - Unit
     - Source
   * - Biquad f0 and Q at the calibrated code, ideal loop of the fitted C1, C2
     - 506.6 / 0.536
     - 506.3 / 0.552
     - 497.3 / 0.567
     - MHz / -
     - model
   * - Output noise, 1 MHz to 3 GHz
     - 224
     - 262
     - 307
     - uV rms
     - .noise of one cell, through the model
   * - Signal to noise at 200 mVpp-diff
     - 50.0
     - 48.6
     - 47.2
     - dB
     - as above
   * - Calibrated bandwidth, model against the transistors
     - 0.60
     - 0.12
     - 2.54
     - %
     - model and transistors

The model's figures come from the ``model`` bench of the sign-off run of commit ``1e4e4fa``. ngspice's devices are
silent in transient and it has no periodic noise analysis, so the noise is
the cell's ``.noise`` density at its operating point (3.9 to 5.1 nV/rtHz
input-referred over 50 to 500 MHz) summed through the model's node gains. The
calibration loop is off after calibration, so its clocked noise does not
reach the output.

Bandwidth drift with temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The code is held after calibration, so the bandwidth follows the cells' bias
if the die's temperature moves. With the code of a calibration at tt, 27 C
(33) held, the filter's -3 dB frequency is 309.1 MHz at -20 C, 306.6 MHz at
27 C and 299.7 MHz at 85 C (``drift`` bench with ``signoff sim`` at tt, run by
hand on the circuits of commit ``1e4e4fa``), which is +0.8% and -2.2%. The
group-delay variation is 5.99%, 5.80% and 5.13% there. A new ``rst_n`` pulse
recalibrates.

With 8 mismatch samples at tt (``whole`` in the clean-clone CI run of
commit ``daf1c0d``) the calibrated bandwidth lies between 295.9 and
306.0 MHz at codes 32 and 33, and the worst common mode of the signal nodes
over the tone window between 7.8 and 25.6 mV (one sample over 20 mV). The figures are
read 300 ns after ``done``, when the filter's tail line has settled through
its RC. The sixteen crossings of the supply, temperature, passive and load
ranges are recorded in the crossings document, with the cases that miss;
they ran on commit ``c808489`` with the biquad on its schematic. Eight of the
sixteen ran again by hand on the present circuits (known limits below).

Known limits of this revision
-----------------------------

Figures from the hand runs of the characteristics above unless a line
names another run.

- The calibrated bandwidth is 299.5 to 303.7 MHz at the three corners and
  308.1 MHz at tt, 1.7 V, 85 C (``whole`` by hand on the present circuits,
  the second calibration left out). At seven more supply and temperature
  points run the same way it lies between 292.1 and 305.9 MHz (tt at 1.8 V
  and 85 C, 1.7 V and 27 C and 1.9 V and 85 C; ss at 1.7 V and 85 C and
  1.9 V and -20 C; ff at 1.7 V and 85 C and 1.9 V and -20 C). At ff, 1.7 V,
  85 C the worst signal node's common mode is 23.2 mV (20 allowed). The
  other crossings ran only on earlier circuits (crossings document).
- HD3 at 200 mVpp-diff output is -35.4 dBc at ss and -35.8 dBc at ff, within
  0.4 and 0.8 dB of the limit (``whole`` by hand on the present circuits).
  It was -31.3 to -34.8 dBc at the -20 C crossings of the earlier circuits
  and is -29.6 dBc at ff, 1.9 V, -20 C on the present ones, because the wide
  input pair runs at a low overdrive once calibrated.
- The gm cell's DC gain is 45.6 dB at code 63 at ff (46 wanted); ff
  calibrates near code 11.
- Q moves with the MIM corners (0.557 at ss, 0.606 at ff), because node 1
  is mostly device and wiring capacitance.
- ``vcm_ref``'s own mismatch (about 8 mV sigma) takes most of the 20 mV
  common-mode budget: one of 8 samples of the whole circuit reads 25.6 mV,
  and the filter nodes reach -25.6 mV in 10 samples of ``cm_startup``
  (sign-off run of commit ``daf1c0d``).
- The model's replica-to-main gm ratio is -1.61% at ff (1.5% wanted, same
  run), so the planted fault that draws the replica at one seventh is not
  judged there.
- The main-to-replica gm ratio spreads from -3.13% to +2.86% in 20
  samples (1.5% wanted; ``tracking`` by hand), and the tap difference is
  47.7 mV at ss (49 to 51 mV, sign-off run of commit ``1e4e4fa``).

All rows
--------

Every row of the sign-off run of commit ``daf1c0d`` in a clean-clone CI run,
as sign-off printed it.
Sign-off marks a row "on the schematic" whenever any block of its bench is
a schematic; in every row that simulates the filter both biquads are the
extracted layout. The model's row is ``model_agreement``.

.. include:: rows.rst

Plots
-----

The filter at its calibrated code at the three corners, from the ``whole``
bench of the sign-off run of commit ``1e4e4fa``:

.. image:: plots/response_corners.png

HD3 at 50 MHz against output swing at tt, code 33, from the ``linearity``
bench (``signoff sim`` run by hand on the circuits of commit ``1e4e4fa``).
The filter reads -36.7 dBc at 196 mVpp-diff and -28.7 dBc at 289 mVpp, so it
meets -35 dBc up to about 215 mVpp by the square law between them. The
common mode of every node pair stays within 6.0 mV of 1.05 V over the tone
window up to 196 mVpp and reaches 20.1 mV at the largest swing (436 mVpp),
beyond the 20 mV of the common-mode rows:

.. image:: plots/hd3_amplitude.png

The DAC's DNL in the 20 mismatch samples of the sign-off run's ``dac`` bench:

.. image:: plots/dac_dnl.png

The calibrated bandwidth over 1,000 mismatch draws a corner, from the model
fitted on the circuits of commit ``9247508`` (``make longruns``,
``doc/longruns.rst``):

.. image:: plots/longruns_calibration.png


The response and the calibration transient at tt are the same run's
``whole`` bench (code 33, 306.7 MHz, -36.5 dBc). The filter passes the tone
from about 500 ns, swells while the search tries the high codes near 950 ns,
and has settled before the window that opens 300 ns after ``done``. Every plot
but the layout's and the histogram is made by ``scripts/plots.py``
(``make datasheet``).

.. image:: plots/response_tt.png

.. image:: plots/calibration_tt.png

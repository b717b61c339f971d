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
MIM capacitors on its two nodes. Every cell's tail is a x10 mirror of the
tuning DAC's output ``itail``, so one code sets the gm of all eight cells.

While ``rst_n`` is low, the calibration loop is powered with its clock
phases stopped, so its references settle before the search starts. A
one-eighth replica of the gm cell, driven with 50 mV, delivers its
current into a gain-boosted common-gate integrator, and a switched capacitor
Cs of 5.06 pF clocked at 100 MHz takes the same charge back when the replica's
gm equals Cs times fclk. The difference integrates over 8 reference cycles,
with the drive reversed in the order + - - + + - - + so that every offset
cancels, and a StrongARM comparator reads its sign. After ``rst_n`` rises and is synchronised, a successive-approximation
search decides one bit in 12 cycles, from code 32, and ``done`` rises 75
cycles after ``rst_n``. The replica's leg carries half an LSB less than the
main leg, so the search ends on the nearest code. The loop is then powered
down and the code is held, so no reference-clock spur reaches the signal path.

The bandwidth is set once. If the die warms after calibration, the bandwidth
follows the drift of the gm cells' bias, and a new ``rst_n`` pulse calibrates
again.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - ``inp``, ``inn``
     - in
     - differential input, common mode 1.05 V +-50 mV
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

Characteristics
---------------

CHARACTERISTICS_TABLE

Plots
-----

The plots below were made by ``scripts/plots.py`` from the run of the
``whole`` bench named under each.

PLOTS

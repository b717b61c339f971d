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

Figures from the sign-off run of commit ``ae0260b`` made by ``.ci/run`` on a
clean clone, on the schematics with estimated wire loads. Typical is tt,
1.8 V, 27 C; the extremes are ss, 1.7 V, -20 C with high passives and ff,
1.9 V, 85 C with low passives.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
   * - Calibrated -3 dB bandwidth
     - 290.8
     - 296.9
     - 296.9
     - MHz
     - 282 to 318
   * - Group-delay variation, 30 MHz to f-3dB
     - 2.80
     - 3.16
     - 5.45
     - %
     - at most 10
   * - HD3, 200 mVpp-diff output, 50 MHz
     - -45.5
     - -45.2
     - -39.7
     - dBc
     - at most -35
   * - Gain of a 50 MHz tone
     - -1.20
     - -0.15
     - -0.05
     - dB
     - -1.5 to 0.5
   * - Calibration time
     - 75
     - 75
     - 75
     - cycles
     - at most 96
   * - Output offset sigma (30 samples, tt)
     -
     - 6.5
     -
     - mV
     - at most 8
   * - Supply power after calibration
     - 14.0
     - 17.3
     - 18.2
     - mW
     - at most 24 at tt
   * - Calibrated code
     - 8
     - 25
     - 48
     -
     - 0 to 63

The calibrated code is 8 at ff, 25 at tt and 48 at ss, so the tuning range
keeps 8 codes at the bottom and 15 at the top over the three corners. The
crossings of the supply and temperature range with the other process and
passive corners have not been run yet.

Known limits of this revision
-----------------------------

- The output common mode of the filter does not recover from a large tail
  step; at ss the calibration ends with it at 1.53 V while the tone still
  passes.
- The CMFB phase margin is 54.9 degrees at ff (60 required).
- The gm cell's DC gain is 42.8 dB at code 63 at ff (46 wanted).
- With mismatch, the calibration loop's residual gm error ranges from -6.8%
  to 23.6% over 10 samples.


Plots
-----

The plots were made by ``scripts/plots.py`` from the ``whole`` bench at tt
in the same sign-off run.

.. image:: plots/response_tt.png

.. image:: plots/calibration_tt.png

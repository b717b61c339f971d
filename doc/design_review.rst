Design review
=============

The plan was reviewed twice before and during the first design work, by
reviewers who saw only the requirements and the plan. The table keeps each
fault they showed, how severe it was, what was done about it and the bench,
test or run that covers it. Rows marked *open* are listed in
``signoff/pending`` until their cover has run.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 28 12 32 28

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - Cells at 30 dB of DC gain damp both nodes, which calibration cannot
       see: f-3dB falls 12.5% and group-delay variation reaches 12.7%.
     - Rows missed
     - Telescopic cascode cells. C1 and C2 are fitted against the whole
       filter's response, so the nominal output conductance is absorbed.
     - ``biquad`` bench (``a0_db`` at codes 0, nominal and 63, row
       ``cell_dc_gain`` of at least 46 dB); rows ``bandwidth`` and
       ``group_delay``. Open: 42.8 dB at code 63 at ff.
   * - Chopping by swapping the integrator's inputs leaves the virtual-ground
       offset and the buffer's bias mismatch in full (4% and 17% of gm).
     - Calibration fails
     - The drive is reversed and the integrator's output currents are
       commutated onto Cint, so every offset inverts.
     - ``calloop`` bench, 10 mismatch samples (row ``calloop_gm_error``).
   * - A 0.2 pF Cint steps 0.78 V a packet and overflows with one sigma of
       replica offset.
     - Calibration fails
     - Drive reversed every cycle, Cs in two antiphase halves, Cint of
       0.29 pF a plate to ground.
     - ``calamp`` bench prints ``swing_v`` (0.16 to 0.18 V at a three-sigma
       offset over the three corners, sign-off run of commit ``144a78e``);
       ``calloop``.
   * - The replica's own CMFB senses nothing on the integrator's virtual
       ground and runs to a rail.
     - Calibration fails
     - The replica's loads take the main cells' CMFB voltage ``vcmc``, and
       the integrator owns the common mode.
     - ``calamp`` with the replica attached; ``whole``.
   * - res_high_po's temperature coefficient leaves 4% of tuning span at the
       two crossings, and a part calibrated cold drifts 5.3% hot.
     - Margin lost
     - Open. The crossing runs (ff, 85 C, low passives and ss, -20 C, high
       passives at their own supplies) have not been made yet.
     - Crossing runs of ``whole`` (not yet run). ``whole`` prints ``code``.
   * - A sign-only search truncates, an error of one LSB on one side.
     - About 1% of bandwidth
     - The replica leg carries half an LSB less than the main leg, so the
       search ends on the nearest code (see the second review, case 1).
     - ``logic`` bench: nearest code for 82 targets; ``dac`` bench prints
       ``half_lsb_ratio``.
   * - An output load of "at most" one gm-cell pair and 30 fF moves f-3dB by
       3.4% between its ends.
     - Margin lost
     - The load is fixed at one gm-cell input pair and 30 +-10 fF a side,
       and ``whole`` carries it.
     - ``whole`` at both load ends (not yet run).
   * - Device capacitance does not follow the MIM over the cap corners, so Q
       moves by half the difference of the node shares. C1 and C2 were
       ambiguous between per-side and floating values.
     - Row missed at ss
     - C1 and C2 are per side. Cell capacitances from a hand run at tt give
       shares of about 0.32 on node 1 and 0.06 on node 2, an estimated 1.5%
       of Q. No dummy gate capacitance
       has been added yet.
     - ``biquad`` bench at ss and ff; row ``group_delay`` at every corner.
   * - The calibrated overdrive of 0.14 V at the cold, low-cap crossing gives
       -36.7 dBc of HD3.
     - Thin margin
     - None. The top-code headroom bounds the nominal overdrive.
     - Row ``hd3`` at every corner; crossing runs (not yet run).
   * - The 50 mV drive compresses the replica's chord gm by 0.5 to 1.6%.
     - About 0.6% of bandwidth
     - Kept. Cs is sized 6% above gm_rep/fclk, which centres the whole
       filter's calibrated bandwidth over the three corners (290.8 to
       296.9 MHz), and the model is to carry the rest.
     - Row ``bandwidth``; row ``model_agreement`` (model not built yet).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 28 12 32 28

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - The half-LSB unit added to the replica during the search makes the
       search end 0.5 to 1.5 LSB low.
     - Up to 2.9% of gm
     - The replica leg carries half an LSB less than the main leg at every
       code, which rounds to the nearest code.
     - ``logic`` bench (its loop model carries the half LSB on the replica
       side); ``dac`` bench ``half_lsb_ratio``.
   * - Commutating Cint leaks through the buffer's output parasitics, so
       alternating offset packets no longer cancel.
     - Up to 3.5% of gm
     - The drive order is + - - + + - - +, which cancels the leak to first
       order. ``calloop_gm_error`` is a binding row of the project's own.
     - ``logic`` bench checks the order of every bit; ``calloop`` mismatch
       samples.
   * - No bench measures the calibrated bandwidth of the extracted biquad.
     - Row ``bandwidth`` unproven
     - Not built yet. Once the biquad is drawn, ``whole`` takes its extracted
       netlist for both biquads, in the AC run at the found code too, and
       fails if it is missing.
     - Open, listed in ``signoff/pending``.
   * - The half of Cs that dumps on phi1 is charged under the opposite drive,
       so the two halves cancel.
     - Calibration fails
     - That half takes its polarity from ``rev`` while phi2 is high, and the
       logic changes ``rev`` on the falling edge with the next cycle's value.
       The replica and the plates take ``rev`` only in the gap after the
       rising edge.
     - ``calloop`` and ``whole`` (the search converges on transistors at
       three corners); the timing diagram is in the calibration loop's
       timing document.

Review of the changed plan
--------------------------

The first circuits moved the controls to the falling edge, latched them in
the non-overlap gap, powered the loop during reset, buffered ``vcm`` and fed
the replica's cascodes from the main cells. A fresh reviewer who saw only the
requirements and the plan, with these changes described, worked them by
hand. No circuit was simulated in that review.

.. list-table::
   :header-rows: 1
   :widths: 28 12 32 28

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - The gap latches switch about six cell stages after the gap opens, but
       the gap is about 150 ps at ff, so the commutation can land after half
       A starts to dump, a 1 to 2% gm error.
     - High
     - Open. The phase_gen bench, run by hand, gave a gap of 0.43 ns at tt,
       and an earlier version of the block 0.32 ns at ff. The
       latches need to open from the gated clock's edge or the gap after the
       rising edge must grow, and a ``phase_gen`` row must show the margin at
       ff and ss.
     - Listed in ``signoff/pending``.
   * - The floating 36 pF across the taps droops at every charge phase. The
       replica sees the mean and Cs the peak, so the bandwidth comes out
       about 1.3% high.
     - High
     - Open. The ``vcm`` bench, run by hand at tt before the ``vcm`` buffer
       was added, gave a droop of 1.16%. Cs is sized against
       the whole filter's calibrated bandwidth, which takes the mean offset
       in. Its spread over the corners remains.
     - ``whole`` at three corners; listed in ``signoff/pending``.
   * - With the clock stopped there is no gap, so the gap latches hold random
       values in reset and the integrator is not held.
     - High
     - Fixed. The latches are held open while ``run`` is low, so the
       logic's idle values (integrator in reset) reach the loop.
     - ``whole``. A second calibration after ``done`` is not yet benched.
   * - No minimum ``rst_n`` width is given, and the loop is off after
       ``done``, so a short pulse leaves it 50 ns to start.
     - Medium
     - The datasheet requires ``rst_n`` low for at least 500 ns on every
       reset.
     - Not yet benched (second pulse in ``whole``).
   * - The replica's loads follow ``vcmc``, which moves with the main tail
       line after each code step, so up to 22% of the replica's current
       flows into the integrator as common mode.
     - Medium
     - Open.
     - Listed in ``signoff/pending``.
   * - Half A's polarity latch opens before ``rev`` changes, so at a
       transition half A first charges with the wrong polarity and draws
       three times the charge from the taps.
     - Medium
     - Open. The packet itself has the right sign.
     - Listed in ``signoff/pending``.
   * - The new ``vcm`` buffer and the two tap buffers are feedback amplifiers
       with no stability bench.
     - Medium
     - Open.
     - Listed in ``signoff/pending``.

The reviewer found the cycle count (75 of 96), the clock gating by ``run``,
the polarity of both halves in every cycle and the nearest-code rounding of
the half LSB sound.

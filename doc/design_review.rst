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
       ``group_delay``. Open: 45.6 dB at code 63 at ff.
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
     - Open. ``make crossings`` runs ``whole`` at every process corner at
       both supply and temperature ends, with the passives set against the
       transistors and at both load ends, and records the result in the
       crossings document. All sixteen cases were run on commit
       ``c808489``: ff with high passives ends on code 63 (293.1 MHz), and
       the bandwidth reaches 325.6 and 327.1 MHz at 1.7 V and 85 C (tt and
       ff), where ``calloop`` still lands on its target, so the rest is the
       filter's f0 and Q at a high code (open).
     - ``make crossings``; ``whole`` prints ``code``.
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
     - C1 and C2 are per side. With the wider pair of the redesign, node 1
       is 77% device capacitance and node 2 18%, and the ``biquad`` bench
       gives Q of 0.562 at ss and 0.606 at ff against 0.579 at tt in the
       sign-off run of commit ``874a919``. No dummy
       gate capacitance has been added yet (open).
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
       296.9 MHz), and the model carries the rest: its replica chord gm is
       a law of its own at the 50 mV drive, fitted over all 64 codes.
     - Row ``bandwidth``; row ``model_agreement`` (``model`` bench,
       ``chord_pct`` printed at every corner).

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
     - The biquad is drawn (``make layout``) and listed with its layout in
       both configurations. ``whole`` takes its extracted netlist for both
       biquads, in the transient and in the AC run at the found code, and
       stops if the cells' netlist holds no extracted biquad.
     - ``whole`` at tt, ss and ff (row ``bandwidth``); ``biquad`` of
       ``signoff/biquad.toml`` (row ``biquad_group_delay``).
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
     - Fixed. One more delay cell widens the gap after the rising edge, and
       the gap detector and ``st`` are single a21o and a31o cells. The
       latches now settle 129 ps (ss) to 446 ps (tt) before the next phase
       edge.
     - ``phase_gen`` rows ``gap_latch_margin`` (at least 100 ps),
       ``gap_latch_after_phi2`` and ``phase_nonoverlap`` at every corner.
   * - The floating 36 pF across the taps droops at every charge phase. The
       replica sees the mean and Cs the peak, so the bandwidth comes out
       about 1.3% high.
     - High
     - Kept and accounted. The ``vcm`` bench prints ``droop_pct`` (1.18% at
       ss to 1.71% at ff), and the calibration account carries the droop as
       a term of Cs. Its spread over the corners, about +-0.3%, remains.
     - ``vcm`` bench at every corner; the calibration account.
   * - With the clock stopped there is no gap, so the gap latches hold random
       values in reset and the integrator is not held.
     - High
     - Fixed. The latches are held open while ``run`` is low, so the
       logic's idle values (integrator in reset) reach the loop.
     - ``whole``, which at each corner runs a second calibration after
       ``done`` and the tone.
   * - No minimum ``rst_n`` width is given, and the loop is off after
       ``done``, so a short pulse leaves it 50 ns to start.
     - Medium
     - The datasheet requires ``rst_n`` low for at least 500 ns on every
       reset.
     - ``whole``: a 500 ns ``rst_n`` pulse after the tone and a second
       calibration at every corner (rows ``recalibration_code``, at most one
       code of change, and ``recalibration_time``).
   * - The replica's loads follow ``vcmc``, which moves with the main tail
       line after each code step, so up to 22% of the replica's current
       flows into the integrator as common mode.
     - Medium
     - Fixed. The replica's loads are fed forward from a copy of its own
       tail on ``irep``, so they follow every code step, and the
       integrator's own loop takes the residue.
     - ``calloop`` (from the replica's own DAC leg); ``whole``.
   * - Half A's polarity latch opens before ``rev`` changes, so at a
       transition half A first charges with the wrong polarity and draws
       three times the charge from the taps.
     - Medium
     - Not seen in the circuit. With ``rev`` arriving as in ``whole`` (0.35 ns
       and a kit buffer after the falling edge), half A's latch settles 181
       to 218 ps before its charge-phase switch closes, so no charge is drawn
       with the wrong polarity. The margin is held by a row.
     - ``phase_gen`` row ``half_a_polarity_margin`` (at least 100 ps).
   * - The new ``vcm`` buffer and the two tap buffers are feedback amplifiers
       with no stability bench.
     - Medium
     - Fixed. The ladder regulator and the ``vcm`` buffer got series
       resistors on their Miller capacitors, and the tap buffers smaller
       Miller capacitors with resistors.
     - ``vcm_loops``: five rows of at least 60 degrees at every corner, with
       the switched capacitor parked and running.

The reviewer found the cycle count (75 of 96), the clock gating by ``run``,
the polarity of both halves in every cycle and the nearest-code rounding of
the half LSB sound.

Review of the first cut
-----------------------

A fresh reviewer read the first cut's netlists, benches and documents and
ran two decks at ss; the ``whole`` transients of the clean-clone sign-off run
were replotted and ``whole`` was run with four mismatch samples at tt. The
signal path's common-mode control was redesigned from these findings.

.. list-table::
   :header-rows: 1
   :widths: 28 12 32 28

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - At ss the output common mode oscillated between 0.21 and 1.54 V with
       a period near 0.95 us; with mismatch at tt two of four ``whole``
       samples swung 0.3 to 1.5 V and one had no output.
     - Every ss figure untrue
     - The PMOS loads carry 0.6 of the tail, a quarter fed forward from the
       DAC's current and the rest following each cell's own tail, and one
       common-mode amplifier a node trims the rest through sinks at the
       pair drains, with the range to source and sink it.
     - ``cm_startup`` at every corner and with 10 samples (rows
       ``filter_cm_settling``, ``filter_cm_settling_mismatch``); ``whole``
       prints ``cm_error_mv`` (rows ``whole_cm``, ``whole_cm_mismatch``).
   * - At ss, 1.7 V, -20 C and code 63 the tails sat at 0.186 to 0.217 V,
       and ``vcm_ref`` gave 1.014 V.
     - Headroom missed, root of the oscillation
     - Pair W = 72 um, L = 0.4 um in its own p-well with the body on the
       tail; ``vcm_ref`` has a bandgap core of its own.
     - Row ``tail_headroom`` (``biquad`` bench, DAC's code-63 current);
       rows ``vcm_accuracy`` and ``vcm_matching``.
   * - Three slow integrating trims on node 1 fought each other, their
       amplifiers differing by about 8 mV.
     - Node 1 held by a third of its range
     - One common-mode loop a node. The cells on a node share its control
       line, and one amplifier holds both its proportional and its integral
       path.
     - ``offset`` prints every node's control voltages over 30 samples;
       ``cm_startup`` with mismatch.
   * - Replica-to-main tracking of 2 to 2.7% of gm sigma from 5 to 8 um2
       mirror devices; no bench saw it.
     - Bandwidth row missed on ordinary dies
     - Every tail-mirror device is one unit of W = 4 um, L = 1.5 um; both
       diodes 12 units, the replica's tail 9, the main tails 72.
     - Row ``tracking`` (20 samples); row ``bandwidth_mismatch`` (``whole``,
       8 samples).
   * - The ``cmfb`` bench used an ideal tail and an ideal 1.05 V and opened
       only node 1, so the node-1/node-2 loop stayed closed inside it.
     - Stability row proved nothing
     - ``cmfb`` opens both node loops and the cells' coupling between the
       nodes at once, with the real bias, DAC and ``vcm_ref``, at codes 0 and
       63.
     - Row ``cmfb_phase_margin`` at every corner; ``cm_startup``'s input
       common-mode step.
   * - ``whole``'s AC run started from nodesets, so its bandwidth and group
       delay came from a state the transient did not hold.
     - Figures untrue
     - No nodeset. ``whole`` writes the AC run's operating point and fails
       unless every signal node is within 20 mV of its mean over the tone
       window.
     - ``whole`` at every corner and sample.
   * - Cs was sized 6% above gm_rep/fclk to centre the corner results.
     - Bandwidth margin unaccounted
     - Cs = 1.0097 gm_target/fclk from an account of chord compression, tap
       droop, half LSB, switch resistance with X parasitics and the
       replica-to-main ratio, each from a block run. About 3% of the old 6%
       was the integrator's systematic error, removed with longer sinks.
     - The calibration loop's account in its timing document; ``calloop``
       holds its result against that account.
   * - The built biquad had f0 = 472 MHz and Q = 0.622 where the
       specification gives 532 MHz and 0.577.
     - Section values unexplained
     - C1 and C2 are computed term by term from the lone cell's Gm, output
       conductance, excess phase and node capacitances, which gives 527 MHz
       and 0.579 at tt. Q moves to 0.562 and 0.606 at the cap corners
       (open). The sign-off run of commit ``874a919`` gives 529.9 MHz and
       0.579 at tt.
     - ``biquad`` prints ``f0_mhz`` and ``q``; the datasheet gives the
       realised values.

Review of the redesigned signal path
------------------------------------

The redesign changed the plan (cell sizes, feed-forward loads, one
amplifier a node, the filtered tail line, the replica's loads, Cs, Cint,
``vcm_ref`` and ``phase_gen``). A fresh reviewer who saw only the
requirements, the plan and a description of these changes worked them by
hand and with single-device decks of the kit. The findings and what was
done about each:

.. list-table::
   :header-rows: 1
   :widths: 28 12 32 28

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - The W = 72 um pair runs at an overdrive near 0.13 V when calibrated,
       and a model of both biquads with the pair's real I-V gives HD3 of
       -34.2 to -34.6 dBc at 100 mV peak over the three corners.
     - Binding row at risk
     - Fixed with thin margin. W = 56 and 60 um pairs gave -37.4 and
       -36.7 dBc at ss on an ideal tail current but left the tails near
       0.32 V at ff and code 63, where node 1 and node 2 oscillated in common
       mode after a code step. The pair is W = 64 um, with the node
       capacitors and Cs at 0.98 of the W = 72 um design's, and ``whole``
       gives -35.1 dBc at ss (design-failure log: narrow pair oscillated in
       common mode at ff).
     - Row ``hd3`` at every corner in ``whole``.
   * - Transmission-gate switches at mid-rail lose their drive at ss, so the
       SC packets would not settle and the loop would end low.
     - High, if the switches were gates
     - Not applicable as built. The switches are single lvt PMOS devices of
       W = 80 um, twice the width at which the plates were still ramping at
       ss (design-failure log, landing followed the kit cells' delays at
       ss); the row ``bandwidth`` holds at ss with them.
     - ``calloop``; ``whole`` at ss.
   * - The 0.63 us tail line lags the search, so the main cells' gm is up to
       31% off at ``done`` and takes 1.6 to 2.6 us to come within 0.5%.
     - High
     - Met. The tails' gates now hang on the diode behind 300 ohm, and the
       load reference takes its gate from the diode and is drawn at the
       loads' finger, so the loads move with the tails and carry 0.594 to
       0.603 of the tail at every code and corner. The tails settle to 0.1%
       in 131 ns after one LSB and 312 ns after half the range, and every
       node is back within 20 mV 220 ns after a code step (``cm_startup``
       at tt, ss and ff and a step bench at tt, runs by hand). ``whole``
       reads its tone 300 ns after ``done``. The same line had also held the
       replica's cascode gate line ``vbcn`` during the search, which ended
       the whole circuit's search at code 62 at tt; the replica makes its
       own cascode bias from its DAC leg.
     - ``whole`` with its second calibration at every corner;
       ``cm_startup``.
   * - The Cs account mixes sign conventions, and its chord term (-0.58%)
       is too small for the wider replica pair (about -1.8% by hand).
     - Bandwidth about 1 to 3% high
     - Fixed. The account is made with one sign convention (a positive term
       lands the loop with more gm than Cs*fclk): chord compression +1.32%,
       tap droop +1.43%, switches, settling and integrator +4.65% in the
       loop's own bench, and +2.14% more in the whole circuit, so
       gm_target/(1.0985*fclk) is 6.48 pF; Cs is 6.56 pF, 1.2% above, for
       HD3 at ss (the calibration loop's document, sizing of Cs).
     - ``calloop``; row ``bandwidth`` at every corner.
   * - The node device shares (77% and 18%) move Q by -3.3% and +5.0% at
       the cap corners, against the +-2% budget, and group-delay variation
       reaches 9.3% at ss by hand.
     - Row ``group_delay`` at risk at ss
     - Open. The group-delay row holds at ss (8.18% in the sign-off run of commit ``b8dd2df``),
       but the cap corners' Q moves f-3dB by about 1.9 times as much, so ss
       calibrates near 288 MHz and ff near 312 MHz. Equalising the shares
       would need about 2 pF of gate capacitance on node 2 a side, whose
       voltage dependence HD3 would see.
     - ``biquad`` at every corner; row ``group_delay``.
   * - The tail-mirror unit runs at gm/ID 7 to 13, not in strong inversion,
       so replica-to-main tracking is 0.45 to 0.63% sigma of gm.
     - Bandwidth margin
     - Open. ``tracking`` misses +-1.5% in 3 of 20 samples at tt (-1.81% to +1.61%, sign-off run of commit ``b8dd2df``). The
       replica's chain alone at L = 3 um narrowed the spread but moved the
       nominal to -0.65%, and both chains at L = 3 um, tried in the bench's
       own copies, met the row (-1.16% to +0.93%). That unit change for every
       tail is the next step.
     - Row ``tracking``.
   * - Cint stayed at 0.29 pF while Cs grew to 7.46 pF, so the integrator
       would leave its swing at 1.6 sigma of replica offset.
     - Calibration fails on some dies
     - Fixed. Cint grew with Cs to 0.40 pF a plate, and then to 0.82 pF with
       cascoded sinks, which also removed most of the replica's offset from
       the result (the calibration loop's document, mismatch).
     - ``calamp`` prints ``swing_v``; ``calloop`` samples.
   * - The cell's gain is 45.6 dB at ff and code 63, against 46 dB at every
       code and corner.
     - Low (ff calibrates near code 10)
     - Open. The row stays as written.
     - Row ``cell_dc_gain``.
   * - At an input common mode of 1.00 V the V2I tail at ss and the top
       code falls to 0.28 V.
     - Low
     - Not benched yet. The tail-headroom row holds at the 1.05 V the
       specification states.
     - None yet.
   * - The plan's tables (power, HD3, Cs, C1, C2, Cint, mirror gm/ID) no
       longer describe the circuit.
     - Low
     - The datasheet gives the built values.
     - Datasheet.

Review of the calibration, tail-line, reference and pair changes
----------------------------------------------------------------

A later round changed the integrator (cascoded sinks, Cint of 0.82 pF, a
wider reset short), the tail line (300 ohm, load reference on the diode),
the tap buffers and core mirror of ``vcm_ref``, the pair (W = 64 um) with
the node capacitors, the replica pair and Cs, and added a comparator offset
row. A fresh reviewer who saw only the requirements, the plan and a
description of these changes (with the node capacitors at 0.95 of the
W = 72 um design's, before the final 0.98) worked them by hand and with
decks of one to five devices, with sizes of its own for parts it could not
see. The findings and what was done about each:

.. list-table::
   :header-rows: 1
   :widths: 28 12 32 28

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - A lone W = 64 um pair at 100 mV peak gives -34.6 dBc at the tt
       calibrated point and -32.0 dBc at ss, -20 C, which puts the filter
       near -32.8 dBc at ss and about -31 dBc at the cold low-cap crossing.
     - Binding row
     - Partly met. With the node capacitors at 0.98 the whole circuit gives
       -35.1 dBc at ss, -36.6 dBc at tt and -37.4 dBc at ff in the sign-off run of commit ``b8dd2df``,
       so the filter cancels more than the lone pair suggests. At -20 C the
       crossings give -31.3 to -34.8 dBc (ff at both supplies, tt at both,
       ss at 1.9 V; crossings document, commit ``c808489``). A pair at a third
       of the W/L needs the headroom found elsewhere first.
     - Row ``hd3`` in ``whole``; ``make crossings``.
   * - The tail has 0.29 V at ss, 1.7 V, -20 C and the top code with a
       1.05 V input (0.24 V at a 1.00 V input), and the 72-unit tail carries
       only 0.952 of its ratio at 0.30 V.
     - High
     - Not met as stated. The ``biquad`` bench gives the tail 0.320 V there
       with the DAC's own code-63 current, above the row. A 1.00 V input
       common mode is still not benched.
     - Row ``tail_headroom``.
   * - The mirror unit runs at gm/ID 9.3 to 12.6, so tracking is 0.65 to
       0.95% sigma of gm before the DAC legs, against the plan's 0.5%.
     - High
     - Open. The row misses in 3 of 20 samples (sign-off run of commit ``b8dd2df``). Both chains at L = 3 um met
       it in the bench's own copies, and a 2 by 2 series-parallel unit is
       the reviewer's alternative. The plan's gm/ID of 6 cannot coexist with
       a 0.3 V tail, so it becomes an area rule.
     - Row ``tracking``.
   * - Node device shares of 0.77 and 0.17 move Q by about 3.4% at the MIM
       corners, outside the +-2% budget, and leave little group-delay margin
       at high caps.
     - High
     - Open. The group-delay row holds at ss (8.18%, sign-off run of commit ``b8dd2df``). A nominal Q about 1.5%
       high is the reviewer's fix. Equalising the shares would move f-3dB
       by about 8% and is not pursued.
     - Rows ``group_delay`` and ``bandwidth`` at every corner.
   * - The account's +2.90% for switches, settling and the integrator is the
       remainder of one landing, and chord compression runs from about 1%
       (85 C) to 2.7% (ff, -20 C) against one +1.44% term.
     - High
     - Split in the model, not in Cs. The model bench takes the chord term
       at every code and corner, and splits the remainder into Cs's
       switches and settling (from probes on Cs's side of X in the search's
       first trial, +1.25% at tt, +2.59% at ss, +6.23% at ff with the
       present switches) and the integrator's share, still one constant
       from a landing at tt (+1.97%). The model is 0.12% (tt), 1.30% (ss)
       and 2.94% (ff) off the transistors (``model`` by hand on the present
       circuits), so ff is within 0.06% of the row's limit.
     - ``model`` bench (``droop_pct``, ``remainder_pct``, ``chord_pct``),
       row ``model_agreement``; ``calloop``; rows ``bandwidth`` and
       ``bandwidth_mismatch``; ``make crossings``.
   * - The integrator's output cascode needs its drain above about 0.47 V,
       which the plates reach on a 3 sigma replica offset at tt, and ``vry``
       from a resistor moves from 0.63 V at tt to 0.87 V at ff.
     - High
     - Open (design-failure log, Cint's common mode from a resistor).
       ``calloop`` with 10 samples holds the row, but ``calamp`` reports a
       swing of 0.094 V at tt. ``vry`` from the bandgap and a cascode gate
       from a replica of the sink are the fix.
     - ``calamp``; ``calloop`` samples.
   * - Cell gain at ff, 85 C, 1.7 V and code 63 is about 45.2 dB with the
       pair at 0.25 V of drain voltage, and the lvt L = 0.25 um NMOS
       cascode is the weak side.
     - Medium
     - Open. An NMOS cascode of L = 0.35 um or a pair kept at 0.35 V of
       drain voltage is a sixth attempt on the row, not tried yet.
     - Row ``cell_dc_gain``.
   * - The 300 ohm zero (9 ns) does not track the ``vbp`` pole, which runs
       from 4.1 to 12.8 ns over codes and corners, so a 32-code step leaves
       about 165 uA a side on node 1 for about 10 ns.
     - Medium
     - Met at the locked corners: ``cm_startup`` steps 0, 27 and 63 and
       keeps every node within 20 mV at tt, ss and ff, and the nodes recover
       within 220 ns. The supply ends at each corner are not run.
     - Row ``filter_cm_settling``.
   * - ``vcm_ref``'s core mirror gate sits 0.1 to 0.36 V above ground at
       1.7 V, the tap-buffer pairs go into triode above about 20 uA, and a
       slow supply ramp at ss is not shown.
     - Medium
     - Open. ``vcm_startup`` holds at tt, ss and ff with the bench's ramp,
       and ``vcm`` at 85 C and 1.7 V is within 14 mV at tt, ss and ff (runs
       by hand). A 10 us ramp at ss held the core high until the supply
       settled, which the amplifier's longer tail removes (design-failure
       log). A 1 ms ramp is not run.
     - Rows ``vcm_settling``, ``vcm_accuracy`` and ``slowramp_code``.
   * - The half-LSB signal on Cint is about 9.5 mV, and a sigma from 20
       samples read at 2.95 mV allows 4.4 mV at 95% confidence.
     - Low
     - Noted. 3 mV of offset is 0.09% of gm at the integrator, so the row
       is kept as a check of the comparator, with that caveat.
     - Row ``comparator_offset``.
   * - The node totals need Gm = 6.02 mS for 532 MHz without excess phase,
       while the loop aims at 5.62 mS, so excess phase carries about 7% of
       f0 with no budget line.
     - Medium
     - Reason for none in the circuit. The excess phase (91 mrad at
       532 MHz) is a term of the node capacitors' sizing in the biquad, and
       the model carries it as the cell's excess delay Cx/gm, fitted to the
       extracted filter's AC at two codes.
     - ``biquad`` f0 and Q; ``model`` bench (``tau_ps`` and ``cx_ff``
       printed at every corner, row ``model_agreement``).

Review of the drawn core
------------------------

The drawn biquad departs from the plan's placement. Each cell's input pair
has its body on its own tail, so it needs a p-well of its own in a deep
n-well, and the four cells' pairs cannot share two rows. Each pair is
common-centroid on its own (quarters ABBA over BAAB, poly dummies at the row
ends), the C1 and C2 halves sit side by side at the same height, and C1 and
C2 were refitted on the extracted netlist. Simulation takes that netlist
with each device's fingers merged. A fresh reviewer who saw only the
requirements, the plan and a description of the change worked it through
with its own device runs.

.. list-table::
   :header-rows: 1
   :widths: 28 12 32 28

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - Magic counts the met4 that covers a MIM's top plate as capacitance
       to the bottom plate (108.5 fF for a 35.6 um plate), which silicon
       does not have, so the refitted C2 would be about 110 fF short and
       the calibrated bandwidth about 5% high (above 318 MHz at low
       passives).
     - High
     - Fixed. The top plate is reached by met4 straps over a fifth of the
       plate at most, each plate's capacitance to vss fell from 121 to
       47 fF, and C1 and C2 were refitted on the new extraction.
     - Test ``test_mim_top_plate_straps_cover_a_fifth_of_the_plate_at_most``;
       ``biquad`` of ``signoff/biquad.toml``; ``whole`` (row
       ``bandwidth``).
   * - Node 1 is 85% devices and wiring and node 2 about 20%, so the
       passive corners move C1 and C2 by different factors and Q by -3.5%
       and +4.5%, against the plan's budget of +-2% from all sources.
     - Medium
     - Reason for none. The group-delay rows hold (the drawn pair at
       8.65% at ss, ``whole`` at its corners). The review's hand model puts
       the calibrated bandwidth's move with the passives under 1%; no run
       has measured that share apart from the corners. The review's fix,
       not taken, moves about 1 pF a side of node 2's MIM into
       dummy-gate capacitance so that both nodes move alike.
     - ``biquad`` of ``signoff/biquad.toml`` at tt, ss and ff (Q printed);
       ``whole`` at its corners.
   * - The tail at code 63 at ss, -20 C could sit at 0.29 to 0.30 V with the
       pair drains at 0.65 to 0.8 V, under the 0.3 V rule.
     - Medium
     - Not shown on the circuit. The row measures the input cell's tail on
       the extracted biquad with the DAC's own code-63 current.
     - Row ``tail_headroom`` (``biquad`` bench of ``signoff/nowlip.toml``).
   * - The merge of fingers was checked outside the benches' ngspice mode,
       where eight fingers and one device of nf = 8 differ by 3% in
       current, so the merged netlist was not shown to equal the
       extraction.
     - Low
     - Fixed. In the benches' mode (``ngbehavior=hsa``) the two carry the
       same current to six digits, and the biquad pair bench run per finger gave
       f0 and Q within 0.2% of the merged run.
     - Test ``test_merged_device_carries_the_fingers_current_in_ngspice``.

Review of the drawn filter
--------------------------

A fresh reviewer read the netlists, benches, sign-off configuration and
records of the filter with its drawn biquad, and ran nothing. The table
holds its findings on the second DC state and on HD3 read at the source,
a row on the kit cells' extracted netlists and its finding on the code's move with the supply.
Its findings on Q against the MIM corners, the tuning range at the hot crossings and the
placement are not entered yet.

.. list-table::
   :header-rows: 1
   :widths: 28 12 32 28

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - Slow supply ramp at ss: the biquads relax between node 2 at 0.15 V
       and node 1 at 1.6 V, driven by a starved cell's fed-forward loads.
     - High
     - Loads follow each cell's own tail.
     - Rows ``escape``, ``slowramp_cm``; fault ``loads_on_shared_line``.
   * - ss with the kit cells as laid: the phases shorten, Cs does not settle
       through its switches and X, and the search lands ten codes low.
     - High
     - Plate switches W = 80 um, integrator X path at 400 uA a side, Cs
       sized again from its account.
     - Rows ``bandwidth``, ``hd3``; ``whole`` takes the extracted kit
       cells.
   * - The code follows the supply at tt and 85 C; at 1.7 V the loop
       landed 17% fast.
     - High
     - Replica cascodes at one eighth of the main ones on their own
       mirror, commutation switches doubled, Cs 6.56 pF.
     - Row ``bandwidth_low_supply_hot``.
   * - HD3 read with 200 mVpp-diff at the source, about 196 mVpp at the
       output, so the ss figure passed below the specified swing.
     - Medium
     - ``whole`` sets the output's fundamental to 200 mVpp-diff before the
       window.
     - Rows ``hd3_swing``, ``slowramp_hd3_swing``.

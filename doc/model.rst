NOWLIP model
============

The model (``nowlip/model.py``) is NOWLIP in a few equations, with every
parameter taken from block runs on transistors at one corner. We use it for the
records that are too long for CI (``make longruns``) and hold it to the
transistors on one figure, the calibrated -3 dB bandwidth (row
``model_agreement``, at most 3%).

The filter
----------

Each biquad is a two-integrator loop of four equal cells. Per side, with all
voltages differential,

.. code-block:: text

   (s C1 + G + go1) v1   = G vin - G vout + in1
   (s C2 + go2)     vout = G v1 + in2
   G = gm exp(-s Cx / gm)

so an ideal biquad has f0 = gm / (2 pi sqrt(C1 C2)), Q = sqrt(C1 / C2) and a
group delay of C2 / gm at DC. The two biquads are taken as equal, since the
second is loaded by one cell's input pair and 30 fF, as the first is by the
second. in1 and in2 are the cells' noise currents, three cells on node 1 and
one on node 2.

The excess delay Cx / gm belongs to an inner node of the cell whose charging
transconductance grows with the tail current, so it shrinks as the code rises.
A fixed delay fitted at two codes put the bandwidth between them 1.7% high
(see the design-failure log); with Cx, and the fit stopped at the -3 dB frequency, it holds to 0.1% at tt and ff.

gm, the DAC and the replica
---------------------------

The DAC's two legs are each a base current and six bit currents, fitted to the
legs' currents at all 64 codes. The filter cell's gm, and the replica's
small-signal and chord gm (the latter at the 50 mV drive), are each a law
ln gm = a + b ln I + c (ln I)^2 in the leg current, fitted over the same 64 codes.
The replica's leg runs half an LSB below the main leg while the search runs,
which is what makes the search land on the nearest code.

The replica-to-main ratio is the cell's gm against eight replicas' at the same
leg current (``ratio_pct``). A mismatch draw multiplies the cell's gm by
``1 + tracking_error``. The row ``model_ratio`` reads ``ratio_pct`` from the
bench run as ``model.py ratio``, which fits the same model from the block runs,
the first trial's charges and the fit codes' AC without the transistor search.
In the clean-clone CI run of commit ``da7a4c0`` both gave 0.0918% at tt,
0.8426% at ss and -0.5049% at ff, and the planted one-seventh replica gave
-11.40%, -10.78% and -11.77%.

The calibration loop
--------------------

One decision integrates eight cycles, the drive reversed in the order
+ - - + + - - +. In each cycle the replica delivers its chord gm times the drive
into X and Cs takes back a charge set by its in-loop conductance. The integrator
commutes with the drive, so the signal adds and the replica's offset cancels to
first order; the rest of the offset, 0.02 code per mV (the calibration loop's
documentation, Mismatch), is kept as ``offset_residue``. The comparator keeps
the trial bit while the plates say that the replica is still slower, with its
offset referred to the plates, and the search runs from the top bit down.

The balance carries every term of the account of Cs (calibration loop's
documentation, Sizing of Cs):

.. list-table::
   :header-rows: 1

   * - Term
     - In the model
     - From
   * - Chord compression at 50 mV
     - the chord-gm law itself
     - the replica in the loop's bias, 64 codes
   * - Tap droop
     - ``droop``, Cs's sampled tap over its mean
     - the first trial of the transistor search (code 32)
   * - Half LSB
     - the replica leg's own DAC fit
     - the DAC's legs, 64 codes
   * - Switch resistance and settling
     - ``remainder``, Cs's demodulated in-loop conductance over
       Cs*fclk*(1 + droop)
     - the first trial of the transistor search, through probes on
       Cs's side of X
   * - Integrator and its reset
     - ``integrator``, a constant of +1.19%
     - the landing at tt (see below)
   * - Replica to main
     - the cell's and the replica's gm laws
     - the filter cell and the replica, 64 codes

The first trial is run with the search whatever the corner, so the terms that it
gives are not read from the landing. Only ``integrator`` is. With Cs's and the
replica's charges demodulated over the eight cycles, the balance still fell
two codes short of the transistors' landing at tt, because the integrator and
its reset add to the plates what the currents at X do not show. No block run
isolates that share, so we take it, once, from the model bench at tt: the
transistors land at code 30, where the replica's in-loop chord gm is 0.64% to
1.75% above Cs's in-loop conductance, and the middle of that code step is used
(run by hand on the circuits with the commutation switches of two 1 um
devices a type; with one device a type the share was 1.48% to 2.45%, at code
34 on the circuits of commit ``c1f744b``).
At ss and ff the same constant is kept, which is where the model's error
comes from.

The bench
---------

``model`` (``benches/model.py``) makes its block runs, fits the model, runs
the model's search and compares its bandwidth with that of the transistors,
all at one corner:

.. list-table::
   :header-rows: 1

   * - Run
     - Circuit
     - Gives
   * - ``blocks``
     - the tracking bench's DAC, main diode and tails, with the replica as the
       loop holds it (outputs at 1.05 V), and Cs's four plates
     - DAC legs, replica small-signal and chord gm, Cs
   * - ``cell``
     - the DAC's main leg into ``lpf_bias``, one filter cell with its
       common-mode amplifier, outputs held at 1.05 V
     - the filter cell's gm at every code
   * - ``search``
     - the calibration loop bench's circuit, one transient a bit
     - the transistors' code; droop and in-loop conductances from code 32
   * - ``filter``
     - bias, DAC, the two extracted biquads and their next stage
     - AC at codes 12 and 56 for the fit, and at the transistors' code
   * - ``noise``
     - one filter cell with its bias and common-mode amplifier, loaded by
       2 kohm
     - the cell's input-referred noise, 50 to 500 MHz

The biquad's C1, C2, go1, go2 and Cx are fitted to the AC at codes 12 and 56,
which bracket the landings at every corner, in log magnitude and phase up to
the higher code's -3 dB frequency. Each AC run counts only if its operating
point holds every node pair within 20 mV of vcm. The bench prints
``bw_error_pct``, the magnitude of the model's calibrated bandwidth against the
transistors', and writes the fitted model to ``model.json``; ``make model
CORNER=…`` keeps it as ``build/model/CORNER.json``.

Noise
-----

The noise figure is an estimate. ngspice's devices are silent in transient and
it has no periodic noise analysis, so the cell's input-referred density comes
from ``.noise`` at its operating point, averaged over 50 to 500 MHz, and the
model sums the eight cells' currents through the node gains to the output. The
calibration loop is off after calibration, so no clocked noise reaches the
signal path.

Results
-------

The ``model`` bench of the sign-off run of commit ``40f316b`` (no mismatch).
Runs by hand with ``signoff sim`` on the circuits of commit ``c1f744b`` gave
the same figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Transistors' code, f-3dB (MHz)
     - 34, 308.9
     - 55, 290.6
     - 15, 320.0
   * - Model's code, f-3dB (MHz)
     - 34, 308.6
     - 54, 288.9
     - 17, 328.6
   * - ``bw_error_pct``
     - 0.11
     - 0.60
     - 2.67
   * - ``droop_pct``, ``remainder_pct``
     - 3.32, -1.35
     - 2.58, -6.50
     - 3.61, 3.86
   * - ``chord_pct``
     - 1.41
     - 1.70
     - 1.22
   * - ``ratio_pct``
     - +0.26
     - +0.79
     - -0.32
   * - Fit error (rms)
     - 0.0046
     - 0.0037
     - 0.0102
   * - Output noise, 1 MHz to 3 GHz (uV rms)
     - 263
     - 225
     - 308
   * - Run time (s)
     - 366
     - 342
     - 350

The run times were taken with the rest of the CI run sharing the machine. The ff figure is within the row by 0.3%: the model lands two codes
above the transistors there, because the integrator's share taken at tt is
about 3% too large at ff. The transistors' figure at ff (320.0 MHz) is that of
this bench's circuit, whose taps come from a source, and is above the
``whole`` bench's 315.9 MHz on ``vcm_ref``'s taps.

Long records
============

These records are too long for CI, so they run on the model (``make
longruns``, ``scripts/longruns.py``), fitted by ``make model`` at tt, ss and
ff to block runs on the transistors there (``doc/model.rst``). They ran on
commit ``7d1a459`` with the models that ``make model`` wrote on commit
``9247508``, whose circuits, benches and model are the same. At those fits the model's calibrated bandwidth is 0.11% (tt), 0.60%
(ss) and 2.67% (ff) off the transistors', and at ff it lands two codes above
them, so every ff figure here carries about +2.7% of bandwidth that the
transistors do not have.

PRBS eye
--------

We take NRZ data at 600 Mb/s, whose Nyquist frequency is the filter's
300 MHz, as the receiver's rate, and a PRBS7 pattern of 200 mVpp
differential. Each corner's filter is at its own calibrated code, and the
eye is the steady state of the periodic pattern, folded after the filter's
delay at DC.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - f-3dB (MHz)
     - Eye height (mV)
     - Eye height (% of 200 mV)
     - Open part of the UI
   * - tt
     - 34
     - 308.8
     - 183.3
     - 91.6
     - 0.97
   * - ss
     - 54
     - 289.1
     - 176.3
     - 88.1
     - 0.97
   * - ff
     - 17
     - 328.9
     - 189.5
     - 94.8
     - 0.98

The eye loses 5 to 12% of its height to intersymbol interference and is
open over almost the whole UI. No noise, offset or jitter is added.

.. image:: plots/longruns_eye.png

Group delay over codes
----------------------

Group-delay variation from 30 MHz to each code's own -3 dB frequency, with
that frequency, at five codes and at the calibrated one:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 16
     - Code 32
     - Code 48
     - Code 63
     - Calibrated
   * - tt
     - 6.86%, 179 MHz
     - 6.90%, 249 MHz
     - 6.92%, 303 MHz
     - 6.93%, 347 MHz
     - 6.93%, 381 MHz
     - 6.92%, 309 MHz
   * - ss
     - 8.93%, 135 MHz
     - 9.11%, 192 MHz
     - 9.17%, 238 MHz
     - 9.20%, 276 MHz
     - 9.21%, 307 MHz
     - 9.20%, 289 MHz
   * - ff
     - 4.06%, 239 MHz
     - 4.05%, 324 MHz
     - 4.05%, 387 MHz
     - 4.05%, 435 MHz
     - 4.05%, 471 MHz
     - 4.05%, 329 MHz

The variation hardly moves with the code, because Q is set by C1/C2 and the
excess delay scales with 1/gm. It moves with the corner as Q does. The model
reads 1.2 to 1.3 points more than the ``whole`` bench at its own codes
(5.70%, 7.87% and 2.84% in the sign-off run of commit ``c1f744b``), since its
fit stops at the -3 dB frequency where the variation is read; all corners
stay under the 10% limit.

.. image:: plots/longruns_group_delay.png

Calibration histograms
----------------------

Each corner's model is calibrated 1,000 times with fixed-seed draws (seed
20261223) of the two mismatch terms that the project's mismatch runs give
(sign-off run of commit ``c1f744b``): the comparator's offset at the plates,
2.95 mV sigma (``comparator_offset``, 20 samples), and the filter cells' gm
against eight replicas, 0.97% sigma (the sample sigma of the 20 samples of
``tracking``, each at its worst code). The replica pair's own offset is not
drawn, since no mismatch run gives its sigma; the drive order cancels its
first-order share and the rest moves the landing by 0.02 code per mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean (MHz)
     - Sigma (MHz)
     - Least (MHz)
     - Greatest (MHz)
     - Outside 282 to 318 MHz
     - Codes
   * - tt
     - 308.6
     - 3.04
     - 299.1
     - 318.4
     - 1
     - 34
   * - ss
     - 289.0
     - 2.88
     - 279.0
     - 297.6
     - 5
     - 54
   * - ff
     - 328.8
     - 3.11
     - 318.9
     - 339.3
     - 1,000
     - 17

These are failures as the model sees them. At tt one draw in 1,000 and at
ss five fall outside the bandwidth row, and at ff every draw does, because
the model's ff landing is two codes above the transistors' (328.6 against
320.0 MHz in the model bench, and 315.9 MHz in the ``whole`` bench on
``vcm_ref``'s taps). The spread is almost all the tracking term: 2.95 mV at
the plates is about a tenth of a code, so no draw moved the code. The
``whole`` bench's 8 mismatch samples at tt lie between 301.9 and 308.0 MHz
(1.7 MHz sigma), narrower than the 3.0 MHz here, because the tracking figure
is each sample's worst code rather than its calibrated one.

.. image:: plots/longruns_calibration.png

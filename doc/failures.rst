Design failures
===============

Each failure met while designing NOWLIP, with its cause and the fix. The newest
are at the end of each block's list. Figures come from hand runs of the
blocks' benches at tt unless a note names another run.

Signal path
-----------

Cell gain of 38 dB
   The first PMOS loads were lvt devices at L = 0.35 um, whose output
   conductance near 0.5 mS at 0.35 V of drain voltage held the cell to 38 dB.
   The loads are now lvt at L = 0.8 um and the cascodes standard-Vt at
   L = 0.6 um.

Loads in triode at the upper codes
   A fixed PMOS cascode gate let the loads drop into triode as the tail
   current rose. ``lpf_bias`` now derives ``vbcp`` from a triode copy of the
   load under a diode copy of the cascode, so the gate follows the current.

Tails 47% high
   A level-shifted tail reference left its diode at 0.1 V of drain voltage
   while the tails sit much higher. It was replaced by a plain diode, trimmed
   to W = 11 um for the tails' lower drain voltage.

Biquad latched at code 63
   The degenerated sense pairs alone could correct only about 5% of the load
   current, and at the top code node 1 went to 1.49 V and node 2 to 0.48 V. A
   slow integrating path that trims the CMFB diode current was added. The node
   common modes now sit 6 to 20 mV above ``vcm`` at all three codes.

CMFB phase margin of 28 degrees
   The slow path's zero sat close to the crossover. Its gain was lowered (a
   weaker trim device, 1.6 pF of integrating MIM) and the sense degeneration
   raised to 122 kOhm, which gives about 67 degrees at 25 MHz.

Excess phase from the NMOS cascode
   A cascode of W = 48 um, L = 0.5 um put a pole at the pair drain and about
   7 degrees of excess phase at 532 MHz, which raised Q. It is now
   W = 32 um, L = 0.3 um (about 4 degrees).

Filter at 265 MHz
   Sizing C1 and C2 for f0 = 532 MHz and Q = 0.577 at the biquad's -90 degree
   point left the filter at about 265 MHz with 15% group-delay droop, because
   output conductance and excess phase move the points differently. Both MIM
   values were refitted against the whole filter's response instead.

False HD3 of -35 dBc
   An FFT of 8000 points zero-padded to 8192 leaked the fundamental into the
   third harmonic's bin. The spectra now use whole periods only.

Figures that changed with the run folder
   Decks run from another folder missed the ``.spiceinit`` that sets ngspice's
   hsa mode, and read 16.74 mW instead of 17.13 mW. Every bench now runs under
   sign-off, which writes its own start-up file.

CMFB trim fixed while the tail moves
   The slow CMFB path fed a fixed current into ``vcmc``, while the load
   current it must trim scales with the tail (2.7, 6.5 and 10.6 uA at
   ``itail`` of 49, 100 and 169 uA). Every code change had to be re-trimmed
   by the slow integrator, and the output common mode sat 161 mV off 200 ns
   after start-up. The trim is now an NMOS pair on a tail mirrored from
   ``vbn``, referenced to the slow amplifier's own diode, and the error is
   9 mV.

Common mode runs away after a tail step (open)
   In ``cm_startup`` the output common mode still moves by hundreds of
   millivolts after every tail step, and the 50 MHz tone does not pass. The
   main tails sit at only 0.23 to 0.29 V, so each cell's output common mode
   follows its input common mode with a gain near one, and the integrator and
   feedback cells of a biquad close a positive common-mode loop. The fast
   CMFB can add only about 20% of the load current when the outputs are low,
   and the slow amplifier is starved (its tail at 45 mV). A fix needs more
   tail headroom and more upward range in the fast CMFB path. Doubling every
   device on ``vbn`` let the tone through but did not stop the movement.

Tuning and bias
---------------

DAC reference 4% low
   The first NMOS units of the bias block were small, ``ib_dac`` came out 4%
   low and one mismatch sample 13% low. The units are now W = 8 um,
   L = 4 um and the bias resistor was trimmed.

Reference drift with temperature
   A plain resistor-ladder reference drifted with temperature. It was
   replaced by a Vbe plus I*R core and a ladder ratio for the taps.

Tap buffers
   The first OTAs of the tap buffers had input pairs in triode, two loops had
   the wrong feedback sign, and a pass device at the wrong current density
   gave 40 mV of offset. Each was corrected in turn.

MIM multiplier ignored
   The kit's MIM model ignores ``MF``, so capacitors are drawn as repeated
   plates.

vcm collapses under the calibration loop (open)
   In the whole circuit, ``vcm`` rose to 1.67 V once the switched capacitor
   started, and ``vrp - vrn`` read 335 mV before calibration and fell to
   40 mV during it. The switched capacitor's top plates and the integrator
   reference ``vcm``, which draws a DC current out of what was a bare ladder
   tap, and the reference core had not settled 500 ns after the supply. The
   filter's common mode follows ``vcm``, so the whole circuit failed.
   ``vcm`` now has a buffer (10 uA amplifier, PMOS output against a 60 uA
   sink) and holds 1.05 V within 1.2 mV under a 20 uA step. The ladder
   regulator's pass device was widened, the long bias devices on ``vnb`` were
   shortened so the amplifiers are biased from about 250 ns, and a 2.5 kOhm
   resistor between the taps replaces their 5 uA counter sources. ``vcm``
   still takes 466 ns to settle, set by the bias block's slow start, and the
   tap difference still misses 50 mV +-2% (47.3 mV with the switched
   capacitor running, 53 mV at DC from the tap drivers' offset).

Loop started cold
   The integrator and the taps were powered only when ``rst_n`` rose, and the
   virtual grounds reached 1.74 V while the first bit was being decided. The
   loop is now powered while ``rst_n`` is low, with its phases stopped, so
   it has the 500 ns before the release to settle.

Calibration loop
----------------

Starved boost amplifier
   The first PMOS mirror of the boost amplifier (W = 2 um) left its diode at
   0.46 V. It is now W = 12 um, L = 0.25 um for a higher mirror pole.

Floating Cint lost its common mode
   With one floating 0.4 pF Cint, the plates' common mode rested on the
   parasitics only, and the 60 fC kicks of the top-plate switches swung the
   plates from 0.14 to 0.74 V a phase. Cint is now one grounded capacitor a
   plate.

Tap charge in the virtual ground
   The bottom-plate switches turned off with the top-plate switches, so part
   of their tap-dependent channel charge reached the virtual ground. The
   bottom-plate phases now lag by one delay cell.

Ringing packets
   With 100 uA in the common-gate device and a 200 MHz boost loop, each
   packet rang with the switch resistance and the buffer's inductive input,
   and had not settled at the end of its phase. The buffer current was
   doubled and the crossover raised to about 460 MHz.

Logic edges split packets
   ``rev`` and ``int_rst`` arrive an unknown delay after the clock edge. They
   now pass through latches that open only in the non-overlap gap after the
   rising edge, and the logic changes them on the falling edge.

Comparator offset of 5 mV
   The first comparator (8 um2 input devices, minimum latch devices) had an
   offset sigma near 5 mV. The input pair is now 24 um2 and the latch devices
   L = 0.3 um, for 3.3 mV over 8 samples.

Replica pin at 1.43 V
   The replica stacked a cascode diode on its tail diode, which put ``irep``
   at 1.43 V and left the DAC's replica leg 0.27 V at 1.7 V. The replica's
   cascodes now take the main cells' gate line ``vbcn``, and ``irep`` is a
   plain diode near 0.7 V.

Residual gm error of 3.4 to 3.8% (open)
   At tt the search ends with the replica's small-signal gm 3.4 to 3.8% below
   Cs times fclk. The comparator agrees with the integrator, the charge-phase
   settling and the tap impedance move it by 0.05% and 0.25%, and the known
   effects (chord gm, virtual-ground shift) push the other way. The cause has
   not been found.

Whole circuit
-------------

Whole bench over 10 minutes
   The first whole transient used Sparse and a 50 ps step limit and had not
   finished after 20 minutes. KLU and a 0.5 ns limit bring it to about
   8 minutes a corner in CI and 15 minutes when many other simulations share
   the machine. The calibration cycles still take about 270 time points
   each, because the phase generator's cells switch in chains after every
   clock edge.

Dead filter in the AC run at ss
   At ss the transient calibrated to code 48 with the tone passing, but the
   AC run's operating point found the filter's latched common-mode state and
   a flat response near zero. The AC deck now sets every signal node to
   1.05 V as a nodeset. The latched state itself is the open common-mode
   fault above.

Phase margin of 427 degrees
   The first read of the CMFB loop gain unwrapped its phase over the whole
   sweep, and the slow integrating path winds the phase by a full turn below
   the crossover. The phase at the crossing is now taken as a lag between 0
   and 360 degrees, which gives 67 degrees, and a test covers such a loop.

DAC currents summed into one column
   ngspice read ``wrdata dac.txt -i(a) -i(b)`` as one expression, the
   difference of the two currents. The bench now names each current as a
   vector before writing it.

Stale gap-latch values in reset
   With the phases stopped the gap latches never opened, so they kept their
   power-up values and the integrator was not held in reset before the first
   bit. They are now held open while ``run`` is low.

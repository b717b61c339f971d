Design failures
===============

Each failure met while designing NOWLIP, with its cause and the fix. The newest
are at the end of each block's list.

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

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

Common mode runs away after a tail step
   In ``cm_startup`` the output common mode still moves by hundreds of
   millivolts after every tail step, and the 50 MHz tone does not pass. The
   main tails sit at only 0.23 to 0.29 V, so each cell's output common mode
   follows its input common mode with a gain near one, and the integrator and
   feedback cells of a biquad close a positive common-mode loop. The fast
   CMFB can add only about 20% of the load current when the outputs are low,
   and the slow amplifier is starved (its tail at 45 mV). A fix needs more
   tail headroom and more upward range in the fast CMFB path. Doubling every
   device on ``vbn`` let the tone through but did not stop the movement. The
   cell was redesigned with feed-forward loads and one loop a node (below).

Cell gain of 42 to 45 dB with lvt PMOS
   The redesigned cell first kept lvt PMOS loads and cascodes, whose gm/gds
   of about 12 held the cell to 42 to 45 dB (37 dB at ff, code 63). They are
   now standard-threshold PMOS, whose gm/gds is about 50.

Tail at 0.186 V at the top code
   The W = 32 um pair needed so much VGS at ss, 1.7 V, -20 C and code 63 that
   its tail sat at 0.186 V. The pair is now W = 72 um, L = 0.4 um, in its own
   p-well with the body on the tail, which gives 0.329 V there with the
   DAC's own current.

PMOS cascode bias collapsed at code 0 at ss
   A diode at a higher density than the cascodes set ``vbcp``. At ss and
   code 0 the devices run near weak inversion, the density step shrank to
   tens of millivolts, the loads went into triode and the biquad's gain fell
   to -220 dB. ``vbcp`` now comes from a triode copy of the load under a
   cascode copy.

Start-up deadlock in lpf_bias
   The cascode of the load reference took its gate from ``vbcn``, whose
   current came from ``vbp``. The operating point hid it, but in a transient
   the filter stayed at 0.38 mW. The cascode's gate is now ``vcm``.

Integral path held an absolute current
   The common-mode amplifier's integral path first added a fixed current to
   ``vcmc``. After a code step it held the previous code's trim, slammed the
   nodes and set off a relaxation oscillation. The integrator now steers a
   share of 12 tail units, so the trim follows the code.

Sense pairs in triode at ss
   Standard-threshold PMOS diodes in the common-mode amplifier left its sense
   pairs 17 mV of drain voltage at ss, -20 C, and node 1 railed at code 63.
   The diodes are now lvt and the steering pair wider.

Node loops fought after a sharp code step
   The loads' line ``vbp`` lagged the tails by about 35 ns after a sharp DAC
   step, the nodes hit the rails and node 1 and node 2 oscillated against
   each other with a period near 220 ns while ``vbcp`` swung 300 mV. Every
   mirror gate of the filter now hangs on ``vbn``, which follows the diode
   through about 21 kOhm (a 0.6 us ramp with the tails' 30 pF), and both
   cascode lines carry MIM decoupling. The cost is the filter's settling
   after ``done`` (see the whole circuit, and the tail line below).

Load share that moved with the code
   The load reference was drawn at 4 um fingers against the loads' 8 um, so
   its threshold differed and the load share ran from 0.596 at code 0 to
   0.631 at code 63 at tt (0.55 to 0.64 over corners). Each large code step
   then left the slow integral path a trim step to make, and once the tail
   line was fast that step latched node 1 high and node 2 low. The
   reference is now drawn at the loads' finger, and the share is 0.594 to
   0.603 at every code and corner.

Fast reference alone latched the filter
   Cutting the tail line's resistor to 1 kOhm and making the load reference
   four times stronger, with its gate still on ``vbn``, latched the filter's
   common mode on the step from code 63 to 0 (node 1 at +640 mV, node 2 at
   -920 mV). With the reference's pole in series after the tails', a faster
   tail line raises the loads' relative lag instead of cutting it. Side by
   side at 300 and 600 ohm with the old fingers, the loads followed within
   2% but the code-dependent share still drove node 1 by 300 mV or more.

Tail line of 0.6 us replaced
   The reference now takes its gate from the diode, and 300 ohm between the
   diode and ``vbn`` gives a zero at 9 ns with the tails' 30 pF that cancels
   the pole of ``vbp`` (28 pF of load gates on the reference's 1/gm). The
   reference runs at twice ``itail``. The tails settle to 0.1% in 131 to
   312 ns and every node is back within 20 mV in 220 ns after a code step
   (runs by hand of ``cm_startup`` at tt, ss and ff and a step bench at tt).
   At 150 and 200 ohm the nodes peaked at -305 and -244 mV after a step, and
   600 ohm at half the reference current took 258 ns to recover.

Common-mode bench held nodes that would not converge
   Holding a node with a series inductor, or a 1 GOhm resistor into 1 F,
   altered between runs, stopped the operating point from converging, and
   ngspice fell back on a transient operating point with nodes above vdd.
   In the same bench ``if $run = voltage`` was always true, so both Tian runs
   came out the same. The held node's gates and drivers now go to sources at
   the closed circuit's operating point, set as parameters before a
   ``reset``, the loop variables are numeric, and every AC run checks its
   operating point against ``vcm`` first.

Cell gain at ff, code 63 (open)
   The row ``cell_dc_gain`` needs 46 dB at every code and corner. The worst
   case over the attempts, from the ``biquad`` bench run by hand at each
   corner: lvt loads and cascodes L = 0.5/0.35 um, W = 288 um gave 42 dB at
   tt; lvt L = 0.75/0.5 um, W = 432/384 um gave 37.7 dB at ff, code 63; lvt
   W = 576/256 um gave 39.2 dB there; standard-threshold devices at the
   present sizes give 45.58 dB there. Those runs were at 1.8 V; at ff's own
   1.9 V the sign-off run of commit ``874a919`` gives 43.47 dB. At ff, code 63
   the tail carries 2.2 mA and the NMOS cascode keeps 33 mV of margin.

Q moves with the cap corners (open)
   Node 1 is 77% device capacitance and node 2 only 18%, so the MIM corners
   move Q by half the difference of the shares: 0.560 at ss and 0.608 at ff
   against 0.579 at tt (``biquad`` bench, nominal code, runs by hand at
   1.8 V; 0.562 and 0.606 at the corners' own supplies in the sign-off run
   of commit ``874a919``). Equalising the
   shares would need about 0.7 pF of dummy gate capacitance on node 2 a side,
   which has not been tried.

Narrow pair oscillated in common mode at ff
   HD3 at ss follows the calibrated overdrive, so the pair was narrowed
   from W = 72 um to 56 um with C1 and C2 at 0.9 (-37.4 dBc at ss and
   -37.7 dBc at tt on an ideal tail current set for 300 MHz, against -34.3
   and -34.7 dBc at W = 72 um). At ff, 85 C and code 63 the tail device is
   still soft below about 0.35 V (its current rises 4% from 0.30 to 0.35 V),
   and the narrower pair's larger VGS left the tails near 0.32 V. Each
   cell's output common mode then followed its input common mode, and after
   the step to code 63 node 1 and node 2 went into a rail-to-rail
   oscillation that never stopped (``cm_startup`` at ff). Rescaling the
   cascode copy XMRP to the narrower pair did not help, since it sets the
   pair-drain step and not the tail. W = 60 um with C at 0.93 oscillated
   too (-36.7 dBc at ss). W = 64 um with C at 0.95 is stable at ff, keeps
   the tails at 0.33 V and gives -35.7 dBc at ss and -36.0 dBc at tt on the
   same bench. ``cmfb`` passed every width, because it opens each node's
   loop with the other node held, so only the ``cm_startup`` transient at
   ff judges the loop through the cells.

Common-mode relaxation after a slow supply ramp
   With every load fed forward from ``vbp``, a 10 us supply ramp at ss left
   both biquads in a common-mode relaxation oscillation: node 2 near 0.15 V
   with node 1 near 1.6 V, then the reverse, with a period of 1 to 2 us
   (the filter with its bias, ``vcm_ref`` and DAC at code 32, runs by
   hand). Released from a held state at tt, the second biquad flipped
   between the same two states, and ``escape`` on those circuits reads
   940 mV at tt. With node 2 low the feedback cell's tail left saturation
   while its loads kept pushing their share into node 1, which the node's
   trims could not take, so node 1's integrator wound up to its end. When
   node 2 came back the wound-up trims pulled node 1 low, which starved the
   integrator cell and sent node 2 high, and the other node's integrator
   wound up in turn. The integrators take about 1 us to slew back, which
   set the period, and the operating point at ss converged only through
   ngspice's transient fallback. Three quarters of each load now follow the
   cell's own tail through a sense copy of the pair, so a starved cell
   pushes only 0.15 of its tail a side against 0.1 of trim. The operating
   point at ss, codes 0, 15, 32 and 63, and at ss with low passives,
   code 13, then converges at 1.05 V directly (schematic, runs by hand),
   and ``escape`` reads 5.1, 5.3 and 9.2 mV at tt, ss and ff (sign-off run of
   commit ``1e4e4fa``, with ``vcm_ref``'s change below).
   The first sense copy ran on two tail units, and its diode's pole with
   the loads' gates doubled the excursion of a code step in
   ``cm_startup`` (594 mV peaks, back within 20 mV after up to 616 ns,
   against 232 mV and 196 ns before, schematic). Three units gave 301 mV
   and 341 ns, and four give 206 mV and 218 ns on the extracted biquad.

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

vcm collapses under the calibration loop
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

Mirror chains at 2 to 2.7% of gm sigma
   The main tails' diode (5.5 um2), the replica's diode (5.4 um2) and its
   tail (7.5 um2) gave the main-to-replica current ratio about 3.9 mV of
   threshold sigma. Every tail-mirror device is now one unit of
   W = 4 um, L = 1.5 um: main tails 72 units, both diodes 12 and the
   replica's tail 9. The replica's 72 um2 diode and 54 um2 tail still give
   1.0 mV, so ``tracking`` is 0.53% sigma at the nominal code and misses
   +-1.5% in 3 of 20 samples at tt (-1.81% to +1.61%, sign-off run of commit ``b8dd2df``; open).

DAC line too slow to start
   Rescaling the DAC to 1.67 times its current with five-finger units put
   about 60 pF of gate on ``ib_dac``, which the 20 uA reference slewed in
   more than 2 us. In the whole circuit the search started before the DAC
   did, ran to code 63 and left the filter dead. The DAC keeps its first
   array of 4 um2 units and takes a 35 uA reference into 22 units instead,
   so ``itail`` settles 446 ns after the supply (``startup`` bench at tt).

Benches ran ss and ff at 1.8 V
   Eight decks set ``.param vdd=1.8`` of their own, which overrode the
   corner's supply, so their ss and ff figures were taken at 1.8 V. The
   parameter is gone from every deck.

vcm 36 mV low at ss
   The reference was a diode voltage plus the bias block's current in a poly
   resistor, so it followed the resistor corner (1.014 V at ss, 1.100 V at
   ff). ``vcm_ref`` now has a bandgap core of its own.

Bandgap core at its rail
   The core amplifier's loads and the core mirror ran at different current
   densities, which left the amplifier at its rail with 3 mV of offset.
   Their densities now match.

Bandgap core latched high
   A strong start-up kick left the core amplifier no headroom. The kick now
   goes through 100 kOhm and stops on a lightly loaded copy of the core
   current.

Bandgap start-up oscillation
   A capacitor on the core's amplifier input fought the start-up kick with a
   period near 200 ns. It is gone and the loop is compensated at the
   mirror's gate only.

Core waited for the bias block
   The core amplifier took its bias from ``ib_vcm`` and started about 80 ns
   after the bias block. The core now biases itself, and ``ib_vcm`` feeds an
   unused diode.

Right-half-plane zeros in the vcm buffers
   The ladder regulator and the ``vcm`` buffer had 30 to 44 degrees of margin
   from their Miller capacitors' zeros. Series resistors of 35 and 25 kOhm
   move the zeros.

Tap loops too slow
   The tap buffers' 3.2 pF Miller capacitors put their crossovers at 0.2 to
   0.8 MHz. They are now 0.8 and 1.1 pF with 40 and 15 kOhm. Smaller still,
   the two tap loops rang against each other through the 36 pF between the
   taps.

vcm at 1.3 V after a load step
   A 24 uA sink let the ``vcm`` pass device cut off after a 40 uA load swing.
   The sink is now 48 uA.

vcm mismatch sigma of 22.6 mV
   The core mirror ran in moderate inversion. A strong-inversion mirror
   (W = 4 um, L = 8 um) and wide resistors give 7.5 mV, at the cost of a
   slower core. Mirrors of W = 8, L = 2 and W = 8, L = 4 gave 22.6 and
   11.4 mV.

vcm not settled when the loop starts
   500 ns after the supply ramp ``vcm`` was still 22.6, 39.1 and 12.9 mV off
   at tt, ss and ff. A 256 um2 amplifier pair, 2 pF more on ``vcm``, holding
   the pass devices off until the core ran, shorting the taps until the
   ladder settled and a 20 uA bleed did not help. There were three causes.
   Every bias gate hung on ``vnb`` at L = 4 um, about 1.3 pF charged by one
   4 uA diode, so nothing was biased for about 300 ns. Meanwhile the core's
   ``vb`` input lagged ``va`` behind the larger Q2 bank and the core
   overshot by up to 250 mV. And 0.2 pF on ``vref`` behind 127 kOhm slowed
   it further. The bias devices are now 1 um long at the same ratios, a
   0.24 pF MIM on ``va`` matches the 23 extra Q2 emitters, the start-up
   kick is 30 kOhm and the ``vref`` capacitor is gone. ``vcm`` is now 0.26,
   -3.80 and 2.32 mV off 500 ns after the ramp at tt, ss and ff
   (``vcm_startup``). The intermediate steps gave 7.2 and 14 mV at tt and
   ss, then +3.5 and +70 mV at ss with larger core compensation, and
   -2.7 mV at ss with ``vref`` still 14 mV high at that moment.

A larger bleed lowered the taps
   The bleed between the taps was cut from 5 to 2.5 and 1.25 kOhm to raise
   the pass devices' current. Under the switched capacitor's mean load the
   tap difference fell from 50.14 to 49.70 and 48.98 mV at tt and from 48.42
   to 48.02 and 47.36 mV at ss, because the pass devices' VGS moved away from
   their loads'. The 5 kOhm bleed stays.

vrn buffer starved at ss
   The ``vrn`` buffer's PMOS pair took the ladder's bottom, about 1.025 V,
   from a 1.7 V supply, which left its tail 19 mV of drain voltage. It then
   carried 0.8 uA instead of 8 uA, had a gain near 55 and crossed at
   0.32 MHz. That buffer now has an NMOS pair with a PMOS mirror load and an
   lvt follower down to the gate of its NMOS pass device, and crosses at
   2.1 MHz at ss. The first version had its feedback on the output side of
   the pair and latched with both taps near vdd; the loop bench showed a
   loop gain starting near -180 degrees.

Tap difference spread under mismatch
   Ten samples at tt gave 45.6 to 60.3 mV between the taps (4.7 mV sigma),
   because each tap buffer's offset added directly and both had small lvt
   pairs. Both buffers now have regular-Vt NMOS pairs of W = 40, L = 4 um
   (3.36 against 5.46 mV um) and lvt PMOS loads of W = L = 12 um, which
   give 47.88 to 50.41 mV (0.81 mV sigma). Loads of W = 6 um gave +7.5 mV
   of systematic offset at ff and 30 to 45 degrees of margin, and the wider
   loads needed a longer zero resistor and 32 um Miller capacitors.

Tap difference at ss (open)
   Under the running switched capacitor the tap difference is 47.75 mV at
   ss (49 required) and 49.33 and 50.70 mV at tt and ff. The first stage of
   each tap buffer has its output at the pass device's gate level and its
   diode side at vdd less a load's VGS, so at ss the output-side load is
   near triode and the stage's gain falls to about 100 (``vrn`` sits 2.8 mV
   off its ladder tap under load). The taps also still take 1.8 us to
   settle at tt after the switched capacitor starts, and do not settle in
   3 us at ss. Levelling the two drains or cascoding the loads is next.

vcm mismatch fills the common-mode rows' budget (open)
   ``whole_cm_mismatch`` misses in one of eight samples (20.1 mV against
   20, sign-off run of commit ``b8dd2df``), and ``filter_cm_settling_mismatch``
   misses in five values of ten samples. Both read the nodes against 1.05 V,
   so ``vcm_ref``'s own spread adds in full. Keeping the kit's mismatch in
   one device group at a time (20 operating points at tt, the others' term
   scaled away per instance, in sign-off's ``hsa`` mode) gave sigmas of
   4.35 mV for the core amplifier's pair, 3.65 mV for the core mirror,
   2.40 mV for the core amplifier's loads and 0.5 to 1.4 mV for each of the
   transistors' bank, R1 and R2, the ladder, its regulator and the ``vcm``
   buffer; 7.35 mV with all. Attempt 1: a regular-Vt core pair of the same
   size cut the pair's share to 2.87 mV but raised the loads' to 3.41 mV,
   since the pair's gm fell, and left 7.10 mV in all (7.22 mV in the ``vcm``
   bench's 10 samples); its tail kept only 81 mV at ss and 85 C. A core
   mirror of W = L = 16 um cut its share to 1.82 mV but slowed the core loop
   from 1.38 to 0.48 MHz, too slow for ``vcm_settling``. Loads of L = 16 um
   left the bench's operating point at ``vref`` near 1.6 V at ss. The design
   keeps the first core.

   Attempts 2 and 3 were read from operating points of ``vcm_ref`` alone
   with 60 mismatch seeds at tt in sign-off's ``hsa`` mode (the design gives
   8.19 mV sigma there), and from ``vcm_loops`` and ``vcm_startup`` at ss
   through ``signoff sim``. A pair of four times the area (W = 32, L = 8 um)
   alone gave 6.37 mV, but its gate capacitance on ``vb``, behind R1's
   21 kOhm, took the core loop from 64.5 to 43.1 degrees and ``vcm`` was
   142 mV off 500 ns after the supply. Attempt 2 doubled the core current
   (8 uA a branch, R1 and R2 units of half the length, mirror W = 16,
   L = 8 um, amplifier tail 8 uA, amplifier loads W = 4, L = 8 um) with that
   pair: 5.64 mV sigma, but the core loop kept 50.1 degrees at ss, ``vcm``
   rang up to 1.20 V at 400 ns and was 32.4 mV off at 500 ns (``vcm_settling``
   allows 10 mV), and ``vcm`` sat 13.7 mV high, since Q3's VBE rises by
   Vt ln 2 at twice the current. Attempt 3 halved that pair's length
   (W = 32, L = 4 um) and took R2 to 53 units: 6.71 mV sigma, ``vcm``
   1.4 mV low, but 13.6 mV off at 500 ns at ss, and ``vcm_loops`` stopped
   at ss with the core's loop gain starting at 180 degrees. The design keeps
   the first core. Its offset reaches ``vref`` about 6.2 times over and the
   pair's node ``vb`` sits behind R1, so a smaller offset costs start-up
   time that ``vcm_settling`` does not give; ``whole_cm_mismatch`` stays
   open with its figure.
   The first share run used ngspice's default mode and showed the
   regular-Vt pair at 4.55 mV; sign-off runs in ``hsa`` mode, whose draws
   differ, so shares are now taken with sign-off's own initialisation.

Core mirror in triode at low supply and high temperature
   ``vcm`` was 21.5 mV low at tt, 85 C and 1.7 V (``vcm`` bench), against
   7.7 mV at 1.8 V. The core mirror's output device (W = 4, L = 8 um) needs
   0.54 V of drain voltage and had 0.50 V there, so its current fell 4.7%
   and ``vref`` fell 23 mV. At W = 8, L = 8 um it keeps 0.15 V of margin
   with the same matching, and ``vcm`` is 10.4 mV low there (the
   ``vcm_loops`` operating point). With the loss gone, R2 came down from 56
   to 55 units to centre ``vcm``. Scaling the bias copies up with the mirror
   let the ss operating point settle with ``vref`` near 1.6 V, so they stay
   at half the mirror's ratio.

Core resized for matching lost its margin
   A W = 8, L = 8 um core mirror with a 128 um2 pair took the core loop to
   49 to 58 degrees and gave a wrong operating point at ss (``vcm`` at
   0.737 V). The core amplifier's offset, multiplied about 6.2 times, is an
   estimated 6.5 mV of the 9.3 mV sigma of ``vcm``, so it needs more
   amplifier current or larger loads with a faster mirror pole rather than a
   larger pair.

Core held high through a slow supply ramp
   With a 10 us supply ramp at ss the bandgap core stayed in its
   high-current state until the supply settled: ``vref`` followed vdd about
   90 mV below it and ``vpg`` sat near 0.2 V, and 500 ns after the ramp
   ``vcm`` was at 1.18 V with the taps 5 mV reversed, settling about 1.2 us
   later (``vcm_ref`` with the bias block and DAC, runs by hand). The
   amplifier's tail follows the core current through ``vnb``, and in the
   high state it sank more than the L = 8 um loads could source, so both
   drains sat on the tail node and the output held ``vpg`` low. The
   calibration that starts 500 ns after the ramp then landed on code 7 at
   ss, where a 100 ns ramp gives 55 (``slowramp``, run by hand, with the
   filter's present loads). With the tail at L = 1.5 um the core lets go,
   and ``vcm`` and the taps are settled 300 ns after a 10 us ramp at ss.
   Loads of W = 2.5 to 6 um also released the core, but left ``vcm`` 6.5 to
   41 mV off its final value 500 ns after a 100 ns ramp at ss, against
   2.5 mV with the longer tail (runs by hand).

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

Residual gm error of 3.4 to 3.8%
   At tt the search ends with the replica's small-signal gm 3.4 to 3.8% below
   Cs times fclk. The comparator agrees with the integrator, the charge-phase
   settling and the tap impedance move it by 0.05% and 0.25%, and the known
   effects (chord gm, virtual-ground shift) push the other way. The cause has
   not been found.

Integrator sinks gave 3% of systematic gm error
   Turning mismatch off block by block in ``calloop`` (the kit's mismatch
   term scaled away per instance) put most of the spread in the replica and
   the integrator, and the run without mismatch showed the integrator's
   output sinks and common-mode loop shifting the landing by about 3%. The
   sinks and the common-mode diode are now L = 2 um. The earlier open note
   of a 3.4 to 3.8% residue was mostly this.

Boost amplifier pair at four times the area
   A larger boost pair against its offset cut the phase margin to 53.9
   degrees with the 4 um capacitor; 5.5 um gave 59.9 degrees and 7 um gave
   63.4 degrees but moved the landing by -2.65%. The pair was kept at its
   first size (63.9 degrees at tt).

calloop transient ended on a clock edge
   The tap measurement's transient ended exactly on a clock edge at ss and
   failed with a time step too small. It now ends at 81 ns.

Gap latches after half A closes
   The gap latches' path was longer than the non-overlap gap (margins of
   -97, -418 and -59 ps at tt, ss and ff). One more delay cell in the gap
   after the rising edge and merged cells (a21o, a31o) give 446, 129 and
   343 ps. Kept as the break-before-make delay, the earlier dlygate cell gave
   57.5 ps at ss, so ``buf_1`` is used there.

Residual gm error with mismatch
   With the changes above the loop landed within 1.6% without mismatch at
   the three corners, but one of four mismatch samples at tt ended at
   -7.15%, with the replica (-4.56), the integrator (-2.23), the comparator
   (-0.76) and the DAC and bias (-0.33) sharing it, and the sign-off run of
   commit ``874a919`` gave -7.96% to +4.37% over 10 samples. A fixed offset
   at the replica's input showed the cause: 6 mV moved the result by 2.2
   codes. At each swap about 100 fF on the integrator's outputs, mostly the
   sinks' drain junctions, shared charge with the 0.40 pF plates, which the
   drive order cancels only to first order, and the 1 um reset short started
   every window at the replica's current times its resistance, which is not
   chopped. Cascodes on the sinks, twice the Cint and a reset short of four
   1 um devices cut the sensitivity about 18 times (0.12 code for 6 mV), and
   10 samples at tt of an intermediate version ended within -0.71% to
   +0.95%.

Kit bins at L = 0.15 um fail at ff and 85 C
   lvt NMOS fingers of W = 2 and 4 um and PMOS fingers of W = 4 um at
   L = 0.15 um fall into model bins that fail ngspice's parameter check at
   ff and 85 C, and ``calamp`` then gave no loop gain at ff. The reset
   switch is built from repeated 1 um devices instead of wider fingers.

Cint's common mode from a resistor (open)
   ``vry``, a resistor times a PMOS copy, spans about 0.63 V at tt to
   0.87 V at ff, between the sink cascodes' headroom and the common-gate
   device's saturation. At L = 66 um ff lost its boost loop gain, and at
   L = 60 um ff passes with 15 dB of DC loop gain (24 to 25 dB at tt and
   ss) but the swing at tt falls to 0.094 V. ``vry`` should be derived from
   the cascodes' gate line.

Replica's mirror chain lengthened alone
   With the replica's diode, tail and copies at L = 3 um, 20 samples of
   ``tracking`` at tt spread less (0.62% sigma) but ended from -2.15% to
   +0.51%, because the two chains no longer shared their systematic error
   (-0.65% at tt, -1.14% at ss without mismatch). Both chains at L = 3 um,
   tried in copies of the bench's decks only, gave -1.16% to +0.93% with a
   nominal of -0.05%. The main chain's unit is in every tail, the diode and
   its copies in ``lpf_bias`` and the ``cm_amp`` tails, so that change is
   open.

Search ended at code 62 in the whole circuit
   With every block redesigned, ``calloop`` landed at code 34 at tt but the
   whole circuit ran to code 62 (396 MHz, 33.9 mW). The first-cut
   ``vcm_ref`` gave the same, and releasing ``rst_n`` 2.4 us after the
   supply gave code 33, so the cause was a line still starting during the
   search. The replica's NMOS cascodes took ``vbcn`` from ``lpf_bias``,
   which follows the filter's 0.6 us tail line, while ``calloop`` made
   ``vbcn`` from a settled bias. The replica now builds its own cascode
   bias from ``irep`` and ``vcm``. The tap difference also falls to about
   13 mV when the switched capacitor starts and recovers over about 1 us
   (``vcm_startup`` at tt), which shrinks the signal of the first bits.

Landing followed the kit cells' delays at ss
   With the kit's cells in ``phase_gen`` and ``logic_if`` taken from their
   extracted layouts, ``whole`` at ss ended on code 45, 269.43 MHz, and HD3
   of -32.914 dBc at 199.98 mVpp-diff output (circuits of commit
   ``5caf0ae``), ten codes below the same deck with the plain netlists; tt
   and ff moved by one code.

   The cause was traced in fixed-code runs of the ``calloop`` circuit at ss
   on the same circuits: its deck as sign-off writes it, with the code held,
   one 102 ns transient of reset and eight integrate cycles, and the
   integrator's output difference read at 100.5 ns, where zero is the loop's
   balance (about 8 to 13 mV a code near the codes found; the search ends
   two to three codes below the zero).

   - Plain cells: -169.9, -36.9 and +24.6 mV at codes 45, 55 and 60, zero
     near code 58. Extracted cells: -33.3, +98.0 and +151.8 mV, zero near
     code 47.5.
   - The extracted cells shorten phi1 from 4.30 to 3.72 ns and phi2 from
     4.44 to 4.00 ns, through the slower delay chain of the non-overlap
     latch.
   - In both, each plate's voltage is still ramping when its phase ends:
     it moves over about 2.5 ns, and X steps by about 40 mV at each dump.
     One plate switch (lvt, W = 40 um, L = 0.35 um) has 297 ohm at ss with
     1.05 V of source voltage (237 at tt, 202 at ff), two of them in series
     with X's own impedance against 1.728 pF. Cs delivers a charge that
     depends on the phase width, so the landing follows the cells' delays.

   Attempts, in the same runs at code 55 (plain, then extracted cells):

   1. All sixteen plate switches at W = 80 um: -178.2 and -217.3 mV; at
      W = 120 um: -146.0 and -269.6 mV.
   2. The integrator's X path at twice the current and width (X sources,
      common-gate devices, sinks and their cascodes): -26.9 and +67.4 mV.
   3. Both, switches at W = 80 um: -123.0 and -117.7 mV, 0.4 code apart.

   Fix: the third attempt, with what it needs around it.

   - The boost amplifiers' followers drive the wider common-gate devices,
     so they carry twice the current. The boost loop then had 57.7 deg of
     phase margin at tt with its 4x4 um cap (51.1 deg with the followers
     as they were) and 60.5 deg with 5x5 um; it has 6x6 um, 62.9 deg at tt,
     65.6 at ss and 72.5 at ff (``calamp``).
   - The heavier switches slowed the phases: with ``inv_8`` top-plate
     drivers the gap latches moved only 12.2 ps after phi2's plates opened
     at ss (20 needed). ``inv_16`` top-plate and ``inv_12`` bottom-plate
     drivers give 272 ps at ss, 150 at tt and 49 at ff, and the other three
     phase rows hold at every corner (``phase_gen``).
   - Fixed-code runs on these circuits with Cs at 6.64 pF put the loop's
     zero with the extracted cells near code 35.7 at tt, 14.8 at ff and 68
     at ss; with the plain cells the ss runs read -58.6 mV at code 63
     against -44.2 mV extracted, 1.7 codes apart.
   - ``whole`` with Cs at 6.64 pF ended on code 35 at tt (312.7 MHz,
     24.16 mW, over the 24 mW power row), 63 at ss (307.39 MHz, HD3
     -36.07 dBc) and 14 at ff (316.6 MHz), so Cs was sized again from its
     account (calibration loop's document, sizing of Cs), to 6.37 pF.
   - The wider switches load ``vcm``, and the clean-clone CI run of commit
     ``58daec8`` found ``vcm_ref``'s vcm buffer at 59.763 deg at ff (60
     needed; 61.3 before). Its Miller cap went from 32 to 35 um a side:
     65.2, 68.6 and 63.2 deg at tt, ss and ff (``vcm_loops`` by hand). A
     longer zero resistor (30 and 35 squares) gave 49.8 and 40.3 deg at ff.

Calibration at low supply and high temperature
   ``whole`` at tt with vdd and vddd at 1.7 V and 85 C, on the circuits of
   commit ``857190d``, ended on code 56 with 352.19 MHz (282 to 318
   allowed). The ``whole`` figures here come from runs by hand with
   ``signoff sim``, one corner or crossing a run; the runs after this first
   one left the second calibration out. The filter needs about code 34
   there: the same bench on the mended loop gave 297.11 MHz at code 33 and
   308.07 MHz at code 37.

   The cause was traced in fixed-code runs of the ``calloop`` circuit, with
   the code held, one 101 ns transient of reset and eight integrate cycles,
   the plates' difference read at 100 ns (zero is the loop's balance) and
   the kit's models as sign-off includes them:

   - The zero lay near code 32.0 at tt, 1.8 V, 27 C and near 50.1 at tt,
     1.7 V, 85 C: 18 codes apart, where the filter needs about 4.
   - Operating points: the replica's pair drains sat 86 mV below the main
     pairs' at 1.7 V and 85 C. Its cascodes (4 um, L = 0.3) ran at twice
     the main cascodes' density under a gate line that ``XCL`` holds about
     0.22 V below vdd there.
   - With the first fix below, the supplies split by block at 85 C and code
     39, each moved alone from 1.8 to 1.7 V: 50.3 mV in all, of which the
     logic supply (phase generator, comparator clock and their drivers)
     26.5 mV, the replica 15.3, the DAC and bias 10.1 (which move the main
     cells too), Cs 1.4 and the integrator 0.

   Attempts, as zeros at tt, 1.8 V, 27 C and at 1.7 V, 85 C:

   1. Replica cascodes at one eighth of the main ones (8 um, L = 0.25):
      29.2 and 39.3.
   2. With 1, ``XCL`` twice as wide: 27.2 and 36.3, both moved.
   3. With 1, the integrator's sink cascode gate lower (its diode 2 and
      4 um wide): 40.9 and 39.5 at 1.7 V, 85 C, the wrong way.
   4. With 1, as a probe, no buffer delay between the commutation states:
      the logic supply's share 25.1 mV against 26.5, so not the dead time.
   5. With 1, the commutation switches at twice and four times the width:
      27.9 and 34.3, and about 27.4 (one code run) and 32.5; at twice the
      width the logic supply's share falls to 14.7 mV. The signal current
      crosses these switches, and their drop sits on yp and yn at each
      swap.
   6. With 1, as a probe, the replica's cascodes on the main cells' line:
      29.8 and 38.1.

   Fix: 1 and 5 at twice the width (two 1 um devices a type, as the reset
   short), then the replica's cascode diode and Cs.

   - ``whole`` with Cs at 6.37 pF then ended on code 25 at tt (281.47 MHz,
     HD3 -34.188 dBc), 52 at ss (284.92 MHz, -34.208 dBc), 8 at ff
     (286.79 MHz, -34.653 dBc) and 33 at 1.7 V, 85 C (297.11 MHz). The
     narrow switches had raised every landing, most at 1.7 V, 85 C and at
     ss, and Cs had been sized with them.
   - With Cs at 6.56 pF (plates of 28.49 um): 32 at tt (303.71 MHz,
     -35.98 dBc), 56 at ss (293.32 MHz, -34.909 dBc, over the HD3 row),
     10 at ff (297.11 MHz) and 37 at 1.7 V, 85 C (308.07 MHz).
   - The replica's pair drains still sat 37 to 49 mV above the main pairs'
     at tt, ss and ff. A wider cascode diode (1.25 um) put them within
     7 mV there, and moved the zero by 1.6 codes at tt, 2.8 at ss and 2.0
     at 1.7 V, 85 C, but ``whole`` then ended on code 40 at 1.7 V, 85 C
     (315.89 MHz): there the diode's source, on the loads' gate line, went
     into triode and held the drains 37 mV below the main pairs'.
   - The diode now takes its current from a PMOS mirror of its own at about
     a sixth of the loads' density, and at 1.2 um it puts the drains within
     8 mV of the main pairs' at tt, ss, ff and 1.7 V, 85 C. Fixed-code runs
     at ss and at 1.7 V, 85 C: +78.7 and +11.7 mV at codes 56 and 37,
     against +52.8 and +14.1 mV with the 1 um diode.
   - ``whole`` on these circuits: code 32 at tt (303.71 MHz, -35.98 dBc),
     59 at ss (299.46 MHz, -35.418 dBc), 11 at ff (302.11 MHz,
     -35.803 dBc) and 37 at tt, 1.7 V, 85 C (308.07 MHz). At the other
     crossings: tt 1.8 V 85 C 33 (299.42 MHz), tt 1.7 V 27 C 33
     (303.71 MHz), tt 1.9 V 85 C 32 (298.82 MHz), ss 1.7 V 85 C 63
     (292.06 MHz), ss 1.9 V -20 C 53 (293.77 MHz), ff 1.9 V -20 C 10
     (301.66 MHz, HD3 -29.649 dBc) and ff 1.7 V 85 C 13 (305.94 MHz, a
     listed miss before);
     there the worst signal node's common mode reads 23.19 mV (20 allowed).
   - The model followed: its integrator share, taken at tt, fell from
     1.97% to 1.19% (model document). The model's replica-to-main ratio
     moved by about -1% at every corner (-0.86, -0.25 and -1.61% at tt, ss
     and ff in ``model.py ratio`` by hand, against +0.09, +0.84 and -0.50%
     in the CI run of commit ``da7a4c0``), which puts ff past the row's
     1.5%. The block runs now hold the main pairs under cascodes of their
     own, as the cells do; that moved the ratio by about 0.01% and the
     model's bandwidth error at ff to 2.94% (model bench at ff by hand),
     against 3.00% from the model that a run without them had fitted,
     taken again with the new integrator share.
     The clean-clone CI run of commit ``daf1c0d`` gave the same ratios, and
     sign-off could not judge the planted replica fault, whose row this is
     (``signoff/pending``).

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

Nodesets removed from the AC run
   The AC run no longer starts from nodesets. It writes its operating point
   and ``whole`` fails unless every signal node lies within 20 mV of its mean
   over the tone window.

Filter still settling at done
   With the filter's tail line behind a 0.6 us RC, the tone window 60 ns
   after ``done`` caught the filter still moving. The window opened 1 us
   after ``done`` until the tail line was shortened, and now opens 300 ns
   after it.

recal cut by the bench's own limit
   ``whole.py`` gave each ngspice run 1800 s of its own. In the clean-clone
   CI run of commit ``1e4e4fa`` on 8 cores, recal's two calibrations took
   longer at all three corners while the machine was full, and both recal
   rows went unmeasured; ``whole`` itself took 1237 to 1339 s a corner
   there, against 653 to 714 s in the run of commit ``40f316b``. The
   benches now leave the time to sign-off's limits: 45 minutes for
   ``whole``, 60 for ``recal`` and 20 for ``model``, whose own runs had
   900 s. Run by hand, ``recal`` took 1594 to 1702 s a corner.

CI past its 7200 s
   The CI run of commit ``b9bdac7`` on landing did not finish within its
   7200 s; the clean-clone run of commit ``58daec8`` on 8 cores of this
   machine's kind had taken 7013 s. The rows are bound by the cores: the run
   folders of that run's rows span 44537 s in all (5632 s of rows on 8
   cores), and its planted faults took 1301 s more, because the replica
   fault ran the whole model bench, transistor search and all, at three
   corners two at a time. The fix removes repeated runs and keeps every
   row's circuit and stimulus:

   - ``whole`` runs the second calibration at the corners in its own
     transient, after the tone, with the inputs at their common mode; the
     separate bench repeated whole's first calibration (7023 s of the
     44537). By hand, three corners at once, the merged runs took 2467 to
     2574 s and gave the same codes, bandwidths and second calibrations
     (75 cycles, no code change) as that CI run.
   - ``calloop`` finds the search's end code by stepping from code 29, in
     2 to 4 trials for the codes 26 to 31 of its samples, where the
     approximation takes 6. All 10 samples of the clean-clone CI run of
     commit ``da7a4c0`` ended on the codes and gm errors that the
     approximation gave in the run of ``58daec8``.
     Its first cut made ``code`` with ``let`` after the loop, which put it
     in the last transient's plot; the taps run that followed found no such
     vector, and ngspice's error would have voided the run. Every vector
     that outlives a transient is now made before the first analysis.
   - ``model_ratio`` reads the model bench run without the transistor
     search (99 to 108 s a corner, the full bench's ratio at each corner
     in the run of ``da7a4c0``); the replica fault runs only that, and gives
     -10.78% to -11.77%.
   - ``cm_startup`` takes steps of at most 2 ns (77 s in place of 242 s at
     tt, figures within 14 uV).

   The clean-clone CI run of commit ``da7a4c0`` took 4632 s: 4285 s of
   rows and 283 s of planted faults, with ``whole`` at 2428 to 2517 s a
   corner and 1286 to 1353 s a sample, and every row as before.

   Tried and left: calloop's transients at 50 ps steps in place of 20 ps
   (450 s in place of 675 s for sample 1) moved the integrator's output at
   the strobe by 2 mV, 0.15 of a code step, and the tap droop from 0.99% to
   0.88%; ``vcm`` at 2 ns steps ran as long as at 0.5 ns (245 and 248 s),
   its clock edges setting the steps.

Tone window past the run's last point
   In the clean-clone CI run of commit ``7de401e`` (4756 s in all, 4432 s
   of rows and 267 s of planted faults), ``slowramp`` gave no value: its
   tone window ended at the time that the bench computed, which lay one
   step of the float above the last point as the simulator wrote it, and
   the power's window check refused it. The window now ends on the run's
   own point at the mark, and a test holds the slow ramp's end.

Misses at the crossings (open)
   All sixteen crossings of ``make crossings`` ran on commit ``c808489``
   (the circuits of the sign-off run named in the README). Twelve of them
   miss a row that holds at the locked corners:

   - bandwidth 325.6 MHz at tt, 1.7 V, 85 C and 327.1 MHz at ff, 1.7 V,
     85 C (318 allowed), and 281.3 MHz at ss, 1.9 V, -20 C (282 needed);
   - HD3 from -31.3 to -34.8 dBc at -20 C (tt at both supplies, ff at both
     supplies, ss at 1.9 V);
   - power from 28.8 to 34.2 mW at 85 C and at ff with high passives, which
     ends on code 63; ``signoff sim`` judges the power row, which the
     specification bounds at the typical corner, at every crossing;
   - at ss with low passives the AC run's operating point settled in a
     second state of the filter, with every signal node near 0.15 V, while
     the transient held 1.05 V after calibrating to code 13, so ``whole``
     failed its own check and gave no AC figure.

   The output common mode stays within 20 mV everywhere (19.6 mV at ff,
   1.7 V, 85 C), and the earlier 27 to 38 mV misses at 85 C and 1.7 V are
   gone with the present ``vcm_ref``.

   Runs at tt, 85 C and 1.7 V on commit ``c808489`` (``signoff sim``,
   without mismatch unless stated) trace the hot case. ``calloop`` lands at
   code 46 with the replica's gm 0.12% above its target (-0.07% at code 34
   at 27 C and 1.8 V), and ``tracking`` with 20 samples spreads from -1.56%
   to +1.32% (-1.81% to +1.61% at 27 C), so the loop and the mirrors hold
   gm. The high bandwidth is the filter's own: at code 46 the cells run
   well above the nominal code's current, node 1 is about 75% device
   capacitance, and f0 and Q both rise with code and temperature (an
   earlier run of the ``biquad`` bench at code 43 gave f0 = 563.6 MHz and
   Q = 0.598 against 529.9 MHz and 0.579 at code 27 and 27 C, on commit
   ``a951e43``). The f-3dB of two equal biquads moves 1.9 times as fast
   as their Q near 0.577. The fix is a node 1 with more of its capacitance
   in MIM, which costs the cells' Gm and power. At -20 C the search lands
   lower (codes 13 to 34) and the wide pair's overdrive falls with it,
   which is the HD3 miss.

   The second operating point at ss with low passives (``whole``'s AC run,
   code 13) had the first biquad and the midpoint near 1.05 V, but the
   second biquad's output at 0.146 V and its node 1 at 1.576 V: the
   feedback cell's tail out of saturation while its fed-forward loads
   pushed into node 1. It was a snapshot of the relaxation described under
   the signal path, which the loads that follow each cell's tail remove.
   Eight of the sixteen crossings ran again by hand on the present circuits
   (the calibration loop's list, calibration at low supply and high
   temperature), and their bandwidths are met. On the circuits of commit
   ``857190d`` the hot case's excess came from the loop, not the filter: the
   loop landed 18 codes from the filter's need there. The other eight
   crossings have not been run again.

Layout
------

The primitives of ``layout/primitives.py`` (a MOSFET with fingers, both tap
strips and the MIM) were checked one at a time in a run folder, each as its
own top cell: KLayout with the kit's ``sky130A_mr.drc`` on one thread,
Magic's ``drc(full)`` style, and netgen against a one-device netlist after
Magic's extraction. Every MOSFET flavour at nf of 2 to 4, the gm cell's
devices at full size, two of the common-mode amplifier's and both MIM sizes
gave zero errors in both decks and matched. The tap strips gave zero DRC errors, but netgen compares
no cell without a device, so their LVS was not run alone. They were
matched only as the body ties of the MOSFET cells.

KLayout's deck checked nothing by default
   ``sky130A_mr.drc`` leaves its front-end, back-end and off-grid sections
   off unless asked and runs four threads. It is run with ``feol``,
   ``beol`` and ``offgrid`` set and ``thr=1``, and its log shows each
   section.

KLayout's deck misses the gate end-cap rules
   A planted 0.08 um gate end cap was flagged by Magic (poly.8) and not by
   KLayout, whose deck has no poly.7, poly.8 or licon.5 rule. Magic's full
   deck is the one that guards the front end.

Via enclosure at the ends of a met2 strap
   A met2 strap that ended flush with the outer met1 strips left the end
   vias 0.055 um of enclosure on both axes (m2.5). The strap now runs
   0.03 um past the outer strips.

Tap well too narrow
   A 0.41 um tap with 0.18 um of well either side is 0.77 um, under
   nwell.1's 0.84 um. The tap's well is grown to 0.84 um, as is a PMOS well.

Two wells in one PMOS cell
   Magic wants every well to hold a tap, and the device's and the tap's
   wells sat 0.42 um apart (nwell.2a needs 1.27 um). A PMOS and its tap
   share one well.

Poly contact to p diffusion
   Magic checks 0.235 um from a poly contact to p diffusion (licon.9 plus
   psd.5a), more than licon.14's 0.19 um. The gate contact bar sits
   0.235 um from diffusion for both polarities.

Port labels on the label purpose alone
   Only text on a metal's pin purpose (68/16 on met1) becomes a port in
   Magic, so ``label()`` writes the pin shape and text on the pin purpose
   and text on the label purpose too.

The first cut of the biquad (``make layout``) places the four gm cells in
two rows mirrored about a routing channel, the two common-mode amplifiers
and C2 on the left and right, and C1 on the right, in 276.2 by 162.0 um.
Each cell keeps its input pair common-centroid in a deep n-well of its own
(quarters ABBA over BAAB with poly dummies at the row ends), its tail at the
channel side and its PMOS loads and cascodes at the outer edge. Every net
of a cell runs on met2 bars to vertical met3 spines, and the ports leave on
met2 tracks in the channel, with vdd and vss on met4 buses. The same checks
as for the primitives, run on the whole block (Magic on the block and on
each cell), gave zero DRC errors in both decks, and netgen matched the
flattened extraction against ``biquad``, ``gm_cell`` and ``cm_amp``
without their estimated wire capacitors (88 devices, 51 nets). These
checks ran in a run folder, not through sign-off, whose configuration for
the drawn biquad is not written yet.

Input pairs of the four cells cannot share a row
   Each pair's body is its own cell's tail, so each pair needs an isolated
   p-well, and the pairs of different cells cannot be interdigitated in
   one well. Each cell is common-centroid on its own instead.

Latch-up rule near the cascodes
   Magic flagged LU.2 at the NMOS cascodes, whose nearest p-tap was the
   isolated one inside the deep n-well. A vss tap row now sits below the
   cascodes.

Via1 enclosure on horizontal met1
   Via1 on a horizontal met1 strip had 0.06 um of end enclosure (via.5a
   needs 0.085 um), and one extra via1 overlapped a tap's. The end margins
   are 0.085 um and the extra via is gone.

Hierarchical LVS reports a port on the isolated p-well
   Magic exports each pair's isolated p-well as an extra ``gm_cell`` pin,
   so netgen's hierarchical run reports port errors. The flattened
   comparison is the one of record.

netgen says match with property errors
   netgen's last line reads as a match even when device sizes differ. A
   tail planted at W = 280 um in the reference was reported only as
   property errors, so the comparison counts those as a failure. A drain
   swapped on one cascode gave "Netlists do not match".

Supply wiring over the current limit
   The first routing fed each cell's supplies through 0.3 um met2 and one
   via2, against the kit's 0.48 mA a via2 for several milliamperes. Each
   cell now has five supply spines, and the block has met4 buses reached
   through columns of via3.

Node 1 carried 272 fF of wiring a side
   Magic's coupling extraction of the first cut gave 272 fF on each side
   of node 1 and about 235 fF on node 2, against the 10 fF a side that the
   schematic estimated. Only 33 fF of node 1 was top-level wiring. The rest
   was the primitives' full-height met1 fingers: a PMOS cascode of nf = 32
   alone showed 32 fF between its drain and source strips, and three cell
   outputs land on node 1. That was as large as C1 (266 fF). The fix keeps
   each diffusion column's li strip, which joins all of its contacts, and
   gives it met1 only as a 0.65 um pad under its own net's met2 bar
   (``pads`` of ``mosfet``). Node 1 then carried 183 fF a side (cascode
   drain to source 13.7 fF, to its gate 24.5 fF).

Magic counts met4 over a MIM as capacitance between its plates
   After the pads, node 2 still showed 121 fF from each top plate to vss,
   its own bottom plate. The MIM primitive covered the whole capm with
   met4, and Magic counts met4 over met3 as plate-to-plate capacitance
   even where the capm lies between them and shields it. The third design
   review extracted a lone 35.6 um MIM with full met4 and found 108.5 fF of
   it, which the kit's area model already holds. By the review's own
   computation, MIMs refitted on that netlist would come out about 110 fF
   short on silicon and the bandwidth about 5% high. The top plate is now reached by a met4 strap over a via3
   column every 10 um or so, joined by a bar outside the plate, which
   covers at most a fifth of it. Each top plate's capacitance to vss fell
   from 121 fF to 47 fF, and sign-off's extraction gives 172.5 fF a side
   on node 1 and 123.6 to 129.2 fF on node 2. The straps' own share, about
   15 fF on C2, is still counted.

The extracted netlist has one device a finger
   Sign-off's extraction writes each finger as a device: 1,604 for one
   biquad. ngspice then took 3.2 GB and 3 min 48 s for one AC run of two
   biquads at tt, most of it in an operating point that gmin and source
   stepping could not find. ``layout/merge_fingers.py`` writes the fingers
   of each device back as one device with nf fingers and the sums of their
   widths, areas and perimeters (82 devices), and both configurations take
   that netlist through ``extracted``; sign-off matches it against the
   schematic. The same bench then took 31 s and gave f0 465.05 MHz and
   Q 0.5943 against 465.89 MHz and 0.594 per finger (tt, before the
   refit). Eight fingers and one device of nf = 8 with the summed areas
   carry the same drain current to six digits in the benches' ngspice mode
   (``ngbehavior=hsa``), and their drain capacitances differ by 0.8%; a
   known-answer test holds the currents equal. Without ``hsa`` the two
   differ by 3% in current, which a first check run without it showed.

sign-off extract wants the netlist it is about to make
   With ``extracted`` set, ``signoff extract`` stops because that file does
   not exist yet. The path is a variable of ``signoff/biquad.toml``, which
   ``make extract`` empties for the extraction and sets for everything else.

The drawn core's row was judged on schematics
   The first ``biquad`` bench of ``signoff/biquad.toml`` took the bias chain
   and the output load's gm cell as listed cells, and sign-off judged the
   row on their schematics and failed it. The bench now loads the second
   biquad with a third drawn biquad, whose input is the next stage's input
   pair, and 30 fF a side, and takes the bias chain (bias, vcm_ref, the DAC
   at code 27 and lpf_bias) as a fixture on its schematic, which sign-off
   notes as kit devices in no layout.

Risers of a smaller C1 collided
   Refitting C1 from 11.37 to 8.61 um moved its top-plate riser onto the
   vcm and vdd risers of the common-mode amplifier below. The plates are
   now placed by their centres, and C1's centres were chosen where the
   layout script's own collision check passes.

Common-mode swing after a code step at ff on the drawn biquad
   The first sign-off run with both biquads extracted (circuits of commit ``111e719``)
   failed ``filter_cm_settling`` at ff with 776 mV. After the bench's step
   from code 27 to 63, node 1 and node 2 of the second biquad swung in
   antiphase with a period near 100 ns, grew over about 400 ns and latched,
   with node 1 near 0.8 V and node 2 near 1.7 V. The schematic, with the
   refitted MIMs and no wire, settled within 7 mV on the same bench. Runs
   of the sign-off deck by hand showed how small the margin was: the same
   netlist held at code 63 from the supply ramp settled within 5 mV, and
   leaving out of the extraction any one group of wiring capacitors (those
   of the common-mode amplifiers and the vcmc lines, those of the tails, or
   those of the signal nodes) let the step settle too. The extraction
   couples each side of node 1 by 22 to 25 fF to vbcp, the PMOS cascode
   line that all eight cells share. Twice the area of both cascode-line
   decoupling MIMs in ``lpf_bias`` (57 and 42.5 um plates) settles the step
   within 7 mV at ff and 4 mV at tt and ss (``cm_startup`` with
   ``signoff sim``, run by hand, and the same in the sign-off run of commit
   ``c1f744b``). A 300 ohm tail resistor of half or one
   and a half times its length did not help.

Model
-----

The ``model`` bench was first run by hand at each corner with ``signoff
sim`` on the circuits of commit ``c1f744b``. Each entry gives the model's code
and its error against the transistors' calibrated bandwidth.

Replica gm from the lone core
   The first fit took the replica's gm from the tracking bench's circuit,
   whose replica core has its drains held at 0.7 V and its loads' gate at
   0.95 V. The model landed at code 29 at tt against the transistors' 34,
   4.0% low. In the loop the replica has its own NMOS cascodes and fed-forward
   loads and its outputs sit on the integrator's virtual ground, and there
   its gm at code 34 is 0.725 mS against the lone core's 0.761 mS. The bench
   now swaps in the whole ``gm_replica`` with its outputs held at 1.05 V, and
   takes the filter cell's gm from a cell of its own with ``lpf_bias`` and
   its common-mode amplifier, not from the lone main pairs (which show 4%
   to 8% more gm). The model then landed on code 34 at tt.

Fixed excess delay in the biquad fit
   With one excess delay for all codes, a fit at codes 12 and 56 put code 34
   1.7% high at tt, while a fit at code 34 alone matched within 0.1%. The
   transistors' bandwidth follows the cell's gm from code 12 to 56 (both
   rise by a factor of 1.57), but a fixed delay makes the upper codes peak.
   The cells' excess delay comes from inner nodes whose charging
   transconductance grows with the tail current, so the model now writes it
   as Cx/gm. A fit band reaching twice the -3 dB frequency also traded
   passband error for stopband error, and the fit now stops at the higher
   code's -3 dB frequency. Together they put code 34 within 0.1% at tt and
   code 15 within 0.1% at ff.

Settling at ss and droop sampled at fixed times
   The model then carried the droop and remainder terms of the account of
   Cs as the calibration loop bench reads them, with the remainder (+2.90%)
   from the landing at tt. It landed at code 60 at ss against 55 (+3.5%) and
   at 14 at ff against 15 (-1.5%). Two things moved at ss. The droop, which
   the calloop bench samples at 69.4 and 79.4 ns, read -1.41% because the
   phase edges move with the corner, and Cs's switches and taps settle less
   at the high-capacitance, cold corner, so Cs delivers 6.5% less than
   Cs*fclk*(1 + droop) there against 1.3% less at tt. The bench now samples
   the droop just before each top plate opens, and probes Cs's side of X in
   the search's first trial (code 32 at every corner) for Cs's and the
   replica's in-loop conductances. With those alone the balance fell two
   codes short at tt, three at ss and one over at ff, because the integrator
   and its reset add to the plates what the currents at X do not show. That
   share is now a constant from the landing at tt (+1.97%), and the errors
   are 0.11% at tt, 0.60% at ss and 2.67% at ff. At ff the model lands two
   codes high, which says that the integrator's share is about 3% smaller
   there. It is open as the largest error of the model.

Rows still missed
-----------------

Each row that the design still misses, with every attempt on it and the
figure that attempt gave. The figures of the present design are those of
the sign-off run named in the README's results.

``cell_dc_gain`` at ff, code 63
   The row needs 46 dB at every code and corner.

   1. lvt loads and cascodes, L = 0.5 and 0.35 um, W = 288 um: 42 dB at tt.
   2. lvt, L = 0.75 and 0.5 um, W = 432 and 384 um: 37.7 dB at ff, code 63.
   3. lvt, W = 576 and 256 um: 39.2 dB at ff, code 63.
   4. Standard-threshold loads and cascodes at the present sizes: 45.58 dB
      at ff, code 63, at 1.8 V, and 43.47 dB at ff's own 1.9 V (sign-off run
      of commit ``874a919``).
   5. The same cell with the load reference at the loads' finger: 45.22 dB
      (``biquad`` at ff, run by hand), and 45.54 dB with the W = 64 um pair.

   At ff and code 63 the tail carries 2.2 mA and the NMOS cascodes keep
   33 mV of margin, so more gain needs more headroom than the tail's 0.3 V
   at ss leaves. Code 63 is not reached at ff's own passives (the search
   ends near code 12 there).

``tracking``
   The row needs main gm within 1.5% of eight times the replica's in each
   of 20 samples at tt.

   1. First cut, diodes of 5.5 and 5.4 um2 and a 7.5 um2 replica tail: 2 to
      2.7% sigma of gm ratio.
   2. Every mirror device one unit of W = 4, L = 1.5 um (main diode 12,
      replica diode 12, replica tail 9): -2.05% to +1.46%, 2 of 20 outside
      (sign-off run of commit ``874a919``, and again on commit ``5a4913d``).
   3. The replica's chain alone at L = 3 um: -2.15% to +0.51%, 1 of 20
      outside, with the nominal moved to -0.65% at tt and -1.14% at ss.
   4. Both chains at L = 3 um, in copies of the bench's decks only:
      -1.16% to +0.93%, all inside, nominal -0.05%.

   The fourth attempt meets the row but changes the unit of every tail, the
   diode and its copies in ``lpf_bias`` and the ``cm_amp`` tails, which
   moves the tails' saturation at code 63 and the tail line's time
   constant. It is the next step.

   With the DAC's unit groups written as grouped devices the samples draw
   anew: -3.13% to +2.86%, 5 of 20 outside (``signoff sim`` by hand), where
   the same seeds with separate units gave -1.81% to +1.61%, 3 outside. Two
   groups of 51 and 50 units spread by 0.98% and 1.00% in their ratio over
   200 seeds as separate and as grouped devices; twenty samples estimate a
   sigma to about a third either way.

``tap_difference`` at ss
   The row needs 49 to 51 mV between the taps under the running switched
   capacitor.

   1. The first bandgap ``vcm_ref``: 48.65 mV at ss (sign-off run of commit
      ``874a919``).
   2. Bleed between the taps cut from 5 to 2.5 and 1.25 kOhm: 48.02 and
      47.36 mV at ss.
   3. Bias devices shortened for settling: 48.51 mV at ss.
   4. NMOS-input ``vrn`` buffer and both buffers sized for offset: 47.75 mV
      at ss, with the spread over samples cut from 4.7 to 0.81 mV sigma.

   The first stage of each tap buffer has unequal drain voltages at ss (see
   the tap difference at ss above). The replica and Cs take the same taps,
   so the error moves the calibration only through the chord term.

``filter_cm_settling_mismatch``
   The row needs every filter node within 20 mV of 1.05 V in each of 10
   samples at tt.

   1. Sign-off run of commit ``874a919``: -19.2 to +20.45 mV, one value
      outside.
   2. The fast tail line with the W = 72 um pair: -19.0 to +19.54 mV, met
      (``cm_startup``, 10 samples, run by hand).
   3. The W = 64 um pair with the first bandgap: -20.81 to +20.30 mV, 7
      values outside.
   4. The W = 64 um pair with the tap buffers sized for offset: -22.33 to
      +12.94 mV, 5 values outside (``cm_startup``, 10 samples, on commit
      ``de7197d``).

   The nodes stay within about 9 mV of ``vcm`` in every sample, and the
   rest is the 7.8 mV sigma of ``vcm`` itself, mostly its core amplifier's
   offset multiplied by about 6.2.

   With the DAC's unit groups written as grouped devices the samples draw
   anew: -25.6 to +13.0 mV, 4 of 159 values outside (sign-off run of
   commit ``58daec8``).

Calibration loop timing
=======================

The loop compares a one-eighth replica of the gm cell with the switched
capacitor Cs, split in two halves. Half A dumps into the integrator on phi1
and charges on phi2 of the cycle before. Half B charges on phi1 and dumps on
phi2 of the same cycle. phi1 is high while ``clk_ref`` is high and phi2 while
it is low, each shortened by the non-overlap gap.

The logic changes ``rev`` on the falling edge of ``clk_ref`` (about 0.5 ns
after it in the ``whole`` bench, through the flop delay, the bridge and a kit
buffer), with the polarity of the next cycle. Half A's polarity latch is
open while phi2 is high, so it charges under the next cycle's polarity and
holds it through its dump on phi1. The replica's drive, the commutation of
Cint and half B take ``rev`` through a latch that opens only in the gap
after the rising edge, so they all change between packets. ``int_rst`` and
``strobe`` pass the same latch, which opens the 8-cycle window and closes it
in that gap too. While the phases are stopped (``run`` low) the latch is held
open, so the integrator stays in reset.

An example, three integrate cycles with the drive + then - then -::

   cycle           |   k (+)             |   k+1 (-)           |   k+2 (-)           |
   clk_ref         |‾‾‾‾‾‾‾‾‾‾|__________|‾‾‾‾‾‾‾‾‾‾|__________|‾‾‾‾‾‾‾‾‾‾|__________|
   phi1            |_‾‾‾‾‾‾‾‾_|__________|_‾‾‾‾‾‾‾‾_|__________|_‾‾‾‾‾‾‾‾_|__________|
   phi2            |__________|_‾‾‾‾‾‾‾‾_|__________|_‾‾‾‾‾‾‾‾_|__________|_‾‾‾‾‾‾‾‾_|
   rev (logic)     |+ + + + + |- - - - - |- - - - - |- - - - - |- - - - - |+ + + + + |
   half A polarity |+ + + + + |- - - - - |- - - - - |- - - - - |- - - - - |+ + + + + |
   replica, Cint,  |+ (in the gap)       |- (in the gap)       |- (in the gap)       |
   half B polarity |                     |                     |                     |
   half A          |dumps +, charges -   |dumps -, charges -   |dumps -, charges +   |
   half B          |charges +, dumps +   |charges -, dumps -   |charges -, dumps -   |

Each bit takes 12 cycles: 2 with the integrator in reset, 8 of integration
in the order + - - + + - - +, one strobe cycle and one decide cycle. In the
last two the plates hold and the comparator decides on the frozen plates,
and the logic reads ``cmp`` at the end of the decide cycle. The order
+ - - + + - - + inverts every offset once per pair of cycles and also cancels,
to first order, the charge that the commutated plates share with the
buffer's output parasitics at each swap.

The replica's DAC leg carries half an LSB less than the main leg at every
code. The search keeps a bit while the replica is too slow, so it ends on the
highest code whose replica is below the balance, which is the main leg's
nearest code.

Comparator kickback at the high tap
===================================

A plain StrongARM with its inputs on the gates of the pair read 11 to 24 mV low
at tap 23 and 1 mV low at tap 9 (benches/comparator.sp, tt). While precharged,
the tail floats up to about the input common mode less a threshold, which is
0.8 V at tap 23. Pulling it down at the clock edge kicks both inputs through the
gate capacitance. cref (1 pF behind the ladder) drops about twice as far as OUT
(2 pF behind the op-amp), and it does so before the latch has decided, so the
offset follows the tap. A current-limited tail did not remove it.

The pair now works from its own sampling caps. Each input is stored on a cap
whose far plate, the gate, is held at VSS. The input switches then open, the
gates are released, the two input plates are joined, and the shift caps lift the
gate common mode to about 0.45 VDD before the latch fires. The gates then carry
the input difference at a common mode that does not depend on the tap, and the
kick stays on the isolated gates. The order on the falling edge matters just as
much. The gates must be cleared while the plates are still joined and after the
tail has come back up, or the island keeps a share of the kick and hands it to
cref when the inputs close. Splitting the plates first gave a 6 mV step on cref
in a study at ss_cold, and a reset switch too weak to finish before the split
gave 1.4 mV of hysteresis in benches/comparator.sp at ff_hot. Both were seen with
the gates reset to VDD, which the supply rejection bench later ruled out.

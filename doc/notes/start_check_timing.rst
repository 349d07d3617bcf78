Timing of the start check
=========================

matramp_ctrl reads the synchronised comparator decision for the start check on the
second clock after release. A check on the release edge itself reads the decision
of the clock on which CMPEN rose. A comparator whose clock gate latches CMPEN while
CLK is low does not evaluate on that clock, so the check saw the high decision at
1.15 V left by the previous trial and set CAL_FAULT in the second trial. This
showed in verif/matramp_ctrl_tb.sv (no corner), which then had a behavioural
comparator of its own, in every case that runs a second trial with the gated
comparator and in none with the plain AND gate. On the second clock after release
the sample is the decision of the last reset clock for either kind of gate. The
testbench now uses the comparator of the real-number model, which has both gates
(``cmp_and_gate``).

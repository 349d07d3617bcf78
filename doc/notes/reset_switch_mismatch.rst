Reset switch at ss_cold under mismatch
======================================

In the whole signoff run after the op-amp and bias changes for supply
rejection, the model bench stopped at ss_cold, mismatch sample 4: after the
second reset from 1.43 V, core stood 1.4 mV above the level of the first reset
3 us later, against the bench's 0.1 mV. Core fell at 0.38 V/us, about 4 uA
through the closed reset switch into 11.3 pF, while the op-amp held sum at
vg. The added devices had moved the mismatch draws of every cell after the
bias cell, so the switch drew other values than in earlier runs.

The drop sat across MS1N, the minimum nfet_01v8 on SUM (W 0.42, L 0.15). With
its source at 0.40 V and its gate at 1.62 V it is not far above threshold at
ss and -40 C, and a small device's threshold spreads widely. Over twenty
mismatch samples of the extracted switch alone at ss_cold, with 0.5 V from
OUT to SUM, the worst one passed 10.1 uA, against 19 uA at nominal.

A W 1 device passed 38 uA in the worst sample, but its junction leaked
5.8 pA into SUM at ff_hot against the cell's 2 pA. MS1N is now an
nfet_01v8_lvt of the same size: 23 uA in the worst of the twenty samples,
0.12 pA of leakage at ff_hot, and 5.6 kOhm closed at ss_cold (reset switch
configuration, extracted). The failing sample now resets to within 0.4 mV in
0.8 us. The switch lies open with mid at the dump level, so SUM sees no
drain-source voltage across the lower threshold. The change costs about
1 degree of phase margin in the reset loop at ff_hot.

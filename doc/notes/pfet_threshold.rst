Threshold of pfet_01v8 at long channel
======================================

pfet_01v8 at L = 2 um carries 2 uA at a source-gate voltage of 1.17 V at tt and
1.27 V at ss_cold, about 0.5 V more than a designer used to other 0.18 um
processes expects. Its current also grows much less than its width below about
5 um. A PMOS input pair of that device at 0.40 V common mode leaves its tail
current source no headroom at a 1.62 V supply.

The op-amp and the stop-switch follower therefore have pfet_01v8_lvt input
pairs, and every current source on PBIAS repeats the W = 4 um, L = 2 um replica
of matramp_bias rather than scaling its width.

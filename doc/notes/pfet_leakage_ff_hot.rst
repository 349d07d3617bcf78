Leakage of short pfet_01v8 at ff_hot
====================================

A pfet_01v8 of L = 0.15 um that is off with 1.98 V across it leaks about 0.22 uA
per um of width at ff_hot, against 8 nA at L = 0.18 um and 31 pA at L = 0.25 um.
The comparator drew 2.0 uA with its clock gated off and 3.2 uA clocked at
ff_hot in benches/comparator.sp until every PMOS of its logic was drawn at
L = 0.25 um, which brought it to 0.07 uA gated and 1.1 uA clocked. A PMOS that
resets a sampled node is also a leak onto that node, so the gate reset switches
of the comparator are at L = 0.25 um as well.

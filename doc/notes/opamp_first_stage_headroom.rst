Headroom of the op-amp's first stage at ff_hot
==============================================

A weak-inversion lvt input pair raises gm, and so the loop's bandwidth, but at
ff and 125 C it needs only about 0.25 V of source-gate voltage at 4 uA. With the
inputs at 0.40 V the tail then sits near 0.65 V. The first version's cascoded
NMOS mirror load put the input devices' drains at about 0.62 V there, so in an
open-loop run of a scratch op-amp (bias cell, op-amp, output held at 0.45 V by a
dc servo) the pair fell into triode and the first stage's gain dropped from
about 55 dB at tt to 20 dB at ff_hot.

The first stage is now a folded cascode. The pair's drains fold into long NMOS
sinks at about 0.25 V, set by a replica of the cascode on a 125 kOhm res_high_po,
which leaves the pair 0.35 V or more at every corner. The same run reads 56, 60
and 30 dB for the first stage at tt, ss_cold and ff_hot. The op-amp's open-loop
gain at ff_hot is still only about 65 dB against the plan's 86 dB, because the
output devices' drain resistance falls at 125 C. The ramp's own INL at ff_hot
read 1.8 uV in a transient of the same integrator, so the low gain is left as it is
and listed as a budget miss.

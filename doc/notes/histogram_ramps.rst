Histogram DNL and the number of ramps
=====================================

The first model bench took the histogram over 2000 ramps sampled every
1.937 ns, about 12,500 hits a code. At tt its worst DNL read 0.0497 LSB
(model bench, signoff sim at tt), at the limit of 0.05 LSB, and a second seed
read 0.054 LSB on the same parameters.

The estimated OUT noise (204 uV rms at tt, corner near 4.7 MHz) moves each
ramp's crossings of a code by a good part of an LSB, so the hits of a code vary
from ramp to ramp. More hits within a ramp do not average that away. On the tt
parameters, 2000 ramps at 0.494 ns gave 0.048 LSB at worst and 0.0122 LSB rms,
the same as at 1.937 ns, while 4000 ramps gave 0.030 to 0.033 LSB at 1.9, 3.9
and 7.7 ns alike.

The bench now takes 4000 ramps on a 7.741 ns clock, about 6000 hits a code, and
its Verilator run takes 23 s. Its worst DNL read 0.033, 0.027 and 0.042 LSB at
tt, ss_cold and ff_hot (make plots run of the model bench).

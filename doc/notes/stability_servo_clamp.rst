Operating point of the stability bench
======================================

The stability bench parks OUT for the ramp loop with a DC servo from OUT to sum
through a large inductor. With a plain voltage source as the level shift, the
operating point for OUT = 1.35 V at tt settled with sum at -0.83 V and OUT at
0.12 V. The NMOS of the open reset switch conducts once sum is below ground, which
pulled vg to -0.66 V and put the op-amp inputs below their range. A nodeset did not
help under ngbehavior=hsa. The shift is now clamped so that the servo never holds
sum below 0.35 V, and the bench checks OUT and sum after each operating point and
fails the run when either is off.

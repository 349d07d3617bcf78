Code of the agreement run
=========================

The model's agreement with the transistors was first taken at code 32 at
every corner. At ss_cold the ramp at code 32 runs at about 57 us a volt, so in
the 103 clocks of a full ramp's RAMP_VALID window the model's OUT reached only
1.31 V, and the slope fit over 0.45 to 1.35 V stopped the bench with "ramp
stops short of 1.35 V" (signoff sim of the model bench at ss_cold).

The model's fixed-code ramp is a full ramp of matramp_ctrl, so its window is
set by the logic. The agreement now runs at the code that the trim search
picks from the sink currents of the corner (29 at tt), on the transistors and
on the model alike. The agreement then read 0.015%, 0.029% and 0.005% at tt,
ss_cold and ff_hot.

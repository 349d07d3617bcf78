Bias of the op-amp output cascode
=================================

A first matramp_opamp biased the output cascode M7 from the gate node of its own
mirror cascodes (cg). In open-loop runs at tt, ss_cold and ff_hot, with OUT held
by a DC servo, the operating point for OUT = 0.45 V settled with OUT at VDD. INN
was high, so M1 carried no current, the mirror starved and cg fell to 0.09 V. That
turned off the mirror's output side and the output cascode together, so nothing
could pull OUT down. The integrator can reach the same state when the reset closes
with OUT high. M7 now takes its gate from a branch of its own (MBP and MBN, 2 uA
from PBIAS), and the stage always pulls down while the mirror is starved.

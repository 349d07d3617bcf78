Pull-up of the class-AB gate at ff_hot
======================================

The output PMOS is lvt so that its source-gate voltage and the output NMOS's
gate-source voltage fit under 1.57 V at ss and -40 C. At ff and 125 C the same
device needs only about 0.12 to 0.2 V, so its gate node pg sits that close to
VDD. The current source that feeds pg from VDD, first a PBIAS unit, was then in
triode, pg became a low-impedance node, and the op-amp's open-loop gain at ff_hot
fell below 50 dB in the scratch open-loop run.

pg is now pulled up by wide PMOS units (W 16 L 2) mirrored from their own diode,
which saturate at about 0.1 V. The output PMOS was also kept at twelve 10 um
units of L 0.5 rather than a wider device, which holds pg about 0.15 V under VDD
at ff_hot.

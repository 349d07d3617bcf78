$isunknown inside a testbench function
======================================

In verif/matramp_ctrl_tb.sv (Icarus 13, no corner) a testbench function that returned
``!$isunknown`` over the concatenated outputs of matramp_ctrl gave 0 while every
output was 0 or 1, which produced 28117 false failures. The same call made outside
the function read correctly. The function now compares the XOR reduction of the
outputs with ``'x``, which is unknown whenever any bit is.

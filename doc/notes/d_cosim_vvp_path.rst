The Icarus image path in d_cosim
================================

While tests/cases/ctrl_cosim.sp was written (plain ngspice, no corner), a d_cosim
model whose sim_args held ``$ROOT/build/logic/matramp_ctrl_cosim.vvp`` made Icarus
look for a file literally named ``$root/build/...``. ngspice expands environment
variables in an .include path but not in a model string, and it lowercases every
model string, quotes included. The include keeps ``$ROOT``, which signoff replaces
in every bench, and ``make test-logic`` makes the same replacement with sed before
ngspice reads the deck. The project's root path must therefore have no capitals.

When the image cannot be opened, ngspice prints "Unable to open input file" and
then waits forever instead of stopping, so ``make test-logic`` runs it under a
time-out.

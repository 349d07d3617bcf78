Numerical error of the inl bench
================================

The inl bench runs with a largest time step of 20 ns, reltol = 1e-5,
vntol = 1e-7 and abstol = 1e-14. With MATRAMP_INL_CHECK set in the environment
it runs with 10 ns and reltol = 1e-6 instead::

    MATRAMP_INL_CHECK=1 signoff sim signoff/matramp.toml inl --corner tt --out build/signoff/inl_check

At tt on the schematic the normal run gave an INL of 33.404 uV (63,499 time
points) and the check run 33.371 uV (133,678 time points). Over 0.45 to 1.35 V
the two OUT waveforms differ by at most 0.04 uV, also after a straight line is
taken out of the difference, so the bench's own error is far below the 10 uV
that the budget allows. The MIM capacitor of the kit has no voltage coefficient,
so a nonlinearity of Cf does not appear in any INL figure.

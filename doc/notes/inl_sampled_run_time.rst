Run time of the inl_sampled bench
=================================

With the bootstrapped sampler on OUT, the inl_sampled bench first ran the whole
sequence of bench::ramp_sequence: the trial-like ramp with the comparator
clocked, the reset, and the full ramp. At tt on the schematic it took 11.4
minutes of CPU time, against the 8 minutes that one bench may take on one idle
core. Of its 84,494 time points, 46,915 fell in the trial-like ramp and its
reset, where every clock edge of the comparator cuts the time step, and 35,339
in the full ramp with its 62 acquisitions.

The ADC never samples during the trial, and the inl bench runs without it
too, so the inl_sampled bench now runs the full ramp alone, released at
4.25 us. With the KLU solver that every command bench uses, that run takes 5.7
minutes of CPU time at tt on an idle machine, for about 37,000 time points.

reltol stays at 1e-5. A run of the same cells with reltol = 1e-4, vntol = 1e-6
and a largest step of 20 ns took half the time, and its held values differed by
at most 6.5 uV from those of the normal run, with an INL of 35.66 uV against
35.90 uV. It is the fallback should the run time grow again.

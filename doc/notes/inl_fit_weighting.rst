Weighting of the INL fit
========================

In tests/measure.test (tclsh, no corner) a least-squares line over the raw
samples of a bowed ramp gave an INL of 149.6 uV where the answer for uniform
weight in time is 116 uV. The ramp was sampled every 2 ns over the first 5 us of
its window and every 100 ns elsewhere, as ngspice crowds its steps around clock
edges and breakpoints, so the dense stretch took most of the weight. inl_fit and
slope_duration therefore fit the window resampled on a uniform time grid and
take the residuals at the raw samples, which gives 115.97 uV on the same record.

CPU time of the benches
=======================

Written by doc/cpu_times.tcl (make cpu-times), which runs each bench of
signoff/matramp.toml once at each corner with signoff sim and reads the user and
system time of each run. A row's mismatch samples repeat its bench, so the
whole signoff run spends the time of one run times the runs column. The
longest single run must stay under 10 minutes of one idle core and the whole
run under 150 CPU minutes. The runs went a few side by side on a shared
machine, which makes each read longer than on an idle core. psrr runs its two
frequencies as two ngspice runs side by side, so its figure is their sum.

.. csv-table::
   :header: bench, tt, ss_cold, ff_hot, runs, whole run (min)

   bias, 165 s, 212 s, 101 s, 0 / 0 / 0, 0.0
   sink, 48 s, 23 s, 20 s, 0 / 0 / 0, 0.0
   opamp, 32 s, 34 s, 29 s, 0 / 0 / 0, 0.0
   reset_switch, 44 s, 49 s, 38 s, 0 / 0 / 0, 0.0
   stop_switch, 83 s, 94 s, 78 s, 0 / 0 / 0, 0.0
   comparator, 219 s, 227 s, 217 s, 0 / 0 / 0, 0.0
   ladder, 102 s, 108 s, 120 s, 0 / 0 / 0, 0.0
   stability, 34 s, 62 s, 43 s, 1 / 1 / 1, 2.3
   settle, 138 s, 116 s, 110 s, 1 / 1 / 1, 6.1
   noise, 9 s, 10 s, 9 s, 1 / 1 / 1, 0.5
   supply, 394 s, 375 s, 385 s, 1 / 0 / 0, 6.6
   trim, 19 s, 19 s, 20 s, 10 / 10 / 10, 9.8
   top, 565 s, 541 s, 556 s, 1 / 1 / 1, 27.7
   inl, 215 s, 209 s, 208 s, 1 / 1 / 1, 10.5
   psrr, 754 s, 782 s, 745 s, 1 / 1 / 1, 38.0
   inl_sampled, 426 s, 470 s, 468 s, 1 / 1 / 1, 22.7

The benches that no row uses (runs 0) are not run by the whole signoff run.
Their time is given for the crossing runs. The benches of the block come to
124 CPU minutes of the whole run. The drawn cells' own configurations
(extraction, DRC, LVS and their cell benches) and the planted faults are not
in the table.

A whole .ci/run on a clean clone (build, tcltest cases, the logic testbench
and signoff run on every configuration, planted faults included) took
135 CPU minutes and 24 minutes of wall time on 8 cores.

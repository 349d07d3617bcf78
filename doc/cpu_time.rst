CPU time of the benches
=======================

Written by doc/cpu_times.tcl (make cpu-times), which runs each bench of
signoff/matramp.toml once at each corner with signoff sim and reads the user and
system time of each run. A bench with mismatch samples is also run with two
samples, and a cell gives the nominal run and, after the plus sign, one sample
run, half the difference of the two. The runs column counts the nominal and the
sample runs that the whole signoff run makes. A bench with no corners runs
once. The longest single run must stay under 10 minutes of one idle core and
the whole run under 150 CPU minutes. The runs went a few side by side on a shared
machine, which makes each read longer than on an idle core. psrr runs its two
frequencies as two ngspice runs side by side, so its figure is their sum.

.. csv-table::
   :header: bench, tt, ss_cold, ff_hot, runs, whole run (min)

   bias, 165 s, 212 s, 101 s, 0 + 0 / 0 + 0 / 0 + 0, 0.0
   sink, 48 s, 23 s, 20 s, 0 + 0 / 0 + 0 / 0 + 0, 0.0
   opamp, 32 s, 34 s, 29 s, 0 + 0 / 0 + 0 / 0 + 0, 0.0
   reset_switch, 44 s, 49 s, 38 s, 0 + 0 / 0 + 0 / 0 + 0, 0.0
   stop_switch, 83 s, 94 s, 78 s, 0 + 0 / 0 + 0 / 0 + 0, 0.0
   comparator, 219 s, 227 s, 217 s, 0 + 0 / 0 + 0 / 0 + 0, 0.0
   ladder, 102 s, 108 s, 120 s, 0 + 0 / 0 + 0 / 0 + 0, 0.0
   stability, 34 s, 62 s, 43 s, 1 + 0 / 1 + 0 / 1 + 0, 2.3
   settle, 147 s, 162 s, 146 s, 1 + 0 / 1 + 0 / 1 + 0, 7.6
   noise, 9 s, 10 s, 9 s, 1 + 0 / 1 + 0 / 1 + 0, 0.5
   supply, 394 s, 375 s, 385 s, 1 + 0 / 0 + 0 / 0 + 0, 6.6
   trim, 23 s + 9 s, 24 s + 9 s, 19 s + 8 s, 0 + 10 / 0 + 10 / 0 + 10, 4.3
   top, 533 s, 563 s, 615 s, 1 + 0 / 1 + 0 / 1 + 0, 28.5
   inl, 245 s, 297 s, 314 s, 1 + 0 / 1 + 0 / 1 + 0, 14.3
   psrr, 865 s, 927 s, 889 s, 1 + 0 / 1 + 0 / 1 + 0, 44.7
   inl_sampled, 708 s, 692 s, 717 s, 1 + 0 / 1 + 0 / 1 + 0, 35.3
   model, 74 s + 32 s, 75 s + 36 s, 70 s + 32 s, 1 + 5 / 1 + 5 / 1 + 5, 12.1
   logic, 2 s, , , 1 + 0 / 0 + 0 / 0 + 0, 0.0
   flow, 149 s, , , 1 + 0 / 0 + 0 / 0 + 0, 2.5

The benches that no row uses (runs 0) are not run by the whole signoff run.
Their time is given for the crossing runs. The benches of the block come to
159 CPU minutes of the whole run. The drawn cells' own configurations
(extraction, DRC, LVS and their cell benches) and the planted faults are not
in the table.

The times of bias, sink, opamp, reset_switch, stop_switch, comparator, ladder, stability, noise, supply, trim, model, logic, flow come from earlier runs of the generator than
the others, and a bench changed since then is timed as it was then.

A whole .ci/run on a clean clone (build, tcltest cases, the logic testbench
and signoff run on every configuration, planted faults included) took
138 CPU minutes and 38 minutes of wall time on 8 cores,
with 4 signoff jobs at once.

Run time of the top and psrr benches
====================================

A whole CI run on 8 cores failed on the spec check after 2456 s of signoff,
against 1959 s for the run before it, and the part of its output that was kept
does not name the failed item. A run of the block's spec alone on the same
commit then passed, and there the top bench at tt took 1164 s of wall time
against the 20 minutes that signoff/matramp.toml gives it, and psrr 941 to
967 s. The time-out of top is therefore the likely cause; it was not read from
the failed run's report, which was not kept. Alone on a quiet machine the same day, with two other runs
beside it, top at tt took 827 s of CPU time, over the 10 minutes that one run
may take on one idle core (the CPU-time table had 565 s on an earlier day).

Where the time goes
-------------------

A profile of the top deck over its first 15 us (power-up and 10 us of the
trial ramp), with rusage:

==================================  ========  ==========  ========  =======
run                                 accepted  iterations  rejected  CPU
==================================  ========  ==========  ========  =======
as in the bench                     4,700     28,512      1,674     97 s
comparator's CLK held low           1,105     3,400       82        12.5 s
==================================  ========  ==========  ========  =======

Device evaluation took 71% of the run and the KLU factor and solve 14%. The
clocked comparator needs about 190 time points a clock period: on each clock
edge some twenty of its nodes switch in turn (the delay chain of ph1 to ph3
with its long-channel inverters, the sampling switches, the latch and its
set-reset stage), and every point evaluates all of the block's thousand
transistors. During the full ramp, with CMPEN low, a period takes 26 points.

What was tried, on the profile and then on the whole run at tt
--------------------------------------------------------------

* ``bypass=1``: 30% less CPU, but OUT moved by 1.2 to 2.5 mV along the ramp
  against the run without it. Not taken.
* ``method=gear``: 7,058 accepted points against 4,700. Not taken.
* ``trtol=10``, ``rshunt=1e12``, ``vntol=1e-5 abstol=1e-10``: the same
  iterations within 1%. The step is not set by them.
* ``chgtol`` (default 1e-14): 2e-14, 3e-14, 5e-14 and 1e-13 took 16%, 23%,
  36% and 46% of the iterations off the profile. On the whole run at tt,
  3e-14 moved OUT along the ramp by at most 3 uV and 5e-14 by 14 uV, and
  1e-13 made a false decision: the trial count read 56 against 70 and the
  verify ramp was released 10 us early.

The top bench takes ``chgtol=3e-14``, a factor of three below the value that
decides falsely, and ends at 155 us, 9 us after RAMP_VALID falls at the latest
corner, instead of 170 us. Over the whole run at tt that took 27% off the
iterations (173,794 against 236,664). The counts of the trial and verify
ramps, 70 in the run before, read 71 in one of them with 3e-14 and with 5e-14:
the crossing of tap 23 falls close to a clock edge at tt, and the bench's
decision check accepts one count either side of the clock edges it counts
between the crossings on the core node.

The psrr bench clocks the comparator through the whole ramp, so its runs have
the same cost. With ``chgtol=3e-14`` at tt its 1 MHz run took 317 s against
445 s and read a ripple of 1.17835 mV against 1.17987 mV, and its 10 MHz run,
whose 5 ns largest step sets most of its points, took 409 s against 475 s and
read 1.04675 mV against 1.04606 mV (four runs side by side).

The time of each bench at every corner after the change is in the CPU-time
table, from runs four at a time on the same slow day. There top took 533 to
615 s, against 541 to 565 s before the change on an earlier day, while the
inl and inl_sampled benches, whose decks changed only in the order of their
instances, took 245 to 314 s and 692 to 717 s against 208 to 215 s and 426 to
470 s then: the machine ran 1.2 to 1.6 times slower that day.

Two runs alone on the machine right after, top and inl_sampled at tt, took 422
and 477 s of CPU time, against 533 and 708 s in the runs four at a time. On
this shared machine a run's CPU time grows with the runs beside it, and the
whole CI run used to start as many signoff jobs as there are cores. The
Makefile now starts four at most (two on a 2-core machine), so that the
longest runs keep well inside their 20-minute time-outs.

The whole CI run on a clean clone after these changes, with four signoff jobs
at once on 8 cores, passed in 38 minutes of wall time and 138 CPU minutes,
against 36 minutes and 222 CPU minutes with eight jobs before them. In it top
took 436 to 555 s of wall time, psrr 319 to 337 s and inl 189 to 217 s, against
993 to 1164 s, 941 to 967 s and 325 to 385 s in the spec run of eight jobs on
the commit before.

Time-outs of 30 minutes
-----------------------

A run of ``make cpu-times`` on 2026-12-25 (four benches at once on 8 cores)
found the machine about twice as slow as the CPU-time table had it: the cell
benches of the comparator and the ladder, which had not changed, took 1.7 to
3.1 times their CPU times in the table, and top at tt took 1138 s of CPU time
against 533 s there. top at ss_cold and ff_hot ran past its
20-minute time-out in that run, beside the other top run and two inl runs.
top, inl and inl_sampled now have 30 minutes, and each run of the psrr bench
still has 30 minutes of its own. The single-run budget of 10 minutes on one
idle core is not met by top on such a day; it stands in signoff/pending.

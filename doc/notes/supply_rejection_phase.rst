Supply rejection at the worst phase
===================================

The psrr bench used to judge each rippled ramp against a cubic fit of itself
over 0.45 to 1.40 V, with the sine's peaks at the clock edges. A sine at 1 or
10 MHz is locked to the 2 MHz clock, so one run sees one phase only. The fit
also takes out the constant shift that the sine leaves on the ramp when the
reset switch opens, and the phase it ran is the one where that shift is
smallest. The bench now runs the trimmed full ramp without the sine and with
it at 0, 90, 180 and 270 degrees against the clock's rising edges, and takes
the largest peak of OUT with the sine less OUT without it over 0.45 to
1.35 V.

Fault
-----

With that bench, and the op-amp and bias cell as they then were, the 1 MHz
figure at ss_cold read 1.903 mV with the sine at 90 degrees against 1.6 mV
(1.539, 1.584 and 1.498 mV at 0, 180 and 270 degrees, 0.876 mV at 10 MHz;
drawn cells extracted).

An ac run of the whole block in ramp mode at ss_cold (code 50, core held at
0.9 V by a dc-only servo, drawn cells extracted) with 1 V on the supply pin of
one cell at a time put 187 mV/V on OUT at 1 MHz through the op-amp's own VDD
and 205 mV/V of opposite sign through the bias cell's, 24 mV/V together. The
op-amp's schematic with its supply split by device group gave 224 mV/V through
the tail sources and 422 mV/V of opposite sign through the PMOS sources that
bias nb, vcn, vk and vbn, and 24.6 mV/V through the first-stage loads alone.

Two causes lay under this.

- The pfet_01v8 load diode MPL1 needs 1.33 V of source-gate voltage at ss and
  -40 C. x1 sat at 0.290 V and f1 at 0.264 V, so the folding cascode MK1 ran
  at 26 mV of drain-source voltage (11 mV at the sine's 1.57 V trough)
  against 55 mV of saturation voltage. f1 then followed x1, and x1 follows
  VDD.
- pbias followed VDD at 1 MHz by only 0.96 of the ripple. The bias cell's
  decoupling (0.85 pF of pfet gate) and the sources' own gate capacitance
  stood against about 0.2 pF to VSS on the line, so 4% of the ripple reached
  the source-gate voltage of every PMOS source.

Attempts
--------

The ac run with all supplies together, read on OUT in mV/V, drawn cells
extracted except where the op-amp's schematic is named:

=========================================================  ======  =======  ======
step                                                       tt      ss_cold  ff_hot
=========================================================  ======  =======  ======
before, 1 MHz                                              13.5    24.0     13.4
before, 10 MHz                                             18.6    11.3     11.6
1. lvt loads, op-amp schematic, 1 MHz                      13.3    14.0     13.9
2. lvt loads and 10 pF on pbias, 1 MHz                     5.9     7.6      5.8
2. the same, 10 MHz                                        17.3    15.8     21.9
3. and 2 pF from vcn to VSS, 1 MHz                         5.3     7.1      4.8
3. the same, 10 MHz                                        14.2    13.4     16.8
=========================================================  ======  =======  ======

1. The loads MPL1 and MPL2 became pfet_01v8_lvt, drawn as before with the
   mirror row and its dummies in lvt. x1 now sits at 0.731 V at ss_cold
   (0.681 V at 1.57 V) and MK1 keeps 0.44 V (0.40 V) against 47 mV. The
   loads' own path fell from 24.6 to 1.2 mV/V, but the tail and bias paths
   still cancelled against pbias.
2. The decoupling of pbias became twelve units of the same pfet, about 10 pF,
   so pbias follows 0.974 of the ripple. The psrr bench then read 0.471,
   0.837 and 0.464 mV at 1 MHz at tt, ss_cold and ff_hot, but 1.367, 1.271
   and 1.746 mV at 10 MHz, worse than before: with pbias held, the lag of the
   cascode gate vcn (101 mV/V at 10 MHz at ff_hot, on wiring and overlap
   capacitance) and of the class-AB gate vbp no longer met an opposite error.
3. vcn is decoupled to VSS by an lvt nfet of about 2 pF in the drawn op-amp.
   A second one from vbp to VDD took the 10 MHz figures to 7.0, 6.3 and
   9.4 mV/V in the ac run, but cost 2.4 degrees of phase margin in the reset
   loop at ff_hot (58.5 degrees, stability bench), so it was not kept.

The reset mode matters as much as the ramp, because the sum node's ripple at
the instant the reset switch opens stays on the ramp, scaled by Csum / Cf, as
a constant shift. In the psrr bench at ss_cold after step 2 on schematics, the
difference of OUT was a 0.38 mV sine on shifts of -0.21, +0.06, +0.33 and
-0.04 mV at 0, 90, 180 and 270 degrees. The reset-mode ac figure at 1 MHz went
from 7.9, 19.0 and 6.9 mV/V before to 3.0, 5.7 and 2.2 mV/V after step 3.

The lvt loads and the vcn capacitor cost phase margin: the stability bench
read 71.0, 71.1 and 65.3 degrees at tt, ss_cold and ff_hot before, and the
reset loop at ff_hot reads 60.9 degrees with every change in.

Result
------

The psrr bench with every change in and the sine at all four phases at both
frequencies (``make cpu-times`` on 2026-12-25, which ran the bench through
``signoff sim`` at each corner with every 10 MHz phase; drawn cells
extracted, the rest on schematics), peak of OUT with the sine less OUT
without it over 0.45 to 1.35 V, in mV:

==========================  ======  =======  ======
run                         tt      ss_cold  ff_hot
==========================  ======  =======  ======
1 MHz, 0 degrees            0.324   0.551    0.303
1 MHz, 90 degrees           0.441   0.562    0.391
1 MHz, 180 degrees          0.325   0.640    0.350
1 MHz, 270 degrees          0.422   0.551    0.383
10 MHz, 0 degrees           0.963   0.877    1.100
10 MHz, 90 degrees          0.999   1.084    1.326
10 MHz, 180 degrees         0.971   0.861    1.062
10 MHz, 270 degrees         0.993   1.055    1.270
==========================  ======  =======  ======

The 1 MHz row holds at 0.640 mV at its worst (ss_cold, 180 degrees) against
1.6 mV, and the 10 MHz stretch row at 1.326 mV (ff_hot, 90 degrees). Every
peak falls 46.8 to 47.9 us after the release, near the top of the window.

Run time
--------

The nine runs of the bench took 7303, 7146 and 7028 s of CPU time at tt,
ss_cold and ff_hot in that run (three at a time, beside one other bench), 13
minutes a run, and 122 CPU minutes a corner against the whole run's budget of
150 CPU minutes for every bench together. A whole CI run with that bench,
then two runs at a time, did not finish within its 120 minutes.

Two things take cost off. The psrr decks take ``trtol=20`` against the
default 7, which took a sixth off each run: at tt it moved the 1 MHz figure at
90 degrees from 0.433 to 0.446 mV and the 10 MHz one from 1.033 to 1.006 mV,
and two sine-free runs that differ only in it lie 0.05 mV apart at most
(on the first 14 us of the 1 MHz run, ``method=gear`` took two fifths more
points, and ``xmu=0.4``, ``abstol=1e-10`` and ``vntol=1e-5`` changed the CPU
time by 4% or less). And the whole run takes the 10 MHz stretch
row at 90 degrees only, the phase that read highest at every corner above, so
that each corner makes six runs in three rounds of two. ``make psrr-phases``
runs every 10 MHz phase at every corner; the narrowed row stands in
signoff/pending.

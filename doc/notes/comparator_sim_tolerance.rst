Simulator tolerance for the comparator
======================================

With the default reltol the comparator bench (benches/comparator.sp) found the
tap 23 threshold 23 mV low at tt. The waveform showed false decisions: Q spiked
to 1.88 V between evaluations and the floating tail node sat above VDD. At reltol = 1e-4 the decisions were clean at
tt and ss_cold, but at ff_hot they still wandered by about 0.5 mV around the
threshold on a 0.1 mV-per-clock ramp. At reltol = 1e-5 the trip point is
repeatable to 0.05 mV at every corner, so the bench sets that value. A bench
that only needs the decision to within a few mV (a trial ramp moves 10 mV a
clock) can use a looser tolerance.

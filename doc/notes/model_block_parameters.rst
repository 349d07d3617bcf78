Block parameters of the real-number model
=========================================

The model bench (benches/model.tcl) first measures the parameters of
matramp_model on the transistors of its corner and sample and writes them to
model_params.txt in its run folder. It then runs the model, and in a run
without mismatch also one transistor ramp at the code that the trim search
picks.

========================  ==================================================
parameters                measured on
========================  ==================================================
sink_a, cf_f              bench::trim_search: the sink at 0.40 V with no
                          group and with each group on, Cf alone at 1 MHz
vref_v, opamp_gain,       the block with core parked near 0.9 V by a dc
opamp_offset_v, csum_f,   servo: vg and sum at the operating point, the gain
tap_low_v, tap_high_v     v(core)/(v(vg) - v(sum)) at 10 mHz, csum from a
                          current injected into sum at 1 MHz, cref with
                          TAPSEL low and high
start_v, reset_step_v,    a 17.5 us transient of the block at code 32 in the
out_delay_s               same run: reset, release and 4 us of ramp
reset_slew_v_per_s,       the same transient, reset again from about 1.44 V
reset_tau_s
ceiling_v                 the same transient, driven past VDD
cmp_offset_low_v,         the ladder and comparator alone, clocked, core
cmp_offset_high_v,        stepped towards the threshold by a shrinking step
cmp_latency_s             every clock
noise_walk_v,             benches/noise.sp, estimates from .noise
noise_out_v, noise_out_hz
========================  ==================================================

The offset is given as the model takes it, sum = vref_v + opamp_offset_v -
core / opamp_gain. reset_step_v is the ramp after release, fitted from 1 to
3.9 us and taken back to the RESET edge, less the level held in reset. It
holds the injection of the reset switch and the constant lag of the loop
behind a ramp, about -0.43 mV at tt against the few microvolts of injection
alone. The slew rate is read between 80% and 40% of the fall, and the time
constant between 10 mV and 1 mV above the final level. noise_out_hz is the
corner of a first-order low-pass with the density at 1 MHz and the same rms.

Mismatch draws
--------------

ngspice draws each device's mismatch in netlist order. matramp_analog
therefore places the ladder, the comparator and the bias ahead of the
integrator, whose first instance is the sink, and the decks that do not hold
the whole block repeat that head. The trim search places the ladder, the
comparator, the bias and the sink first, and the comparator deck the ladder
and the comparator, so each block gets the draws that it has in the block.
Only the trim search's Cf draws others, because the stop and reset switches
come between the sink and Cf in the integrator. The MIM capacitor's mismatch is
under 0.01% for 10 pF. The bench stops when the head of either netlist
changes.

Trim search
-----------

The groups of the sink meet only at OUT, which the search holds at 0.40 V, and
at the bias gates, so the current of a code is that of no group plus that of
each group it turns on. The search solves seven operating points where it
solved 64. With signoff's ngspice settings the sum agreed with a point for
each code to within 6 ppm at tt, at ff_hot and in a mismatch sample at tt. The
trim search of the other command benches (top, inl, psrr, settle,
inl_sampled) is the same procedure.

Comparator
----------

The whole block clocked for the offset search took about 130 s of CPU a run,
eighteen times in a whole signoff run. The ladder and comparator alone take
9 s. Core is then driven through 5 kohm onto 5 pF in place of the op-amp's
output. The threshold found depends on that stand-in and on the path of the
search by about a millivolt. The table compares the two at tt with signoff's
ngspice settings.

==============  ================  ================  =================
run             whole block,      alone, low and    difference of the
                low and high      high tap (mV)     taps, whole block
                tap (mV)                            and alone (mV)
==============  ================  ================  =================
sample 1        -3.25, -4.43      -4.04, -4.39      -1.18, -0.36
sample 2        -19.83, -20.33    -19.92, -20.08    -0.50, -0.16
==============  ================  ================  =================

The offsets of sample 2, about -20 mV, are found alike by both, so the two
decks draw the same mismatch. The count of a trial ramp sees the difference
between the two thresholds, and the 0.8 mV by which the two methods part in
sample 1 is 0.12% of the duration.

Run time
--------

Reading the kit's models and the whole block takes about 9 s of CPU in each
ngspice run, so the op-amp analyses, the reset transient and the transistor
ramp share one run (model_block.sp). The servo that parks core for the op-amp
is opened by 1e15 ohm for the transients, because its 1 GH inductor would
otherwise carry the sink's current from the operating point through the whole
ramp.

CPU time of one run at tt, one at a time (/usr/bin/time of each ngspice run
of a mismatch sample):

================================  ============
part                              CPU
================================  ============
trim search                       4 s
op-amp and reset transient        14 s
comparator, both taps             9 s
noise                             5 s
model search (Icarus)             2 s
================================  ============

A run without mismatch adds the transistor ramp to the block's run (20 s in
all), the histogram of 4000 ramps in the Verilator build (23 s) and the model's ramp at
the fixed code. signoff sim of the model bench at tt, the run without mismatch
and five samples, took 290 s of CPU.

Values at tt
------------

From ``signoff sim signoff/matramp.toml model --corner tt``, extracted layouts
of the drawn cells.

====================  ==========  ==================  ==============
parameter             no          samples 1 to 5      unit
                      mismatch
====================  ==========  ==================  ==============
cf_f                  10.462      10.461 to 10.463    pF
csum_f                11.17       11.17 to 11.18      pF
vref_v                0.39983     0.39955 to 0.40037  V
opamp_gain            37.6        35.4 to 39.6        kV/V
opamp_offset_v        -0.43       -3.89 to 5.09       mV
start_v               0.40038     0.39673 to 0.40587  V
reset_step_v          -0.431      -0.437 to -0.429    mV
reset_slew_v_per_s    4.97        4.39 to 5.26        V/us
reset_tau_s           15.1        13.4 to 22.9        ns
ceiling_v             1.79998     1.79998             V
out_delay_s           36.2        36.3 to 36.8        ns
tap_low_v             0.44981     0.44977 to 0.44993  V
tap_high_v            1.14952     1.14947 to 1.14957  V
cmp_offset_low_v      0.04        -19.9 to 12.5       mV
cmp_offset_high_v     0.10        -20.1 to 12.4       mV
cmp_latency_s         12.2        11.9 to 12.2        ns
noise_walk_v          392         389 to 397          uV rms, estimate
noise_out_v           204         203 to 207          uV rms, estimate
noise_out_hz          4.69        4.68 to 4.96        MHz
====================  ==========  ==================  ==============

The core node rails at VDD less 16 uV once the loop is overdriven, because the
class-AB stage carries no dc load, so the model's clip lies far above the
1.46 V at which a full ramp is stopped. The comparator's offset spreads by
tens of millivolts between samples but moves both taps alike (the two differ
by 0.06 to 0.46 mV), so it shifts both tap crossings of a trial ramp together
and leaves the count nearly alone. The reset settles in well under 1 us in
every sample, against the 4 us of reset before a release.

Accuracy
--------

The transistor ramp runs with the comparator idle and its clock held low, at
reltol 1e-3 and a largest step of 100 ns. In a run at tt, sample 1, before
the block's instances were reordered, its duration was 48.6995 us, the same
to six digits as at reltol 1e-4 (100 ns) and at 1e-5 (20 ns). The comparator
runs at reltol 1e-4, because at 3e-4 the whole block's search at tt moved the
low tap's threshold by 0.7 mV. With MATRAMP_MODEL_CHECK set, the ramp runs at
1e-5 and 20 ns and the comparator at 1e-5.

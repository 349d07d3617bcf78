Real-number model
=================

matramp_model (rtl/matramp_model.sv) is a SystemVerilog model of matramp with
real-valued OUT. It instantiates the control logic rtl/matramp_ctrl.sv
unchanged and describes the analog part by the equations of the circuit, with
parameters measured on the block benches of one corner and sample. The full
trim search, the duration after it and the histogram test of the ADC run on
the model, because they are too long for transistors.

Analog part
-----------

The core node (op-amp output) is kept in closed form between events: a line or
a settling exponential, at most three pieces from the last change of RESET,
STOP, TRIM or a parameter. OUT is the first-order lag of the core node through
Riso and Cres, also in closed form, so both can be read at any instant without
a time step.

While RESET is high the reset switch pulls the core node to ``start_v``. It
slews at ``reset_slew_v_per_s`` until the remaining swing is ``reset_slew_v_per_s
* reset_tau_s``, and then settles with ``reset_tau_s``. When RESET falls the
core node steps by ``reset_step_v`` and rises at

    I(code) / (Cf * (1 + (1 + Csum / Cf) / A))

from wherever the reset left it, until it meets ``ceiling_v``. While STOP is
high and RESET low, the sink is dumped and the core node holds. The summing
node, ``vref_v + opamp_offset_v`` less the rise of the core node divided by A,
is returned by ``sum_at``.

The comparator decides on the core node at each rising CLK edge while CMPEN is
high, against ``tap_low_v + cmp_offset_low_v`` or ``tap_high_v +
cmp_offset_high_v`` as TAPSEL selects, and CMP follows ``cmp_latency_s`` later.
The latch holds its last decision while it is not clocked.

Two seeded noise sources stand in for the .noise estimates, since transient
devices are silent:

* The sink's noise integrates into a random walk on a 10 ns grid, started at
  every release, whose rms at 50 us is ``noise_walk_v``. It is added to the core
  node and to OUT while the ramp runs, and the level at a stop or reset keeps
  it.
* The op-amp and its output network add first-order noise at OUT of rms
  ``noise_out_v`` and corner ``noise_out_hz``, exact on a grid of a quarter of
  its time constant (10 ns at most). The comparator does not see it.

Between grid points both are interpolated linearly. The seed comes from
``+seed=N`` (default 1), and one seed gives the same ramp in every run.

Ports
-----

The ports are those of matramp without the supplies. VREF and IBIAS are left
out as well, because the taps and sink currents of the parameter file were
measured with the benches' 1.2 V reference and 1 uA bias.

==========================  =========  =====================================
port                        direction  type
==========================  =========  =====================================
CLK, RST_N, RUN, RECAL      in         logic
TRIM_IN[5:0], TRIM_LOAD     in         logic
OUT                         out        real, refreshed every REFRESH_STEP
RAMP_VALID, CAL_DONE,       out        logic, from matramp_ctrl
CAL_FAULT, TRIM[5:0],
COUNT[7:0]
==========================  =========  =====================================

REFRESH_STEP is a real parameter of 10 ns. OUT between refreshes is read
exactly with ``out_at(t)``.

Parameter file
--------------

The file is named by ``+params=PATH`` and read at time 0. It holds one
parameter a line as ``name value`` in SI units, and one line ``sink_a CODE
AMPS`` for each code 0 to 63. Lines that begin with ``#`` are comments. Every
name must appear exactly once, and a missing, repeated, unknown or garbled line
stops the run with a FATAL message that names the file and line.

======================  ====================================================
name                    meaning
======================  ====================================================
cf_f                    feedback capacitor Cf (F)
csum_f                  capacitance from the summing node to ground (F)
vref_v                  virtual ground held by the op-amp (V)
opamp_gain              DC open-loop gain A (V/V)
opamp_offset_v          input offset, positive raises the summing node (V)
start_v                 core node held while RESET is high (V)
reset_step_v            step of the core node when the reset switch opens (V)
reset_tau_s             settling time constant in reset (s)
reset_slew_v_per_s      slew rate in reset before that (V/s)
ceiling_v               highest level of the core node (V)
out_delay_s             lag of OUT behind the core node (s)
tap_low_v, tap_high_v   ladder taps for TAPSEL low and high (V)
cmp_offset_low_v,       comparator offsets at the two taps (V)
cmp_offset_high_v
cmp_latency_s           CLK edge to CMP (s)
noise_walk_v            rms of the sink's random walk at 50 us (V)
noise_out_v             rms noise at OUT (V)
noise_out_hz            corner of the OUT noise (Hz)
sink_a CODE AMPS        sink current at the virtual ground
======================  ====================================================

tests/cases/model_params_typical.txt holds made-up typical values for the
tests.

Testbench access
----------------

A testbench changes the model after ``ready`` is high, and the change takes
effect at once from the present level.

=================================  ===========================================
member                             use
=================================  ===========================================
``set_parameter(name, value)``     any parameter of the file
``set_sink(code, amps)``           one sink current
``override_trim(code)``            sink held at a code whatever TRIM says
                                   (-1 returns it to TRIM)
``preset_comparator(decision)``    latch state of a part that powers up with a
                                   stale decision
``cref_delay_s``                   delay of cref behind TAPSEL (default 0)
``chatter_v``                      decisions within this of the low tap invert
                                   the last one (default 0)
``cmp_and_gate``                   1 also clocks the latch when CMPEN rises
                                   while CLK is high (default 0)
``core_at(t)``, ``out_at(t)``,     core node, OUT and summing node at time t
``sum_at(t)``                      in seconds
=================================  ===========================================

The OUT noise keeps 4096 grid points, so ``out_at`` may read ahead of the
simulation time but never further back than that.

Model testbench
---------------

verif/matramp_model_tb.sv takes ``+params``, ``+seed`` and ``+mode``. Each run
prints ``model: trim``, ``cal_done``, ``cal_fault``, ``verify_count`` (COUNT
after the verify ramp) and ``cal_done_us`` once the search ends. Wave files
hold rows ``time_s out_v`` of OUT every 10 ns, at 5 ns past the 10 ns grid so
that no row meets a clock edge.

===============  ============================================================
mode             run
===============  ============================================================
search           RST_N released with TRIM_LOAD low, the full search, one full
                 ramp with RUN high; ``+wave`` holds OUT while RAMP_VALID is
                 high.
fixed            ``+code=N``: the sink is held at code N by ``override_trim``,
                 and TRIM_LOAD with TRIM_IN = N shortens the search to one
                 trial and a verify ramp. ``+wave`` holds the clocks 1 to 103
                 of the full ramp, where RAMP_VALID is high after a passing
                 search, because a code far from the right one ends the search
                 in CAL_FAULT and keeps RAMP_VALID low. The search mode checks
                 that this window equals RAMP_VALID.
histogram        ``+ramps=R +period_ns=T +hist=PATH``: after the search, R full
                 ramps with RUN high. OUT is sampled on a free-running clock of
                 period T while RAMP_VALID is high and quantized to
                 floor((v - 0.40 V) / LSB), LSB = 1/4096 V, clipped to 0 to
                 4095. The file holds 4096 rows ``code hits``.
selftest         known answers of the quantizer, the ramp, the lag, the
                 summing node, the reset, the comparator, the ceiling, the
                 hold and the noise statistics.
===============  ============================================================

tests/model.test (``make test-model``) runs every mode and the faulty
parameter files.

Logic bench
-----------

verif/matramp_ctrl_tb.sv is the self-checking testbench of matramp_ctrl, and
it drives the control logic inside the model. Its scoreboard reads RESET,
STOP, TAPSEL and CMPEN from the instance of matramp_ctrl in the model and
predicts every crossing from ``core_at``. Each case writes its slope, start
level, ceiling, comparator latency, cref delay, chatter and clock gate into the
model while RST_N is low, with both noise sources, the comparator offsets and
``reset_step_v`` at 0. The model's ramp has no start delay, so a case's delay
is given as a start level lower by the slope at code 32 times the delay. That
moves every crossing at code 32 by exactly the delay, which is what the
decision and phase sweep cases need for their first trial. OUT is not read, so
the model is instantiated with REFRESH_STEP at one clock period (500 ns).

The testbench needs ``+params`` and takes ``+test``:

=========  ===================================================  ======  ======
test       run                                                  checks  clocks
=========  ===================================================  ======  ======
cases      every case: searches over the trim range, stale      189792  28046
           latch, chatter, decisions at 69 to 71, phase
           sweeps, RECAL and RUN around a full ramp, parts
           outside the trim range, loaded codes, RST_N inside
           a trial (the default)
reset      RST_N low from time 0, a search and a full ramp,     4638    692
           and RST_N again inside that ramp
=========  ===================================================  ======  ======

Each run prints ``logic: failures`` and ``logic: reset_unknowns`` and lists
every failed check on a FAIL line. The testbench exits 0 whatever the counts,
so these lines are the verdict. ``make test-logic`` runs both tests with
tests/cases/model_params_typical.txt and fails unless both counts are 0 in
each.

benches/logic.tcl compiles the testbench in SIGNOFF_DIR, runs both tests, and
prints ``failures`` and ``reset_unknowns`` as the sums of the two runs. It fails
when iverilog or vvp fails, a run prints FATAL or an error, a line is missing
or repeated, or the FAIL lines do not match the count.
tests/faults/ctrl_keep_strict.patch keeps a bit only for a count above 70, and
the bench then reports 125 failed checks (121 in the cases and 4 in the reset
test).

Run times
---------

One core, Icarus 13, typical file, seed 1:

=========================================================  ==========
run                                                        time
=========================================================  ==========
selftest                                                   1.9 s
search and one full ramp                                   0.8 s
fixed code, one trial, verify and one full ramp            0.4 s
histogram, 100 ramps at 1.937 ns (2.66 million samples)    45 s
benches/logic.tcl, both runs with compilation              1.4 s
tests/model.test                                           6 s
=========================================================  ==========

The Verilator build of the testbench (``make model``, build/model) runs the
same histogram about 30 times faster. It took 23 s for 4000 ramps at
7.741 ns on the parameters of the model bench at tt.

Results at typical values
-------------------------

The search holds code 31 with a verify count of 70, and CAL_DONE rises at
313.75 us. The time to rise 1.00 V at the slope fitted over 0.45 to 1.35 V is
50.12 us without noise and 50.11 to 50.17 us for seeds 1 to 5.

RAMP_VALID opens one clock after release, when OUT is near 0.409 V, and closes
near 1.437 V. In the histogram of 100 ramps at 1.937 ns, codes 0 to 35 stay
empty and code 4095 takes every sample above 1.40 V. Codes 41 to 4094 get 632
hits on average and 541 at least, with a DNL of 0.042 LSB rms and 0.17 LSB at
worst. The OUT noise causes nearly all of it, since 183 uV rms at 3 MHz moves
OUT by about half an LSB while the ramp crosses one code, so each ramp's hits
in a code vary much like random samples. With the walk alone the worst DNL is
0.03 LSB. The spread falls as one over the square root of the number of
ramps and does not fall with a faster sampling clock, because it comes from
each ramp's own noise. With the model bench's parameters at tt, 2000 ramps
gave 0.050 LSB at worst and 4000 ramps 0.033 LSB, at 1.9, 3.9 and 7.7 ns
alike.

Model bench
-----------

benches/model.tcl measures the parameters on the transistor blocks of its
corner and sample (see the note on the model's block parameters), writes
model_params.txt and runs the model with ``+seed`` set to the sample's seed,
or 1 without mismatch. It prints ``duration_us`` after the full search in
every run. A run without mismatch also prints the histogram's
``hist_dnl_lsb`` and ``hist_min_hits`` over 4000 ramps at 7.741 ns, judged
from the first to the last code that every ramp crosses in full, with every
code that misses on a line of its own, and ``agreement_pct``, the model's
duration against a transistor ramp of the whole block at the code that the
trim search picks. Every figure of the bench comes from the model, except the
transistor duration inside the agreement.

Limits
------

The model leaves out the supplies, the ADC's sampling kicks, the comparator's
kickback and the dependence of the walk on the code (its rms is that of the
file at every code). The OUT noise does not reach the comparator, and cref
settles at once unless a testbench sets ``cref_delay_s``.

matramp datasheet
=================

matramp is a self-trimming linear ramp generator for SKY130. It sweeps its
output from 0.40 V to 1.40 V in 50 us, so that a tester or the chip itself can
run a histogram test of a 12-bit SAR ADC, whose LSB over that span is 244 uV.
At power-up it times trial ramps against its own clock and trims its slope,
and then repeats full ramps on request.

Design
------

::

   VREF ── ladder 24 x res_high_po ──┬── tap 9  0.45 V ──┐
                                     └── tap 23 1.15 V ──┴── tapsel ── cref (1 pF)
   VREF ── divider ── RC 1.2 us ── vg (0.40 V) ──────────────────┐          │
                                                                 │          │
                               ┌───── reset T-switch ─────┐      │          │
                               ├───────── Cf 10 pF ───────┤      │          │
   IBIAS ── bias ── sink ── stop ── sum ── (−) op-amp ────┴── core ── Riso 3 kΩ ── OUT ── ADC sampler
                   trim[5:0]   │           │ (+) ── vg         │                   │
                            follower    Csum 10 pF             │              Cres 10 pF
                            (dump)      to VSS             comparator ── cref
   CLK ──► matramp_ctrl ◄── CMP
           TRIM, RESET, STOP, TAPSEL, CMPEN ──► sink, switches, ladder, comparator

The ramp is made by an integrator. A 10 pF cap_mim_m3_1 (Cf) sits in the
feedback of a two-stage op-amp whose non-inverting input is held at 0.40 V (vg),
and a cascode current sink of about 200 nA discharges the summing node. The sink
therefore always works into the same virtual ground, and the op-amp output (the
core node) rises as I t / Cf, about 20 mV/us. vg comes from a divider on VREF of
its own and an RC filter, so that the ladder's switching never reaches it. A
second 10 pF MIM capacitor (Csum) from the summing node to VSS halves what an
ADC sampling kick on the core node does to the summing node.

The sink is built from weak-inversion unit cells of about 1.52 nA, 100 fixed
units and binary groups of 1 to 32 units selected by TRIM[5:0], so its current
is Iu (100 + code). A trim step is therefore 1/(100 + code) of the current,
1.0% at code 0 and 0.6% at code 63. The units are placed in one common-centroid
array with dummies, and every mirror of the bias chain from IBIAS is built from
repeated units.

The op-amp has a folded-cascode first stage with a weak-inversion lvt PMOS input
pair and lvt loads, a nulling resistor, and a class-AB output stage in lvt
devices that sources over 100 uA in bursts to refill the ADC's sampling
capacitor. The bias line of its PMOS current sources is decoupled to VDD by
about 10 pF, so that a supply ripple leaves their source-gate voltage alone,
and the gate of the folding cascode to VSS by about 2 pF. A 3 kOhm
res_high_po (Riso) and a 10 pF MIM reservoir to VSS (Cres) sit between the core
node and OUT, so that the ADC's kicks are taken from Cres and kept off the core
node.

A transmission-gate T-switch across Cf resets the integrator to vg. While it is
open, its middle node is parked on the output of a small follower of vg, which
also holds the dump node of the stop switch. The stop switch steers the sink
either into the summing node (ramp) or into that dump node (stop), so a stopped
ramp holds its level.

A StrongARM comparator with nfet_01v8_lvt inputs compares the core node with
cref, which TAPSEL connects to tap 9 (0.45 V) or tap 23 (1.15 V) of a
24-segment res_high_po ladder on VREF. It evaluates while CLK is high and only
while CMPEN is high, and each input has a 100 kOhm res_high_po in series that
spreads the kick of its input switch.

matramp_ctrl is synthesisable SystemVerilog on CLK. At power-up it sets the trim
bits from bit 5 down to bit 0 in turn. For each bit it resets the integrator,
releases a trial ramp, and counts the clocks N between the crossings of the two
taps. The taps are 0.70 V apart, so the target slope gives 35 us or N = 70, and
the bit is kept when N is 70 or more. A verify ramp at the final code must then
give N of 69 to 71, or CAL_FAULT is set. The code is held until the next search.

The IP is delivered as two parts, matramp_analog (SPICE netlist of the analog
block) and matramp_ctrl (RTL, placed and routed on sky130hd), joined by the
nets below. matramp_model is a real-number SystemVerilog model with the pins of
matramp, less VDD, VSS, VREF and IBIAS, for the chip's top-level simulations.
Its reference manual is "Real-number model".

=================  ==================  =================================
matramp_ctrl       matramp_analog      function
=================  ==================  =================================
TRIM[5:0]          TRIM5 to TRIM0      sink code, also the TRIM pins
RESET              RST                 integrator reset, active high
STOP               STOP                sink into the dump node
TAPSEL             TAPSEL              tap 23 when high, tap 9 when low
CMPEN              CMPEN               comparator clock enable
CMP                CMP                 comparator decision
CLK                CLK                 clock of both
=================  ==================  =================================

Pins
----

========================  =========  ==========  ==================================================
pin                       direction  domain      description
========================  =========  ==========  ==================================================
VDD                       supply                 1.62 to 1.98 V, analog block and logic
VSS                       supply                 ground
VREF                      in         analog      1.2 V reference for the ladder and vg
IBIAS                     in         analog      1 uA bias current, sourced into the pin
CLK                       in         clock       2 MHz clock of the logic and the comparator
RST_N                     in         async       reset, active low, released on a falling CLK edge,
                                                 low for at least 200 us after power-up
RUN                       in         CLK         full ramps repeat while high after CAL_DONE
RECAL                     in         CLK         starts a new search, at the next stop of a full ramp
TRIM_IN[5:0]              in         CLK         stored code, bits 5 to 1 loaded when TRIM_LOAD is high
TRIM_LOAD                 in         CLK         high at the start of a search to load TRIM_IN
OUT                       out        analog      ramp behind Riso and Cres, into the ADC's sampler
RAMP_VALID                out        CLK         high while the ADC may sample OUT
CAL_DONE                  out        CLK         search finished, code held
CAL_FAULT                 out        CLK         search failed, RAMP_VALID held low
TRIM[5:0]                 out        CLK         held code
COUNT[7:0]                out        CLK         clock count N of the last trial or verify ramp, for test
========================  =========  ==========  ==================================================

matramp_ctrl has no synchronisers on its control inputs. RUN, RECAL, TRIM_IN and
TRIM_LOAD are sampled on the rising edge of CLK and must come from logic on the
same clock. The flow's timing assumes that they change at most 100 ns after a
rising edge, and it leaves the logic that reads the outputs 100 ns before the
next rising edge. RST_N is asserted asynchronously and must be released away
from the rising edge, for example on a falling edge.

Operating conditions
--------------------

=================  =====  =====  =====  ====  ==================================================
parameter          min    typ    max    unit  note
=================  =====  =====  =====  ====  ==================================================
supply VDD         1.62   1.80   1.98   V
temperature        -40    27     125    C
VREF                      1.2           V     driven through 100 Ohm in every bench
IBIAS                     1.0           uA    ideal source with 1 GOhm in every bench
CLK frequency             2             MHz   50% duty cycle, 2 ns edges from kit inverters
load on OUT               2             pF    the ADC's sampling capacitor, see below
=================  =====  =====  =====  ====  ==================================================

The trim fixes the slope against CLK and the ladder, so the duration scales
with the clock period and inversely with VREF. A clock 1% slow or a VREF 1% low
lengthens the ramp by 1%. An error of IBIAS moves the current of every code
with it and uses up trim range, and what is left is the margin of the
trim_reaches rows in the results table.

The results are given at three corners, where process, supply, temperature and
the passives move together:

=========  =======  ======  ======  =============
corner     process  VDD     temp    res and cap
=========  =======  ======  ======  =============
tt         tt       1.80 V  27 C    typical
ss_cold    ss       1.62 V  -40 C   high
ff_hot     ff       1.98 V  125 C   low
=========  =======  ======  ======  =============

Sequence and timing
-------------------

RST_N must stay low for at least 200 us after VDD, VREF and IBIAS reach their
values. The bias chain charges the gates of its long mirror and cascode devices
from 50 nA, and the sink current at code 0 settles within 0.2% of its final
value (a third of a trim step) 77, 85 and 102 us after a 2 us ramp of all three
at tt, ss_cold and ff_hot (startup bench, signoff sim on 2026-12-25, schematic
bias and ladder with the drawn cells extracted). A search started earlier
times its trials on an unsettled current and can drop a bit that the settled
current would keep.

While RST_N is low the integrator is held in reset, and RAMP_VALID, CAL_DONE,
CAL_FAULT, TRIM and COUNT are 0. The search starts on the first rising edge
of CLK after RST_N is released, with code 32 under trial. Each trial ramp runs
as follows:

1. The integrator is reset for 8 clocks with TAPSEL at tap 9. The comparator is
   clocked in the last 3 of them, so its latch and the two synchroniser stages
   hold a decision taken at the start level.
2. RESET falls on a rising edge and the ramp starts. The decision read on the
   second clock after release must be low. A high decision means that the start
   level is above the low tap, and it sets CAL_FAULT and CAL_DONE and ends the
   search.
3. The first high decision moves TAPSEL to tap 23 and starts the count. The next
   4 decisions were taken against tap 9 or an unsettled cref and are discarded,
   and a low must be seen before a high stops the count at N.
4. The bit under test is kept when N is 70 or more, and the next trial starts
   with the next bit set. A trial that sees no crossing ends after 255 clocks
   and keeps its bit.

After bit 0 a verify ramp at the held code runs the same way. CAL_DONE rises at
its end, and CAL_FAULT with it unless N is 69 to 71. COUNT holds the N of the
last trial or verify ramp. The integrator stays in reset at the start level
until RUN is high.

With RUN high after CAL_DONE, each full ramp is reset for 8 clocks, released,
stopped after 104 clocks and held for one clock before the next reset. STOP
falls one clock after RESET rises, so the stopped sink rejoins the summing node
through a closed reset switch. RAMP_VALID rises one clock after release and
falls at the stop, and it stays low while CAL_DONE is low or CAL_FAULT is high.
A falling RUN takes effect at the next stop, and OUT then holds the level of
that stop until RUN rises again or a new search starts.

RECAL starts a new search at once when the ramp is idle or held, and at the next
stop when it comes during a full ramp, so that no acquire window is cut short.
A RECAL during a search is ignored. A new search clears CAL_DONE and CAL_FAULT.
The held code sets the slope only at the temperature and supply of its search,
so a change of either must be followed by a search (RECAL) before a histogram
test.

TRIM_LOAD is read when a search starts, at reset release or at a RECAL. When it
is high, bits 5 to 1 of TRIM_IN are loaded, bit 0 alone is searched, and the
verify ramp follows. This refines a code stored at production test. A stored
code that no longer reaches the target slope ends in CAL_FAULT at the verify
ramp.

==================================================  ===============  ===============
step                                                clocks           us at 2 MHz
==================================================  ===============  ===============
reset before every trial, verify or full ramp       8                4.0
comparator clocked at the end of that reset         3                1.5
start check after release                           2                1.0
decisions discarded after the tap change            4                2.0
count N between the taps at the target slope        70               35.0
trial or verify ramp at the target slope, release   about 79         about 39.5
to the end of the count
trial without a crossing, from the start of the     255              127.5
count
full search, RST_N release to CAL_DONE              about 623        about 312
loaded search (TRIM_LOAD), RECAL to CAL_DONE        about 175        about 87.5
full ramp, release to stop                          104              52.0
RAMP_VALID high                                     103              51.5
period of full ramps with RUN held high             113              56.5
==================================================  ===============  ===============

A trial takes 8 clocks of reset, about 9 clocks from release until the count
starts (the crossing of 0.45 V, the comparator and the synchroniser), and N. The
full search is seven trials, so its length depends on the slopes that the search
passes through. The figures marked "about" come from the model testbench in
search mode with the made-up typical parameter file of the model's tests (make
test-model), where the search holds code 31 and CAL_DONE rises 623 clocks after
RST_N is released. The loaded search is one clock and two trials at the target
slope.

ADC interface
-------------

The ADC is assumed to sample OUT onto a 2 pF capacitor that is cleared to VSS
before every acquisition and connected to OUT for 250 ns every 833 ns
(1.2 MS/s), through a switch of at most 1 kOhm from 0.40 to 1.40 V at every
corner. Each acquisition takes up to 2.8 pC within nanoseconds. Cres supplies it
at once, Riso keeps the kick off the core node, and the op-amp refills Cres and
the sampling capacitor through Riso. The rows inl_sampled, inl_sampled_sum and
inl_sampled_tau of the results table hold this arrangement: the ramp's INL at
the sampling instants, the lowest summing node (the sink keeps its compliance
above 0.35 V), and the recovery time constant after an acquisition near 1.35 V.
Every other ramp row is taken with a fixed 2 pF on OUT.

The ADC must sample only while RAMP_VALID is high. RAMP_VALID is low through the
whole search, because a kick on the core node one clock after a tap crossing
would move a trial count by one. At the target slope of 20 mV/us the window
opens 0.5 us after release, near 0.41 V, and closes near 1.44 V. The start level
and the op-amp's offset are not trimmed, so a histogram test should use the
codes between 0.45 and 1.35 V, the window over which the INL is specified, and
a conversion clock incommensurate with CLK.

OUT must carry no dc load. The trim measures the core node, so a resistance R
from OUT to VSS lowers the slope at OUT by 3 kOhm / R (1% at 300 kOhm) without
being trimmed, and a load that depends on the voltage adds INL.

Results
-------

The table is written by ``make results`` (doc/results.tcl) from the whole
``signoff run signoff/matramp.toml`` of this revision. Each row is a row of the
specification or of the project's configuration, judged at every corner that it
names.

===============  ================================================================
column           content
===============  ================================================================
bench            the signoff bench that prints the figure
tt, ss_cold,     the worst figure at that corner. Rows with mismatch samples give
ff_hot           the worst sample, and the 3sigma rows the mean less or plus three
                 sigma of ten samples. An empty cell is a corner at which the row
                 is not judged, or a row that has not been measured.
margin           distance of the worst figure from the limit, negative when missed
from             what the figure was simulated on (below)
status           met, missed or not measured. A stretch row gates nothing, and a
                 row marked as an open item stands in the open items below.
===============  ================================================================

"extracted core" means that the drawn cells (op-amp, sink, Cf, Csum, reset and
stop switches) entered the run as Magic's extraction, and the bias, ladder,
comparator and output network as schematics. "model" is matramp_model with
parameters measured on the block benches of the same corner and sample. "RTL on
the model" is the logic's self-checking bench, and "routed logic, extracted" is
the logic after the stock OpenROAD flow with the flow's own parasitics.

The noise rows are estimates from .noise (see Noise). logic_power is no row of
the specification. It is the logic's power at tt, 25 C, 1.80 V and 2 MHz,
printed by the flow bench, and it adds to supply_current, which is taken on
the analog block alone with its control pins driven by sources.
Magic's extraction counts the m4 strap over each MIM unit as capacitance too,
so the extracted Cf reads about 5% high (cap bench of the matramp_cap
configuration), and every extracted duration at a fixed code reads long by as
much. The design note "Extracted MIM capacitors read high" gives the figures.

.. results table: written by doc/results.tcl from the whole signoff run

.. csv-table::
   :header: row, bench, limit, tt, ss_cold, ff_hot, margin, from, status

   "inl", "inl", "at most 120 uV", "3.432", "4.441", "5.482", "115 uV", "extracted core", "met"
   "inl_stretch", "inl", "at most 60 uV", "3.432", "4.441", "5.482", "54.5 uV", "extracted core", "met (stretch)"
   "duration", "model", "at least 48.75, at most 51.25 us", "49.76", "49.61", "49.71", "0.859 us", "model", "met"
   "trim_reaches_slow", "trim", "at least 50 us", "63.84", "73.8", "53.26", "3.26 us", "extracted core", "met"
   "trim_reaches_fast", "trim", "at most 50 us", "40.35", "46.97", "33.93", "3.03 us", "extracted core", "met"
   "psrr", "psrr", "at most 1.6 mV", "0.4411", "0.6402", "0.3909", "0.96 mV", "extracted core", "met"
   "psrr_10mhz", "psrr", "at most 1.6 mV", "0.9992", "1.084", "1.326", "0.274 mV", "extracted core", "met (stretch)"
   "phase_margin", "stability", "at least 55 deg", "69.11", "65.36", "61.06", "6.06 deg", "extracted core", "met"
   "stability_follower", "stability", "at least 55 deg", "70.87", "71.19", "74.48", "15.9 deg", "extracted core", "met"
   "reset_settling", "settle", "at most 2 us", "0.3463", "0.6849", "0.2916", "1.32 us", "extracted core", "met"
   "supply_current", "supply", "at most 110 uA", "73.87", "", "", "36.1 uA", "extracted core", "met"
   "function_tt_span", "top", "at least 1 V", "1.026", "", "", "0.0259 V", "extracted core", "met"
   "function_tt_decision", "top", "at least 1", "1", "", "", "0", "extracted core", "met"
   "function_span", "top", "at least 1 V", "1.026", "1.035", "1.021", "0.0209 V", "extracted core", "met"
   "function_decision", "top", "at least 1", "1", "1", "1", "0", "extracted core", "met"
   "histogram_dnl", "model", "at most 0.05 LSB", "0.03443", "0.02752", "0.03983", "0.0102 LSB", "model", "met"
   "histogram_hits", "model", "at least 200", "6120", "6104", "6058", "5.86e+03", "model", "met"
   "model_agreement", "model", "at most 1 %", "0.01681", "0.02876", "0.005344", "0.971 %", "model against extracted core", "met"
   "logic_bench", "logic", "at most 0", "0", "", "", "0", "RTL on the model", "met"
   "logic_reset", "logic", "at most 0", "0", "", "", "0", "RTL on the model", "met"
   "flow_violations", "flow", "at most 0", "0", "", "", "0", "routed logic, extracted", "met"
   "flow_slack_slow", "flow", "at least 0 ns", "0.6116", "", "", "0.612 ns", "routed logic, extracted", "met"
   "flow_slack_fast", "flow", "at least 0 ns", "0.1525", "", "", "0.152 ns", "routed logic, extracted", "met"
   "trim_reaches_slow_3sigma", "trim", "at least 50 us", "63.06", "72.68", "52.78", "2.78 us", "extracted core", "met"
   "trim_reaches_fast_3sigma", "trim", "at most 50 us", "40.76", "47.56", "34.2", "2.44 us", "extracted core", "met"
   "noise_walk", "noise", "at most 150 uV", "391.7", "390", "388.5", "-242 uV", "extracted core, .noise estimate", "missed (stretch, open item)"
   "noise_out", "noise", "at most 100 uV", "205.1", "153.1", "252.1", "-152 uV", "extracted core, .noise estimate", "missed (stretch, open item)"
   "inl_sampled", "inl_sampled", "at most 120 uV", "29.34", "54.58", "18.8", "65.4 uV", "extracted core", "met"
   "inl_sampled_sum", "inl_sampled", "at least 0.35 V", "0.3629", "0.3693", "0.3559", "0.00586 V", "extracted core", "met"
   "inl_sampled_tau", "inl_sampled", "at most 40 ns", "28.97", "38.24", "22.43", "1.76 ns", "extracted core", "met"
   "startup_settle", "startup", "at most 200 us", "76.57", "84.82", "101.6", "98.4 us", "extracted core", "met"
   "logic_power", "flow", "none, uW", "15.01", "", "", "", "routed logic, extracted", "printed"

.. end of results table

.. figure:: figures/ramp_inl.png

   OUT of the inl bench at tt against time from its crossing of 0.45 V (upper),
   and OUT less the best-fit line over 0.45 to 1.35 V in uV (lower), at the
   code that the search holds there (29). Drawn cells extracted, the bias,
   ladder, comparator and output network on schematics.

.. figure:: figures/duration_code.png

   Time to rise 1.00 V at each trim code at tt, ss_cold and ff_hot, computed
   from the real-number model's parameters as Cf (1 + (1 + Csum/Cf)/A) /
   I(code). The parameters come from the model bench's block simulations of
   each corner without mismatch, drawn cells extracted. The band is the
   48.75 to 51.25 us of the duration row.

.. figure:: figures/histogram_dnl.png

   DNL of the histogram test at tt: the real-number model's ramp, with its
   seeded noise, through an ideal 12-bit quantizer on a 7.741 ns clock over
   4000 ramps (model bench, parameters from block simulations). Codes 42 to
   4094, which every ramp crosses in full, are judged. The spread comes from
   the estimated OUT noise and falls as one over the square root of the
   number of ramps.

.. figure:: figures/supply_rejection.png

   OUT with a 50 mV-peak sine on VDD less OUT without it, over 0.45 to 1.35 V,
   at 10 MHz (upper) and 1 MHz (lower), with the sine at 0, 90, 180 and 270
   degrees against the rising edges of CLK. The comparator is clocked and every
   driver of the block is on that supply (psrr bench at tt with every 10 MHz
   phase, in the make cpu-times run of 2026-12-25; drawn cells extracted, the
   rest on schematics). The psrr row takes
   the worst of the four phases at 1 MHz; the whole run takes the 10 MHz
   stretch row at 90 degrees, the phase that read highest at every corner.

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in a
transient, so no ramp bench contains noise. The noise bench gives two estimates
from .noise, both stretch rows of the results table. noise_walk is the rms
random walk of one ramp at 50 us from the sink at code 32 and its bias chain,
integrated over 10 Hz to 100 MHz. noise_out is the rms noise at OUT from the
op-amp and its output network with 2 pF, over 100 Hz to 100 MHz.

Both set how closely a single ramp follows its line. A histogram over many ramps
averages them, because the density of a noisy ramp stays uniform, so they widen
the spread of the hits per code rather than bias the DNL. The spread falls with
the number of ramps and not with the sampling rate, and the model bench takes
4000 ramps for the histogram rows. matramp_model carries
both as seeded noise sources. The comparator's own noise, which can move a
trial count by one, and the noise of VREF and IBIAS are in neither estimate.

Layout
------

Magic Tcl scripts in layout/ draw the op-amp, the sink, Cf, Csum and the reset
and stop switches from the PDK's device generators, and every bench that uses
them simulates their extraction (capacitance only). The bias, the ladder, the
comparator and the output network are not drawn yet and enter every bench as
schematics. ``make figures`` writes the pictures below from the GDS.

.. figure:: figures/matramp_sink.png

   matramp_sink: 163 units in one array of 17 by 13 places, each trim group
   symmetric about the centre, inside a ring of dummy units, with the six trim
   switches below.

.. figure:: figures/matramp_opamp.png

   matramp_opamp: the input pair as a common-centroid quad with dummies, the
   interleaved folding sinks, the class-AB output stage, and the Miller
   capacitor on the right.

.. figure:: figures/matramp_cap.png

   matramp_cap: Cf as eight 24.82 um cap_mim_m3_1 units in the middle two rows,
   with a ring of dummy units shorted to the bottom plate.

.. figure:: figures/matramp_sum_cap.png

   matramp_sum_cap: Csum in the units and pitch of Cf, its bottom plates one
   sheet on VSS.

.. figure:: figures/matramp_reset_switch.png

   matramp_reset_switch: the two series transmission gates across Cf, the gate
   that parks their middle node, and the input inverters.

.. figure:: figures/matramp_stop_switch.png

   matramp_stop_switch: the run and stop transmission gates, their inverters,
   and the follower that holds the dump node.

Open items
----------

Every item below stands in signoff/pending, the project's list of what is not
met or not built yet, and is still run and printed by every signoff run. No
release is cut while one stands. The list is copied from signoff/pending by
``make results``.

.. open items: written by doc/results.tcl from signoff/pending

.. csv-table:: Rows that the tool cannot judge on this design
   :header: item, state
   :widths: 25, 75

   "matramp_cap:spec:cf", "tool: Magic's sky130 extraction counts the m4 strap of each MIM top plate over m3 as more capacitance beside the MIM device, 0.485 pF for the eight units, so the extracted Cf reads 10.46, 11.69 and 9.30 pF at tt, ss_cold and ff_hot against at most 11.3 pF. The capm layer lies between the strap and the bottom plate in silicon. The schematic's 9.98, 11.21 and 8.81 pF stand in (signoff sim of the cap bench with --schematic). See the note on extracted MIM capacitors."

.. csv-table:: Stretch rows, which gate nothing
   :header: item, state
   :widths: 25, 75

   "noise_walk", "missed. The sink's random walk at 50 us is estimated at 392, 390 and 389 uV rms at tt, ss_cold and ff_hot (noise bench, .noise over 10 Hz to 100 MHz) against 150 uV. The bias chain's noise, 2.7 times the sink's own shot noise at 10 kHz, reaches the sink unfiltered; a low-pass on nbias below 5 kHz has not been built."
   "noise_out", "missed. The op-amp and its output network put an estimated 204, 156 and 247 uV rms on OUT at tt, ss_cold and ff_hot (noise bench, 100 Hz to 100 MHz) against 100 uV. The input pair is in weak inversion, but the folding sinks and the sum capacitor's noise gain of two remain."

.. csv-table:: Later work, not built
   :header: item, state
   :widths: 25, 75

   "later_falling_ramp", "not built. The specification names the falling ramp for triangle stimulus as later work."
   "later_tally_counters", "not built. The specification names on-chip tally counters for the histogram as later work."

.. csv-table:: Budgets of the plan missed in block benches, which no row of the specification holds
   :header: item, state
   :widths: 25, 75

   "budget_opamp_gain", "missed at ff_hot. The op-amp's open-loop gain is 65.1 to 65.8 dB over the ramp at ff_hot against the plan's 86 dB (87.6 to 92.7 dB at tt and 85.8 to 96.0 dB at ss_cold; opamp bench in make cpu-times on 2026-12-25, drawn cell). The ramp's own INL reads 5.5 uV at ff_hot in the whole CI run, so no fix has been tried. The 60.7 dB at the crossing of ff, 125 C and 1.62 V comes from the op-amp before its lvt loads and has not been measured since."
   "budget_bias_vds", "missed at ss_cold. The sink's lower devices sit at 0.179 V of drain-source voltage at ss, -40 C and 1.62 V against the plan's 0.20 V (bias bench and make crossings, schematic bias and drawn sink). The sink is in weak inversion and still saturated there: its current moves by -0.011% between 0.40 and 0.35 V of the summing node at that corner (sink bench)."
   "budget_opamp_current", "missed. The op-amp draws about 70 uA at tt against the plan's 45 uA (20 uA first stage and bias, 25 uA output stage; opamp cell bench, drawn cell). A tail of 20 uA sets the loop's bandwidth and a class-AB quiescent current near 24 uA keeps the sampled INL low. The supply row, 110 uA at tt, is met."
   "budget_stop_switch_restart", "missed at ff_hot by 2.8 uV. The restart step reads -2.7, -3.0 and -22.8 uV at tt, ss_cold and ff_hot (stop_switch bench in make cpu-times on 2026-12-25, drawn stop and reset switches) against the plan's 20 uV. It is a fixed offset of the start level, which the specification leaves untrimmed."

.. csv-table:: Checks that the whole run narrows
   :header: item, state
   :widths: 25, 75

   "psrr_10mhz_phases", "narrowed. The whole run takes the 10 MHz stretch row psrr_10mhz at 90 degrees of the sine against CLK only, not at the worst of 0, 90, 180 and 270 degrees as the 1 MHz row: nine full-ramp runs a corner took 122 CPU minutes a corner and the whole CI run did not finish within 120 minutes. In the last run of all four phases (make cpu-times on 2026-12-25, drawn cells extracted) 90 degrees read highest at every corner, 0.999, 1.084 and 1.326 mV at tt, ss_cold and ff_hot. make psrr-phases runs all four."

.. csv-table:: Budgets of the plan's Verification section missed
   :header: item, state
   :widths: 25, 75

   "budget_cpu_whole_run", "missed. The plan allows 150 CPU minutes for the whole run (75 minutes on 2 cores). In make cpu-times on 2026-12-25 the psrr bench's nine runs took 117 to 122 CPU minutes a corner, 13 minutes a run, so its six runs in the whole run come to about 80 CPU minutes a corner (estimated from those runs, not timed); top took 19 CPU minutes at tt, inl 9.4 to 11.5 minutes a corner and supply 18 minutes; the startup bench took 64 to 69 s a corner (signoff sim, one run at a time, 2026-12-25). The whole .ci/run on a clean clone on 2026-12-25, with the startup bench, took 455 CPU minutes, and a 2-core machine would not finish CI within 120 minutes."
   "budget_single_run", "missed. The plan allows 10 minutes of one idle core for a run. In make cpu-times on 2026-12-25, four benches at once on 8 cores, top at tt took 1138 s of CPU time and at ss_cold and ff_hot ran past 20 minutes, supply took 1087 to 1115 s, and each full-ramp run of the psrr bench about 13 minutes. No run was timed on an idle core."
   "cpu_time_table", "not regenerated. The CPU-time table in doc/ predates the psrr bench of four phases against a sine-free run: make cpu-times on 2026-12-25 ran every bench up to psrr and was stopped before inl_sampled, model, logic and flow, and top at ss_cold and ff_hot timed out in it, so no whole table was written. The startup bench is in no table yet."

.. csv-table:: Runs of the specification not repeated since the circuit changed
   :header: item, state
   :widths: 25, 75

   "crossings_rerun", "not run. The block benches at the crossings of the ranges (make crossings, doc/crossings.rst) were last run before the op-amp's loads became lvt, pbias and vcn were decoupled and the reset switch's sum-side nfet became lvt, so their table does not describe these cells."

.. csv-table:: Aims of the specification not met
   :header: item, state
   :widths: 25, 75

   "ci_wall_time", "missed. The specification aims CI at 30 minutes; the whole .ci/run on a clean clone on 2026-12-25 (with the startup bench) took 84 minutes of wall time (5068 s) and 455 CPU minutes on 8 cores with five signoff jobs at once, 4819 s of it in the block's signoff (4343 s of spec, 475 s of planted faults)."

.. csv-table:: Codes that the histogram test does not judge
   :header: item, state
   :widths: 25, 75

   "histogram_low_codes", "not judged. RAMP_VALID opens one clock after release, when OUT is near 0.409 V, so codes 0 to 41 of the ideal quantizer over 0.40 to 1.40 V (0.400 to 0.410 V) are not crossed in full by every ramp of the model bench's histogram, and code 4095 takes every sample above 1.40 V. The rows histogram_dnl and histogram_hits judge codes 42 to 4094 at every corner. A ramp whose valid window opens at 0.40 V would need RAMP_VALID at release, on the reset step's settling."

.. end of open items

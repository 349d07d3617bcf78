Design review
=============

The plan was reviewed before design by reviewers who had no part in it. They
worked concrete cases through it and reported only faults they could show. The
table keeps each fault with the case that shows it, its severity, the fix taken
into the design and the test or run that now covers it. Rows R25 to R29 were
found while the model bench was built, and R30 by a whole CI run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Keeping a bit only for N > 70 holds a code whose ramp runs 0 to 2.3% slow.
       With the comparator and ladder terms the worst case at ff_hot (Cf 8.8 pF,
       code 12 to 13) reached 51.26 us, over the 51.25 us limit.
     - serious
     - The bit is kept for N >= 70. The trim step is budgeted as 1/(100 + code)
       with a 2 sigma carry error, which gives -1.74% to +1.61%.
     - Logic testbench cases with counts of 69, 70 and 71 at a decision, and
       the planted fault that keeps a bit only above 70. The duration row on
       the model at every corner and five mismatch samples.
   * - R2
     - Decisions already in the synchroniser after the 0.45 V crossing were
       taken against tap 9 and stopped the count at N = 1 or 2, which cleared
       every bit. An unclocked comparator still held the 1.15 V decision of the
       previous trial at release and raised CAL_FAULT.
     - serious
     - Tapsel returns to tap 9 on the first reset clock, the comparator is
       clocked in the last 3 reset clocks, the start check uses a decision
       taken in reset, 4 samples are discarded after a tap change and a low
       must be seen before a high ends the count.
     - Logic testbench: crossings at every clock phase, a comparator that holds
       its decision while unclocked. The top bench prints the trial count.
   * - R3
     - After one decision from code 32 a 104-clock ramp spans only 0.82 V at tt
       and 0.93 V at the extreme corners, so the whole-circuit run could not
       show a full ramp of 1.0 V.
     - serious
     - TRIM_IN and TRIM_LOAD load bits 5 to 1 and search bit 0 alone. The top
       bench loads them from a trim search on the transistors of its own corner
       and sample.
     - Rows function_tt_span, function_tt_decision, function_span and
       function_decision (top bench).
   * - R4
     - At code 32 and ss_cold a 52 us ramp stops at 1.33 V, below the INL
       window, and code 0 needs 71 us for 1.00 V. A supply-rejection run at code
       32 never reaches the top of a trimmed ramp.
     - serious
     - inl, psrr, settle and top run at the code found by a trim search on the
       sink currents of their corner and sample. The INL fit fails on a ramp
       that does not cover 0.45 to 1.35 V. The trim bench takes its slope from
       a short segment. Headroom is budgeted at a 1.57 V supply.
     - Rows inl, psrr and trim_reaches_* at every corner. The tcltest case of
       inl_fit on a ramp that stops short.
   * - R5
     - A RECAL at clock 50 of a full ramp stepped the trim inside the acquire
       window, and RAMP_VALID stayed high through the whole search, a 12%
       density step in the histogram.
     - serious
     - RECAL and a falling RUN act at the next stop. RAMP_VALID rises one clock
       after release, falls at the stop and stays low while CAL_DONE is low or
       CAL_FAULT is high.
     - Logic testbench cases with RECAL and RUN changing at several points of a
       full ramp.
   * - R6
     - The dump node of the stop switch had no source. Taking 200 nA from the vg
       divider pulled vg down by 27 mV.
     - minor
     - A follower of vg (2 uA) holds the dump node.
     - stop_switch bench. The inl bench, whose full ramp follows a reset. The
       follower's offset misses the plan's restart-step budget, which stands in
       signoff/pending.
   * - R7
     - Returning tapsel from tap 23 to tap 9 puts about 0.7 pC into the ladder,
       and a slow vg filter is still 5 mV high at the next crossing.
     - minor
     - Tapsel returns at the start of reset, and vg now comes from its own
       divider (S3 below), so the ladder kick no longer reaches it.
     - ladder bench (vg step on a tap return), settle and inl benches, which
       start after a trial-like ramp.
   * - R8
     - A standard nfet_01v8 input pair is 150 mV below threshold at 0.45 V at
       ss_cold.
     - minor
     - nfet_01v8_lvt input pair; the 1.15 V tap is passed by the PMOS of its
       gate.
     - comparator bench at ss_cold; top bench at ss_cold.
   * - R9
     - The trim range at ss_cold left 6.8% for the mirror chain, and small MIM
       units widen the corner spread of Cf.
     - minor
     - 100 fixed sink units, capacitor units of about 25 um, a 5% mirror-chain
       budget.
     - Rows trim_reaches_slow and trim_reaches_fast with 10 mismatch samples.
   * - R10
     - A part out of range could end the search at code 0 or 63 with CAL_DONE
       and no fault.
     - minor
     - A verify ramp at the held code, with CAL_FAULT unless N is 69 to 71.
     - Logic testbench cases at both ends of the trim range.
   * - R11
     - The CPU estimate of 80 minutes left out the mismatch samples.
     - minor
     - Recounted at 125 CPU minutes, about 20 minutes on 8 cores.
     - .ci/run prints the wall time of the signoff run.

Second review
-------------

A second reading of the plan and the specification found three more cases. Each
was checked with the shortest run that shows it, and each held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A code stored at production test is loaded with TRIM_LOAD after the sink
       current has fallen 4%. Bit 0 is searched alone, the search cannot reach
       the right code, and with no verify ramp CAL_DONE rises without CAL_FAULT
       on a ramp 3.2% slow. A blank store (code 0) gives about 65 us, also
       without a fault.
     - serious
     - The verify ramp follows a loaded search too, and CAL_FAULT is set unless
       its count is 69 to 71. RAMP_VALID stays low while CAL_FAULT is high.
     - Logic testbench: loaded searches from a good code, from a code stored
       before a 4% drop (count 72, flagged) and from a blank store (count 92,
       flagged). The top bench runs trial, verify and full ramp.
   * - S2
     - The ADC's sampling capacitor reconnects to OUT at every acquisition. A
       fixed 2 pF load hides the charge that a capacitor cleared between
       samples takes from OUT, the dip that Cf carries to the summing node,
       and the slow recovery of OUT within the acquisition.
     - serious
     - Fixed as R12 below: Riso and Cres between core and OUT, a class-AB
       op-amp, a sum capacitor, and a bootstrapped sampler in the bench.
     - inl_sampled bench and its rows at every corner.
   * - S3
     - With vg taken from tap 8 through the 1 us filter, returning cref from
       1.15 V to tap 9 at the start of reset puts about 0.7 pC into the ladder,
       lifts vg by 60 to 90 mV and leaves OUT 12 to 15 mV off 2 us later. A
       run of the plan's ladder and filter in ideal elements gave 59 mV at the
       peak and 15 mV 2 us after the return.
     - serious
     - vg comes from its own 12 x 100 kOhm divider on VREF and a 267 kOhm,
       4.4 pF filter. The return to tap 9 now moves vg by about 70 uV.
     - ladder bench (vg step on a tap return), settle bench and inl bench,
       both of which start after a trial-like ramp whose reset returns tapsel.

Review of the first version
---------------------------

The first version on transistors was read cell by cell and bench by bench, and
each point below was shown with a single bench at one corner or a whole run.
The plan was changed for each, as follows.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - The ADC's 2 pF sampler, cleared to VSS and connected for 250 ns every
       833 ns, took its charge straight from the op-amp output. OUT fell by
       about 0.85 V, the summing node went below ground, charge was lost at
       every sample, and INL at the sampling instants read 17.6 mV at tt and
       46.4 mV at ss_cold.
     - serious
     - matramp_output (Riso and Cres) between the core node and OUT, with Cf,
       the reset switch and the comparator on core. The op-amp became a
       folded-cascode first stage with a class-AB output (see R20, R21). A
       bootstrapped sampler switch under 1 kOhm at every corner models the
       ADC in the bench.
     - inl_sampled bench and its project rows at every corner.
   * - R13
     - decision_ok compared the logic's bit 0 with the logic's own count, so a
       stale decision (a count of 2, CAL_FAULT high) still read 1, and the
       span was taken between reset edges.
     - serious
     - decision_ok needs CAL_DONE, no CAL_FAULT, a verify count of 69 to 71,
       bit 0 kept exactly when the trial count is 70 or more, and a trial
       count within one of the clock edges counted between the two tap
       crossings of core. The span is taken while RAMP_VALID is high.
     - tcltest cases of decision_check and count_edges; function rows (top
       bench).
   * - R14
     - The sink's mirror chain was built from single devices, so every code
       moved together by sigma 3.5% and code 63 covered slow-cold parts by
       2.5 sigma. Mismatch was sampled at tt only.
     - serious
     - The chain is built from repeated units (four NMOS units at 200 nA, eight
       long PMOS units a side, a 127-unit replica), which brings the sink's
       sigma at code 32 from 2.8% to 1.1% in 40 mismatch samples at tt. The
       replica count centres the range over the corners.
     - trim_reaches_* rows with 10 samples at every corner, and the project's
       3 sigma rows on the same figures.
   * - R15
     - The INL figure of 33 uV at tt measured a release transient, not a bow.
       At release the reset switch's middle node was parked on vg, and the
       switch's charge went into the vg filter.
     - minor
     - The middle node is parked on the dump follower's output, so the kick
       never reaches vg.
     - inl at every corner.
   * - R16
     - Noise was estimated nowhere. The bias chain's noise reached the sink
       unfiltered and the op-amp's input pair was in strong inversion.
     - serious
     - A noise bench of .noise estimates: the sink's random walk at 50 us and
       the rms at OUT. The input pair is now in weak inversion and the chain is
       averaged over more units. No low-pass filter on nbias has been added,
       and both estimates still miss their stretch rows.
     - noise bench, stretch rows noise_walk and noise_out.
   * - R17, R23
     - CI timed out under load; top, psrr and inl_sampled took 12 to 20
       minutes a corner.
     - serious
     - psrr runs its reference and phase runs side by side, a quarter of the
       machine at a time. The trim bench builds the integrator without the
       idle comparator. Each bench's CPU time is kept in a table.
     - The CPU-time table from one whole run; .ci/run's wall time.
   * - R18
     - The dump follower had no stability row.
     - minor
     - Its inverting input is a port (SENSE), tied to DUMP one level up, and
       the stability bench breaks that tie for Tian's probe.
     - stability_follower row.
   * - R19
     - The model's agreement was bound at 2.5%.
     - minor
     - The locked row binds it at 1%.
     - model_agreement row.
   * - R20
     - A refill of the sampler needs V Cs / tau, about 80 to 95 uA at 1.40 V
       for tau near 30 ns, which no 60 uA stage supplies.
     - serious
     - Class-AB output in lvt with a floating control pair. Its quiescent
       current alone could not keep the summing node above 0.35 V: the first
       core dips of 70 to 90 mV took sum to 0.32 V. A 10 pF MIM from sum to VSS
       (matramp_sum_cap) halves what a kick on core does to sum, and the loop's
       unity-gain frequency was raised to 6 to 15 MHz so that the deficit has
       decayed by the end of the acquisition.
     - inl_sampled rows on inl_uv, sum_min_v and tau_ns at every corner.
   * - R21
     - A floating class-AB source of standard devices does not fit under
       1.62 V at ss and -40 C.
     - serious
     - Output PMOS, its replica and the floating PMOS in pfet_01v8_lvt, the
       output NMOS in nfet_01v8_lvt. At ff and 125 C the lvt PMOS gate sits
       only about 0.15 V under VDD, so its pull-up is a wide, low-Vdsat
       device.
     - psrr and top benches at ss_cold; the crossing runs.
   * - R22
     - The verify window is wider than one trim step, so an inverted decision
       or the old N > 70 rule still ended with CAL_DONE and no fault.
     - serious
     - As R13: bit 0 must agree with the count and the count with the
       waveform.
     - tcltest cases of decision_check; function rows.
   * - R24
     - A sampling kick one clock after a tap crossing would delay a trial
       count by a clock.
     - serious
     - The ADC samples only while RAMP_VALID is high. The top bench runs
       without a sampler.
     - Interface table of the datasheet; top bench.
   * - R25
     - The model bench found the comparator's offsets by clocking the whole
       block, about 130 s of CPU a run. Its eighteen runs (the nominal run and
       five samples at three corners) and the trim search's 64 operating
       points in every command bench took the whole signoff run past its 150
       CPU minutes.
     - serious
     - The ladder and comparator are simulated alone (9 s), the trim search
       solves seven operating points whose sum gives every code, and the
       op-amp, reset and ramp analyses share one ngspice run.
     - The CPU-time table from one whole run; the note on the model's block
       parameters compares both comparator searches.
   * - R26
     - A deck that holds only some blocks draws other mismatch than the block
       does, so a sample's comparator offset or sink currents would belong to
       another part.
     - serious
     - matramp_analog places the ladder, comparator and bias first and the
       integrator the sink first. The trim search and the comparator deck
       repeat that head, and the model bench stops when it changes.
     - The model bench's order check; sample 2 at tt reads -19.9 and -19.8 mV
       of offset at the low tap from the comparator alone and from the whole
       block.
   * - R27
     - The estimated OUT noise (204 uV rms at tt) moves each code's hits from
       ramp to ramp. With 2000 ramps the histogram's worst DNL read 0.050 LSB
       at tt, and near 200 hits a code it would read several tenths.
     - serious
     - 4000 ramps, about 6000 hits a code. The sampling rate does not lower
       the spread, so the clock runs at 7.741 ns.
     - histogram_dnl and histogram_hits at every corner.
   * - R28
     - At code 32 the ramp at ss_cold does not reach 1.35 V within the full
       ramp's 103 clocks, so the model's fixed-code duration could not be
       measured there.
     - serious
     - The agreement runs at the code that the trim search picks at each
       corner, on the transistors and on the model alike.
     - model_agreement at every corner.
   * - R29
     - The model takes the sink currents from the sink's own pins, so a
       wiring slip between matramp_analog and the sink (two trim bits
       swapped) leaves the model's duration right while the part runs wrong.
     - serious
     - The agreement's transistor ramp runs through matramp_analog.
     - The planted fault trim_bits_swapped, caught by model_agreement.
   * - R30
     - The top bench's clocked comparator sets about 190 time points a clock
       period through the trial and verify ramps. At tt it took 827 s of CPU
       beside two other runs and 1164 s of wall time in a run of the whole spec
       on 8 cores, against a 20-minute time-out, and a whole CI run failed on
       the spec check.
     - serious
     - The top and psrr decks take chgtol=3e-14, which moves OUT by 3 uV and
       the ripple by 1.5 uV at most at tt, and top ends at 155 us.
     - The note on the top bench's run time; the CPU-time table; the whole CI
       run.
   * - R34
     - A 1 MHz supply sine at 90 degrees against CLK moved OUT 1.90 mV at
       ss_cold.
     - serious
     - lvt first-stage loads keep MK1 saturated; pbias and vcn decoupled.
     - psrr rows, four phases against a sine-free run.
   * - R35
     - RST_N released 18 us after a 2 us supply ramp at ss_cold, where the
       sink current settles 85 us after the ramp, so the first trials time a
       wrong slope.
     - serious
     - RST_N low 200 us after power-up.
     - startup_settle row.

Block benches at the crossings
==============================

The whole signoff run judges every row at tt, ss_cold and ff_hot, where process,
supply, temperature and passives move together. `make crossings` runs each
block's shortest bench once more where they part: slow and cold (the ss_cold
corner itself, for reference), fast and hot at the lowest supply, and each
process against the other end of the resistor and capacitor corners. The rows
are the plan's block budgets, not rows of the specification, and the run is not
part of CI. The table is written by doc/results.tcl from the last crossing run
(signoff run crossings/matramp_crossings.toml), misses included. The drawn cells
enter that run as Magic's extraction, and the bias, ladder, comparator and
output network as their schematics. signoff's status column says "on the
schematic" for every row, because the configuration is of kind models.

=========================  =======  ======  ======  ===========
corner                     process  supply  temp    res and cap
=========================  =======  ======  ======  ===========
ss_cold                    ss       1.62 V  -40 C   high
ff_hot_low_supply          ff       1.62 V  125 C   low
ss_cold_passives_low       ss       1.62 V  -40 C   low
ff_hot_passives_high       ff       1.98 V  125 C   high
=========================  =======  ======  ======  ===========

.. results table: written by doc/results.tcl from the whole signoff run

.. csv-table::
   :header: row, limit, ss_cold, ff_hot_low_supply, ss_cold_passives_low, ff_hot_passives_high, margin, from, status

   "bias_vds", "at least 0.2 V", "0.1791", "0.267", "0.1791", "0.267", "-0.0209 V", "schematic", "missed on the schematic"
   "sink_compliance", "at least -0.5, at most 0.5 %", "-0.01068", "-0.02479", "-0.01068", "-0.02521", "0.475 %", "schematic", "met on the schematic"
   "sink_step_high", "at most 0.5 ", "0.000303", "0.0009139", "0.000303", "0.0007153", "0.499", "schematic", "met on the schematic"
   "sink_step_low", "at least -0.5 ", "-0.0003134", "-0.0005657", "-0.0003134", "-0.0005303", "0.499", "schematic", "met on the schematic"
   "opamp_gain", "at least 86 dB", "89.25", "60.74", "89.18", "64.46", "-25.3 dB", "schematic", "missed on the schematic"
   "phase_margin", "at least 55 deg", "71.13", "66.27", "68.16", "76.74", "11.3 deg", "schematic", "met on the schematic"
   "follower_phase_margin", "at least 55 deg", "71.21", "74.64", "71.21", "74.48", "16.2 deg", "schematic", "met on the schematic"
   "reset_ron", "at most 20 kOhm", "7.633", "5.802", "7.633", "3.999", "12.4 kOhm", "schematic", "met on the schematic"
   "reset_leakage", "at most 2 pA", "0.01081", "0.2275", "0.01081", "0.3437", "1.66 pA", "schematic", "met on the schematic"
   "follower_current", "at most 2.5 uA", "1.925", "2.106", "1.925", "2.23", "0.27 uA", "schematic", "met on the schematic"
   "comparator_decision_low", "at most 150 ns", "17.84", "14.66", "18.65", "10.47", "131 ns", "schematic", "met on the schematic"
   "comparator_decision_high", "at most 150 ns", "18.06", "14.8", "18.79", "10.51", "131 ns", "schematic", "met on the schematic"
   "comparator_offset_difference", "at least -1.5, at most 1.5 mV", "0.02599", "-0.007121", "1.19e-06", "0.006381", "1.47 mV", "schematic", "met on the schematic"
   "ladder_window", "at least -0.1, at most 0.1 %", "-4.78e-05", "-0.0003133", "-5.025e-05", "0.00027", "0.0997 %", "schematic", "met on the schematic"
   "trim_slow", "at least 50 us", "75.11", "55.11", "59.71", "67.72", "5.11 us", "schematic", "met on the schematic"
   "trim_fast", "at most 50 us", "46.08", "34.34", "36.64", "42.18", "3.92 us", "schematic", "met on the schematic"

.. end of results table

Misses
------

Two block budgets are missed at the crossings, and both blocks still work
there.

The sink's lower devices sit at 0.179 V of drain-source voltage at ss_cold,
against the plan's 0.20 V, with either end of the passives. The sink runs in
weak inversion, where a few thermal voltages saturate it, and the rows that
matter at the same corner hold: the current moves by -0.011% between 0.40 V and
0.35 V of the summing node, and the trim steps stay within 0.001 of a mean
step. The bias bench of the whole run prints the same 0.179 V at ss_cold, where
no row of the specification holds it. The budget is listed in signoff/pending.

The op-amp's open-loop gain falls to 60.7 dB at ff_hot with a 1.62 V supply,
and to 64.5 dB at ff_hot with the passives high, against the plan's 86 dB. The
gain was already short at the ff_hot corner of the whole run (about 65 dB). To
see what the ramp makes of it, the inl bench was run once at the same crossing
(signoff sim signoff/matramp.toml inl --corner ff_hot --at vdd=1.62, drawn
cells extracted) and read 28.3 uV against the 120 uV of the specification. The
budget is listed in signoff/pending.


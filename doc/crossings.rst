Block benches at the crossings
==============================

The whole signoff run judges every row at tt, ss_cold and ff_hot, where process,
supply, temperature and passives move together. `make crossings` runs each
block's shortest bench once more where they part: slow and cold (the ss_cold
corner itself, for reference), fast and hot at the lowest supply, and each
process against the other end of the resistor and capacitor corners. The rows
are the plan's block budgets, not rows of the specification, and the run is not
part of CI. The table is written by doc/results.tcl from the last crossing run
(signoff run crossings/matramp_crossings.toml, drawn cells extracted), misses
included.

=========================  =======  ======  ======  ===========
corner                     process  supply  temp    res and cap
=========================  =======  ======  ======  ===========
ss_cold                    ss       1.62 V  -40 C   high
ff_hot_low_supply          ff       1.62 V  125 C   low
ss_cold_passives_low       ss       1.62 V  -40 C   low
ff_hot_passives_high       ff       1.98 V  125 C   high
=========================  =======  ======  ======  ===========

.. results table: written by doc/results.tcl from the whole signoff run
.. end of results table

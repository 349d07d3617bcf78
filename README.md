# matramp

matramp is a self-trimming linear ramp generator for SKY130. It sits beside a
12-bit SAR ADC and sweeps 0.40 V to 1.40 V in 50 us, so that a tester or the
chip itself can run a histogram test of the ADC. A cascode sink of about 200 nA
discharges the summing node of an integrator whose 10 pF MIM capacitor sits in
the feedback of a two-stage op-amp. The sink therefore always works into the
same 0.40 V virtual ground, and the op-amp's output (the core node) rises as
I t / Cf. A 3 kOhm poly resistor and a 10 pF MIM reservoir between the core
node and OUT take the ADC's sampling kicks, and a second 10 pF MIM from the
summing node to VSS halves what a kick leaves on the summing node. At power-up
the control logic times trial ramps between two ladder taps with a clocked
comparator and binary-searches a 6-bit trim of the sink current, then holds
the code.

```
 VREF ── ladder 24 x res_high_po ──┬── tap 9  0.45 V ──┐
                                   └── tap 23 1.15 V ──┴── tapsel ── cref (1 pF)
 VREF ── divider ── RC 1.2 us ── vg (0.40 V) ──────────────────┐          │
                                                               │          │
                             ┌───── reset T-switch ─────┐      │          │
                             ├───────── Cf 10 pF ───────┤      │          │
 IBIAS ── bias ── sink ── stop ── sum ── (−) op-amp ────┴── core ── Riso 3 kΩ ── OUT ── ADC sampler
                 trim[5:0]   │           │ (+) ── vg         │                   │
                          follower    Cs 10 pF               │              Cres 10 pF
                          (dump)      to VSS             comparator ── cref
 CLK ──► matramp_ctrl ◄── CMP
         TRIM, RESET, STOP, TAPSEL, CMPEN ──► sink, switches, ladder, comparator
```

The op-amp has a folded-cascode first stage with a weak-inversion lvt PMOS pair
and a class-AB output stage (lvt devices, a floating control pair) that sources
over 100 uA in bursts. The open reset switch parks its middle node on the dump
follower's output rather than on vg, and STOP falls one clock after RESET rises.
The sink, both capacitors, the two switches and the op-amp are drawn by Magic Tcl
scripts in layout/, and every bench that uses them simulates their extracted
layouts.

## Results

Each figure below comes from the whole `signoff run signoff/matramp.toml` of
this revision (the last step of `make test`), and the column "from" says
whether it was simulated on the extracted layout of the drawn cells or on
schematics alone. "extracted core" means that the drawn cells (op-amp, sink,
Cf, sum capacitor, reset and stop switches) entered the run as Magic's
extraction and the bias, ladder, comparator and output network as schematics.
signoff's status column says "on the schematic" for every such row, because
the run mixes the two. The rows of the model bench (duration, histogram_dnl,
histogram_hits, model_agreement) come from the real-number model, fed by block
simulations of the extracted core at the same corner and sample. Mismatch rows
give the worst of their samples (ten for the trim rows, five for the
duration), or the 3 sigma figure where the row says so. The table is written by
`make results` (doc/results.tcl) from signoff's own report of that run. Rows
not met, and every part of the specification not built yet, are listed in
signoff/pending with their reasons. The drawn cells' own configurations
(signoff/matramp_*.toml) are signed off in the same `make test`.

<!-- results table: written by doc/results.tcl from the whole signoff run -->
| row | limit | tt | ss_cold | ff_hot | margin | from | status |
|---|---|---|---|---|---|---|---|
| inl | at most 120 uV | 3.432 | 4.441 | 5.482 | 115 uV | extracted core | met on the schematic |
| inl_stretch | at most 60 uV | 3.432 | 4.441 | 5.482 | 54.5 uV | extracted core | met on the schematic (stretch) |
| duration | at least 48.75, at most 51.25 us | 49.76 | 49.61 | 49.71 | 0.859 us | model | met on the schematic |
| trim_reaches_slow | at least 50 us | 63.84 | 73.8 | 53.26 | 3.26 us | extracted core | met on the schematic |
| trim_reaches_fast | at most 50 us | 40.35 | 46.97 | 33.93 | 3.03 us | extracted core | met on the schematic |
| psrr | at most 1.6 mV | 0.4411 | 0.6402 | 0.3909 | 0.96 mV | extracted core | met on the schematic |
| psrr_10mhz | at most 1.6 mV | 0.9992 | 1.084 | 1.326 | 0.274 mV | extracted core | met on the schematic (stretch) |
| phase_margin | at least 55 deg | 69.11 | 65.36 | 61.06 | 6.06 deg | extracted core | met on the schematic |
| stability_follower | at least 55 deg | 70.87 | 71.19 | 74.48 | 15.9 deg | extracted core | met on the schematic |
| reset_settling | at most 2 us | 0.3463 | 0.6849 | 0.2916 | 1.32 us | extracted core | met on the schematic |
| supply_current | at most 110 uA | 73.87 |  |  | 36.1 uA | extracted core | met on the schematic |
| function_tt_span | at least 1 V | 1.026 |  |  | 0.0259 V | extracted core | met on the schematic |
| function_tt_decision | at least 1 | 1 |  |  | 0 | extracted core | met on the schematic |
| function_span | at least 1 V | 1.026 | 1.035 | 1.021 | 0.0209 V | extracted core | met on the schematic |
| function_decision | at least 1 | 1 | 1 | 1 | 0 | extracted core | met on the schematic |
| histogram_dnl | at most 0.05 LSB | 0.03443 | 0.02752 | 0.03983 | 0.0102 LSB | model | met on the schematic |
| histogram_hits | at least 200 | 6120 | 6104 | 6058 | 5.86e+03 | model | met on the schematic |
| model_agreement | at most 1 % | 0.01681 | 0.02876 | 0.005344 | 0.971 % | model against extracted core | met on the schematic |
| logic_bench | at most 0 | 0 |  |  | 0 | RTL on the model | met |
| logic_reset | at most 0 | 0 |  |  | 0 | RTL on the model | met |
| flow_violations | at most 0 | 0 |  |  | 0 | routed logic, extracted | met |
| flow_slack_slow | at least 0 ns | 0.6116 |  |  | 0.612 ns | routed logic, extracted | met |
| flow_slack_fast | at least 0 ns | 0.1525 |  |  | 0.152 ns | routed logic, extracted | met |
| trim_reaches_slow_3sigma | at least 50 us | 63.06 | 72.68 | 52.78 | 2.78 us | extracted core | met on the schematic |
| trim_reaches_fast_3sigma | at most 50 us | 40.76 | 47.56 | 34.2 | 2.44 us | extracted core | met on the schematic |
| noise_walk | at most 150 uV | 391.7 | 390 | 388.5 | -242 uV | extracted core, .noise estimate | missed on the schematic (stretch) |
| noise_out | at most 100 uV | 205.1 | 153.1 | 252.1 | -152 uV | extracted core, .noise estimate | missed on the schematic (stretch) |
| inl_sampled | at most 120 uV | 29.34 | 54.58 | 18.8 | 65.4 uV | extracted core | met on the schematic |
| inl_sampled_sum | at least 0.35 V | 0.3629 | 0.3693 | 0.3559 | 0.00586 V | extracted core | met on the schematic |
| inl_sampled_tau | at most 40 ns | 28.97 | 38.24 | 22.43 | 1.76 ns | extracted core | met on the schematic |
| startup_settle | at most 200 us | 76.57 | 84.82 | 101.6 | 98.4 us | extracted core | met on the schematic |
<!-- end of results table -->

## Use

```
make             # netlists, the logic's Icarus image, the drawn cells' GDS
make test        # tcltest cases, the logic testbench, then signoff run, whole
make results     # the results tables above and in doc/datasheet.rst, from the last whole run
make figures     # pictures of the drawn cells in doc/figures
make plots       # datasheet plots in doc/figures, from fresh inl, psrr and model runs
make crossings   # block benches at the crossings of the ranges (outside CI)
make psrr-phases # the psrr bench with every 10 MHz phase at every corner (outside CI)
make flow        # matramp_ctrl through the stock OpenROAD flow into build/flow
```

`make test` runs `signoff run` on every configuration in signoff/, the drawn
cells first and signoff/matramp.toml last. The last line of each run is its
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that
failed stands in signoff/pending. `signoff` is a tool that the project needs
and does not contain.

While designing, one bench runs at one corner with
`signoff sim signoff/matramp.toml BENCH --corner tt`.

## Control logic on sky130hd

matramp_ctrl is placed and routed by the stock OpenROAD-flow-scripts flow on
sky130hd. `make flow` calls the flow's own Makefile with flow/config.mk as its
design configuration, and the results, logs and reports go under build/flow
(FLOW_WORK names another folder). Yosys reads the SystemVerilog through its
slang front end. The flow repairs timing against the slow (ss, 100 C, 1.60 V)
and fast (ff, -40 C, 1.95 V) libraries of the PDK, with a hold margin of 0.1 ns.

flow/matramp_ctrl.sdc sets the 500 ns clock on CLK, the 5% derates and a 1.0 ns
limit on transitions. Port delays are 100 ns (max) and 0 ns (min), and they
count from the mean arrival of the clock at the registers. That arrival exists
only once the tree is built, so flow/post_cts.tcl reads the SDC again after
clock tree synthesis and timing is repaired there instead of in the flow's own
post-CTS step.

The bench benches/flow.tcl runs the whole flow in its run folder, then times
the routed netlist with the flow's SPEF in OpenSTA, one corner in each
run. It prints these figures:

| figure | meaning |
|---|---|
| violations | violations left by the detailed router, plus nets that break the antenna rule after routing |
| slack_slow_ns | worse of the setup and hold slacks at the slow corner, with 5% early and late derates |
| slack_fast_ns | the same at the fast corner |
| power_uw | power of the logic at tt, 25 C, 1.80 V and 2 MHz |

The activity for the power figure comes from the cases of the logic testbench
(verif/matramp_ctrl_tb.sv), which runs matramp_ctrl inside the real-number
model. Ports take it by name, and each register
whose RTL name survives synthesis takes the activity of its own bit. The state
register, which synthesis recodes one-hot, is left to OpenSTA's propagation.
The run folder holds flow_summary.txt with setup and hold apart and the power
of each group, and the OpenSTA scripts and logs.

Note that the parasitics come from the flow's single nominal extraction at
every corner, and that the flow's KLayout DRC and LVS targets are not run.

## Tools

| tool | used for |
|---|---|
| signoff | the project's sign-off: runs every bench at every corner and judges the rows |
| ngspice 45 with XSPICE and d_cosim | every bench |
| xschem | netlists of the leaf cells |
| Magic with the sky130A device generators | layout of the drawn cells |
| KLayout's Python module ($PYTHON_EXE) | pictures of the drawn cells |
| gnuplot with the pngcairo terminal | plots of the datasheet |
| Icarus Verilog 13 | matramp_ctrl in d_cosim, the real-number model matramp_model, and their testbenches |
| Verilator 5 | a build of the model's testbench for the histogram record of the model bench |
| tclsh 8.6 with tcllib (math::statistics, csv, json) | measurement scripts, command benches, tcltest, the results tables |
| OpenROAD-flow-scripts under FLOW_HOME, sky130hd platform | placement and routing of matramp_ctrl |
| Yosys with read_slang | synthesis of matramp_ctrl in the flow |
| OpenROAD and OpenSTA (sta) | the flow's steps, and timing and power of the routed logic in the flow bench |
| GNU make | the build |
| sky130A under PDK_ROOT | device models and xschem symbols |

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells, one schematic and symbol each |
| layout/ | Magic Tcl scripts of the drawn cells, and their picture generator |
| spice/ | upper levels matramp_integrator and matramp_analog |
| rtl/ | matramp_ctrl, its d_cosim wrapper, and the real-number model matramp_model |
| verif/ | self-checking testbench of matramp_ctrl around the real-number model, and the model's own testbench |
| flow/ | OpenROAD-flow-scripts configuration, SDC and post-CTS script of matramp_ctrl |
| benches/ | ngspice decks and the Tcl command benches; cells/ holds the drawn cells' own benches |
| measure/ | Tcl measurement package (INL fit, ripple, settling, slope, trim pick, histogram DNL) |
| tests/ | tcltest cases, test inputs (cases/) and planted faults (faults/) |
| signoff/ | configurations of the block and of each drawn cell, the locked limits and the pending list |
| crossings/ | configuration of the block benches at the crossings of the ranges |
| doc/ | datasheet, design review, model reference, design notes, CPU times, crossing results, figures |

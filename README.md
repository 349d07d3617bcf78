# matramp

matramp is a self-trimming linear ramp generator for SKY130. It sits beside a
12-bit SAR ADC and sweeps 0.40 V to 1.40 V in 50 us, so that a tester or the
chip itself can run a histogram test of the ADC. A cascode sink of about 200 nA
discharges the summing node of an integrator whose 10 pF MIM capacitor sits in
the feedback of a two-stage op-amp. The sink therefore always works into the
same 0.40 V virtual ground, and OUT rises as I t / Cf. At power-up the control
logic times trial ramps between two ladder taps with a clocked comparator and
binary-searches a 6-bit trim of the sink current, then holds the code.

```
 VREF ── ladder 24 x res_high_po ──┬── tap 9  0.45 V ──┐
                                   └── tap 23 1.15 V ──┴── tapsel ── cref (1 pF)
 VREF ── divider ── RC 1.2 us ── vg (0.40 V) ──────────────────┐        │
                                                               │        │
                             ┌───── reset T-switch ─────┐      │        │
                             ├───────── Cf 10 pF ───────┤      │        │
 IBIAS ── bias ── sink ── stop ── sum ── (−) op-amp ────┴── OUT ── 2 pF load
                 trim[5:0]              (+) ── vg             │        │
                                                           comparator ─┘
 CLK ──► matramp_ctrl ◄── CMP ─────────────────────────────────┘
         TRIM, RESET, STOP, TAPSEL, CMPEN ──► sink, switches, ladder, comparator
```

## Results

Each figure comes from the whole `signoff run signoff/matramp.toml` of this
revision (the last step of `make test`), on the schematic view (no layout is
drawn yet). The whole run takes the ten mismatch samples of the trim rows at tt
only, so their ss_cold and ff_hot figures come from
`signoff sim signoff/matramp.toml trim --corner CORNER --samples 10`; each trim
figure is the worst of its ten samples. Rows that are not met, and every part of
the specification that is not built yet (the real-number model with its
duration, histogram and agreement rows, the logic's signoff benches and its
flow, the layout and the planted faults that go with them), are listed in
signoff/pending with their reasons. So are the follower's stability, which no
row holds yet, and the block budgets that the stop switch misses.

| row | limit | tt | ss_cold | ff_hot | bench | met |
|---|---|---|---|---|---|---|
| function_tt_span, function_span: full ramp after a trial ramp, decision and reset | at least 1.0 V | 1.036 V | 1.028 V | 1.041 V | top | yes |
| function_tt_decision, function_decision: trim decision and verify count | 1 | 1 | 1 | 1 | top | yes |
| inl: best-fit INL, 0.45 to 1.35 V, fixed 2 pF | at most 120 uV (stretch 60) | 33.4 uV | 49.2 uV | 9.6 uV | inl | yes |
| psrr: ramp movement, 50 mV 1 MHz on VDD | at most 1.6 mV | 0.63 mV | 0.60 mV | 0.61 mV | psrr | yes |
| psrr_10mhz: the same at 10 MHz (stretch) | at most 1.6 mV | 7.6 mV | 8.6 mV | 7.4 mV | psrr | no, stretch |
| phase_margin: ramp loop with Cf and 2 pF | at least 55 deg | 73.8 deg | 80.6 deg | 67.9 deg | stability | yes |
| reset_settling: to 2 mV after a trial ramp and tap return | at most 2.0 us | 0.73 us | 1.12 us | 1.04 us | settle | yes |
| trim_reaches_slow: duration at code 0, worst of 10 mismatch samples | at least 50 us | 60.9 us | 70.1 us | 52.1 us | trim | yes |
| trim_reaches_fast: duration at code 63, worst of 10 mismatch samples | at most 50 us | 40.7 us | 47.9 us | 34.5 us | trim | yes |
| supply_current | at most 110 uA | 39.2 uA | | | supply | yes |
| inl_sampled (project row): INL at the sampling instants, 2 pF switched on and cleared to VSS | at most 120 uV | 17.6 mV | 46.4 mV | 7.4 mV | inl_sampled | no, pending |


## Use

```
make          # netlists from the xschem schematics, the logic's Icarus image
make test     # tcltest cases, the logic testbench, then signoff run, whole
```

`make test` ends with `signoff run signoff/matramp.toml`. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that
failed stands in signoff/pending.

While designing, one bench runs at one corner with
`signoff sim signoff/matramp.toml BENCH --corner tt`.

## Tools

| tool | used for |
|---|---|
| signoff | the project's sign-off: runs every bench at every corner and judges the rows |
| ngspice 45 with XSPICE and d_cosim | every bench |
| xschem | netlists of the leaf cells |
| Icarus Verilog 13 | matramp_ctrl in d_cosim and its testbench |
| tclsh 8.6 with tcllib (math::statistics) | measurement scripts, command benches, tcltest |
| GNU make | the build |
| sky130A under PDK_ROOT | device models and xschem symbols |

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells, one schematic and symbol each |
| spice/ | upper levels matramp_integrator and matramp_analog |
| rtl/ | matramp_ctrl and its d_cosim wrapper |
| verif/ | self-checking testbench of matramp_ctrl |
| benches/ | ngspice decks and the Tcl command benches |
| measure/ | Tcl measurement package (INL fit, ripple, settling, slope, trim pick) |
| tests/ | tcltest cases, test inputs (cases/) and planted faults (faults/) |
| signoff/ | configuration, the locked limits and the pending list |
| doc/ | design review, design notes |

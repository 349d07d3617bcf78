Sampling kicks and the summing node
===================================

Each acquisition of the ADC connects 2 pF, cleared to VSS, to OUT. Cres gives up
its share at once and Riso draws the rest from the core node, about V Cs / tau,
80 to 95 uA at 1.40 V for a recovery time constant near 30 ns. Until the op-amp
answers, core dips, and Cf carries the dip to the summing node, which must stay
above the sink's 0.35 V. Whatever the loop has not restored by the end of the
250 ns acquisition is the error at the sampling instant, and its nonlinear part is
INL.

The attempts below were run in a scratch deck outside the project: the
integrator built from the project's cells with Riso, Cres and a bootstrapped
sampler (250 ns every 833 ns, cleared before each acquisition), schematic
netlists, code 32 at tt, 50 at ss_cold and 14 at ff_hot. Figures are INL of the
held values over 0.45 to 1.35 V and the lowest sum, at tt, ss_cold and ff_hot
where all three were run.

1. First version (class-A output, no output network), inl_sampled bench:
   17.6, 46.4 and 7.4 mV.
2. Riso and Cres with the first version's first stage and a floating class-AB
   output, Miller capacitors on both output gates: sum fell to 0.31 V at tt and
   the held values read 74 to 125 uV at tt. The loop's unity-gain frequency was
   about 2 MHz, and the first stage saturated on each dip.
3. The same with 10 pF from sum to VSS: sum stayed at 0.349 V or more, but the
   loop slowed to about 0.9 MHz and the held values read 102, 191 and 128 uV.
4. Folded-cascode first stage with a weak-inversion pair, loop near 5 MHz: 111
   and 130 uV at tt and ff_hot, sum 0.32 to 0.34 V without the sum capacitor,
   and 258 and 201 uV at tt and ss_cold with it.
5. Twice the tail current and a smaller Miller capacitor, loop 6 to 15 MHz: 29,
   25 and 45 uV, sum 0.32 to 0.34 V; with the 10 pF sum capacitor 31, 34 and
   52 uV and sum 0.370 V or more. The Miller capacitor on the PMOS gate then
   cost the supply rejection (see the note on that capacitor).
6. Without that capacitor and with the Miller capacitor on o1 enlarged: 20 and
   53 uV at tt and ss_cold, sum 0.353 to 0.366 V, and 0.5 mV of ripple on core
   for a 50 mV, 1 MHz supply sine in an ac run.

The design keeps the sixth. The figures that count are those of the inl_sampled
bench on the extracted core, in the README's results table.

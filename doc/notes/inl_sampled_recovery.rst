Ramp error at the sampling instants
===================================

The inl_sampled bench (benches/inl_sampled.tcl) switches 2 pF onto OUT through a
kit transmission gate for 250 ns every 830 ns and clears it to VSS in between.
`signoff sim signoff/matramp.toml inl_sampled` on the schematic read 17.6 mV of
INL at tt, 46.4 mV at ss_cold and 7.4 mV at ff_hot, against 120 uV.

A short script outside the project read the held node of those runs (the steps
between successive samples, and the held node through one acquisition near
0.9 V):

- At tt the step between samples is 16.65 mV and constant to 0.1% up to 0.87 V.
  Above that it grows to 17.2 mV, and above 1.1 V it swings between 13 and 46 mV.
  At ss_cold it is constant to 0.69 V and then swings between 6.5 and 26.5 mV.
- Within an acquisition near 0.9 V at tt, OUT falls to 0.48 V when the gate
  closes, overshoots to 1.11 V about 120 ns later, and is still falling by
  0.3 mV per ns when the gate opens. At ss_cold OUT reaches 0.906 V after 170 ns
  and then sags by 4.5 mV before the gate opens.

So the error is not charge lost once per sample, which would only change the
slope and fit out: OUT has not settled when the gate opens, and how far it is
off depends on how far it fell, which grows with OUT. The charge sharing moves
the summing node with OUT through Cf, the first stage of the op-amp saturates and
the output stage slews and rings. A class-A output stage biased at a few uA
cannot return 2 pF by 0.5 to 1.3 V within 250 ns and settle to 0.1 mV.

The cure lies in the output stage or in the load it sees: an output stage that
sources the 2.6 pC of a full-scale acquisition within about 50 ns and recovers
without overshoot, or a start voltage and acquisition time that the ADC can
offer. The second is to be agreed with the ADC, so the row stays open and
stands in signoff/pending with these figures. No circuit change has been tried
on this row yet.

That bench and its figures belong to the first version. The output network,
the class-AB op-amp and the sum capacitor that followed, with each attempt and
its figures, are in the note on sampling kicks and the summing node; the bench
now drives a bootstrapped sampler.

Comparator kick on OUT under supply ripple
==========================================

The supply rejection bench (benches/psrr.tcl) read 1.82 mV at tt against the
specification's 1.6 mV. With CMPEN held low the same two runs differed by only
0.56 mV. The rest came from the charge that each input plate hands back to OUT
when the input switch closes, about 20 ns after CLK falls.

Two parts of that charge moved with VDD. The gates were held at VDD while the
inputs were sampled and were reset to VDD while the plates were joined, so every
clock the plate returned 50 fF times the change of VDD between the release and
the reset of the gates. This part was 1.3 mV even at tap 9, where OUT and cref
are close. Clearing the gates to VSS and lifting them with the shift caps removed
it, but the peak stayed at 1.9 mV at tap 23. There the joined plates sit halfway
between OUT and cref, so the plate on OUT returned a glitch of 15 mV that rose in
under 1 ns, and the phase chain moved it by 0.1 ns for 6 mV of supply. A 100 kohm res_high_po in
series with each input now spreads the glitch over about 15 ns, and the bench
reads 0.63 mV at tt.

Two other cures were tried on a 20 us copy of the psrr deck at tt. Input switches
of L = 2 um slowed the glitch as well, but their own channel charge gave a 1 mV
step within 0.3 ns at every reconnection. Moving the anchor caps from the plates
onto a node shared through the join switches cut the glitch to a third. That node
keeps its charge from one decision to the next, though, and after start-up it
kicked cref by several mV for the first clocks, which failed the alternating
1 mV decisions at tap 9 in benches/comparator.sp at ss_cold.

Extracted MIM capacitors read high
==================================

Magic's sky130 extraction counts the m4 strap of a cap_mim_m3_1 top plate over
m3 as more capacitance in parallel with the MIM device, at about the MIM's own
density where it lies over the device. For the eight 24.82 um units of
matramp_cap it adds 0.485 pF between the plates: 10.46, 11.69 and 9.30 pF at tt,
ss_cold and ff_hot on the extracted cell, against 9.98, 11.21 and 8.81 pF on the
schematic (matramp_cap configuration, cap bench). Magic's own technology file
says that the MIM layers were placed out of order on purpose. The capm layer
lies between the strap and the bottom plate, so in silicon the strap sees the
bottom plate through it only at its fringe.

The matramp_cap row (at most 11.3 pF at ss_cold) therefore fails on the
extracted cell and stands in signoff/pending as a tool row. The schematic's
figures stand in for it. Every integrator bench that simulates the extracted
capacitor sees Cf about 4.8% high, which moves each duration at a fixed code up
by the same amount. The trim range was centred with that extra capacitance
in, so it errs towards the slow side.

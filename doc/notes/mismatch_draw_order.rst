Mismatch draws and the order of instances
=========================================

ngspice evaluates the kit's AGAUSS terms once for each device as it expands the
netlist, in the order of the deck, from the seed that signoff sets for the
sample. A cell therefore carries the same mismatch in two decks only when every
device that draws before it is the same in both.

This was checked on the trim search's deck (bias, sink and Cf) at tt, mismatch
sample 2. The sink current at code 32 read 208.31 nA. With one kit nfet placed
ahead of the bias it read 207.84 nA, and with the same nfet placed after the
capacitor it read 208.31 nA again. Nesting the bias and the sink in two levels
of subcircuits, in the same order, also gave 208.31 nA, so the expansion is
depth first.

matramp_analog expands the ladder, the comparator and the bias ahead of the
integrator, whose first instance is the sink, and bench::trim_search places
the ladder, the comparator, the bias and the sink first in that order (the
ladder and comparator were moved to the head so that the model bench can
simulate them alone with the block's draws). A deck that places matramp_analog
ahead of every other kit device therefore simulates the bias and sink whose
currents the trim search measured. The top and model benches do so. The inl,
psrr, settle and inl_sampled benches first placed the drivers of bench::digital
and bench::clock ahead of it, so their trim code was picked for other draws
than the ones they simulated; they now place the block (bench::dut) first too.

The size of the effect was read on a ramp at code 32 at tt, sample 1, at
reltol 1e-3, before the ladder and comparator were moved to the head:

===============================================  ===========
deck                                             duration
===============================================  ===========
from the trim search's current and Cf, with the
op-amp's finite gain                             48.678 us
matramp_analog placed first                      48.700 us
22 driver transistors placed ahead of it         49.598 us
===============================================  ===========

With the drivers ahead, the ramps of those four benches still covered the fit
window, but their durations could be off the 50 us target by the bias chain's
mismatch. They run at the nominal corners alone, so no row of the whole run
moved; the block now leads their decks as well.

After the change the inl bench was run at tt with two mismatch samples (signoff
sim with --samples 2). Its fitted slope read 0.019869 and 0.019890 V/us against
the 0.01988 and 0.0199 V/us of the trim search in the same runs, the same 0.05%
below as in the nominal run (0.019921 against 0.01993 V/us).

ngspice settings of signoff in runs by hand
===========================================

A comparator deck copied from a signoff run folder and run by hand found an
offset of +6.1 mV at the low tap for tt, sample 1, where the same deck under
signoff had found -4.0 mV. signoff points SPICE_USERINIT_DIR at a .spiceinit of
its own (ngbehavior=hsa among other settings), and ngspice then parses the
kit's models another way and draws another mismatch for the same seed.

Every check by hand of the model bench (the sum of the sink groups, the
comparator alone against the whole block) was therefore repeated with
SPICE_USERINIT_DIR set to the spice folder of a signoff run, and the note on
the model's block parameters gives only those figures. The draw order and the
agreement of the two comparator searches held in both settings.

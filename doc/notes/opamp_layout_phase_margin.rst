Phase margin of the drawn op-amp
================================

The wiring of the drawn matramp_opamp loads the first stage's nodes and costs
the loop a few degrees of phase margin. With the op-amp's layout key added to
the project's configuration, the stability bench reads as follows (the reset
loop is the worse one at every corner).

=========  ==================  ==================
corner     schematic           extracted layout
=========  ==================  ==================
tt         75.1 deg            71.0 deg
ss_cold    73.2 deg            71.1 deg
ff_hot     68.6 deg            65.2 deg
=========  ==================  ==================

The devices of the layout cost nothing, since the ff_hot run reads 68.9 deg
once every wiring capacitance is taken out of the extracted cell. Taking it out
node by node shows where the loss comes from.

==================================================  ======================
wiring capacitance taken out of the extracted cell  phase margin at ff_hot
==================================================  ======================
none                                                65.2 deg
o1 (33 fF)                                          66.7 deg
f1 and f2 (34 and 44 fF)                            67.1 deg
x1 (16 fF)                                          66.7 deg
tail (91 fF, half of it the well on tail)           65.9 deg
all                                                 68.9 deg
==================================================  ======================

The first layout ran the f1 and f2 tracks side by side under the sink rows, in
the cascode channel and between the rows of the input quad, with their trunks
next to each other. The two folding nodes shared 11.9 fF, which a differential
signal sees about twice, and the x1 and o1 tracks to the mirror shared 4.6 fF.
With the compensation of that time (CC of 13 um with RZ, CCP of 22 um with RZP
to pg) the ff_hot run read 50.7 deg against the 55 deg limit. Each of those
pairs of tracks now has a quiet net between them (pa, vbp, kr or tail), the nb
trunk runs between the f1 and f2 trunks, and the mirror's o1 track lies a track
away from x1. The couplings fell to 5.0 fF and 2.3 fF, which was worth 0.8 deg
then and 0.6 deg with the present compensation.

The schematic overstates the margin by 2 to 4 deg, so any retuning of CC and
RZ is to be checked on the extracted cell.

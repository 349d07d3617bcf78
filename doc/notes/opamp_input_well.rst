Well of the op-amp input pair
=============================

In a supply-rejection run like that of the opamp bench, at tt with PBIAS from the
replica diode, an early matramp_opamp with the n-well of its lvt input pair on VDD
moved OUT by 2.0 mV for 50 mV at 1 MHz, against 0.8 mV allowed. The gate-to-well
capacitance of the INN device, about 0.4 pF for a 20 um by 8 um device in moderate
inversion, couples the supply into sum, and the integrator puts that charge on Cf.
With the well on the tail node the same run gave 0.03 mV. The opamp bench, whose
PBIAS comes from matramp_bias, now reads 0.36 mV at tt and 0.65 mV at ff_hot.

The well on tail costs headroom at ff_hot, where the pair loses its body effect
and its drains sat within 0.3 V of the tail. The first stage therefore drives the
lvt M6 of the second stage, whose gate sits near 0.39 V at ff_hot, and the output
stage is cascoded to win back the gain.

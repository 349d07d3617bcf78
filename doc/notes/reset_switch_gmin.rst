Junction leakage under the default gmin
=======================================

A first leakage run of matramp_reset_switch read 0.8 to 1.6 pA into SUM at every
corner, ss_cold at -40 C included. That was ngspice's default gmin of 1e-12 S
across each junction with SUM at 0.4 V, not leakage. The bench sets gmin to 1e-15
S and reads 0.34 pA at ff_hot and 0.04 pA at tt.

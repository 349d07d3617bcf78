Miller capacitor on the PMOS gate
=================================

A second Miller capacitor from core to the output PMOS's gate pg makes the PMOS
answer a sampling kick at once rather than through the floating class-AB pair.
With it, an ac run of the integrator (all cells on one VDD with 1 V ac, read at
1 MHz and scaled to 50 mV) put 4.8 mV on core, and the psrr bench read 5.2 mV at
tt against 1.6 mV.

The bias stacks make pg follow VDD, which keeps the PMOS's source-gate voltage
steady. The capacitor to a quiet core holds pg back at 1 MHz instead, so the
supply reaches the PMOS's current. Decoupling the bias lines did not help (4.7 mV).
Without the capacitor the same run reads 0.50 mV at 1 MHz and 1.9 mV at 10 MHz.
The remaining Miller capacitor on o1 was enlarged to 26 um and its zero resistor
doubled to keep 69 degrees or more in both loops, and the sum capacitor (see the
note on the summing node under a sampling kick) takes the dip that the slower
PMOS now leaves on core.

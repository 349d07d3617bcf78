Open-loop gain read with a moving common mode
=============================================

The opamp bench at tt first drove the AC test signal into INP and read the gain as
v(out) / (v(inp) - v(sum)). It gave 49.9 dB at every output level. Both inputs
then carried the full test signal, and the common-mode gain of the first stage
(the input devices' finite output resistance into the high-impedance node o1)
swamped the differential term. The signal is now injected in series between OUT
and the bottom plate of Cf, so the inputs stay at the virtual ground and the same
ratio reads 104 to 109 dB.

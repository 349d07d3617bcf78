Ladder tap switches and settling
================================

With pfet_01v8 (W = 2 um, L = 0.5 um) passing tap 23, cref took 5.0 us to settle
to 0.1 mV after the change from tap 9 at ss_cold in benches/ladder.sp. The PMOS
has only 1.15 V of source-gate voltage there and measured 190 kOhm. The tap
switches now use pfet_01v8_lvt (W = 2 um, L = 0.35 um, about 5 kOhm), and the
change settles in 0.33 us.

The return to tap 9 is limited by the ladder itself. Tap 9 sees 94 kOhm with
25 kOhm segments, and cref carries 1 pF, the comparator's sampling plates and
the distributed capacitance of the string to the substrate, so the settling took
1.96 us at tt. The segments are 12.5 kOhm, which doubles the ladder current to
4 uA from VREF and brings the settling to 0.95 us at tt and 1.21 us at ss_cold.
Matching is kept by the width of 2.85 um.

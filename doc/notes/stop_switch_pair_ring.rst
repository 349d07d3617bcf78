Guard rings of the follower's input pair
========================================

M1 and M2 of the follower in matramp_stop_switch are placed side by side in
one well on the tail node, and their generated guard rings overlap on the side
between them. The first layout script asked the generator for metal 1 on the
bottom and both vertical sides of each ring, so that the tail wire could land
on a ring side. The side and bottom pieces of metal 1 meet at the ring corners
in slivers under 0.14 um wide (8 m1.1 and 1 m1.2 errors in the KLayout deck,
4 met1.1 and 4 met1.2 in Magic's full rules).

With metal 1 on the bottom side alone the corners are clean, but each ring's
bottom metal 1 ends 0.05 um short of the shared side, which left one m1.2 error
in KLayout and six met1.2 in Magic. The script now bridges that gap with a
0.24 um piece of metal 1, and the tail wire lands on the source of M2 instead
of the ring. Neither deck reports an error.

Restart step of the stop switch
===============================

The stop_switch bench holds sum at 0.40 V and steps vg by 10 mV while the sink
is stopped, to show the follower's loop. The step used to stay on through the
restart at 15 us, so the sink node came back from a dump node 10 mV above sum
and the restart step read 111 uV at tt and 609 uV at ff_hot. Most of that was the
bench's own step. vg now returns to 0.40 V at 12.5 us, before the restart.

With vg equal to sum, `signoff sim signoff/matramp.toml stop_switch` on the
schematic reads a restart step of -176 uV at tt, -107 uV at ss_cold and +339 uV
at ff_hot, against the plan's 20 uV. The follower holds the dump node 7.7 mV
below vg at tt, 5.6 mV below at ss_cold and 6.2 mV above at ff_hot. The stopped
sink's output node, about 0.2 pF, carries that difference into sum when the sink
is switched back. The follower's offset is the cause, and the miss stands in
signoff/pending. No fix has been tried yet.

The same runs show no overshoot of the dump node on the 10 mV step at any of
the three corners, and a follower current of 2.01 uA at tt, 1.92 uA at ss_cold
and 2.23 uA at ff_hot, against the plan's 2 uA.

The logic now lowers STOP one clock after RESET rises, so that the sink node
rejoins sum through a closed reset switch, which absorbs the difference. The
reworked stop_switch bench runs a ramp, a stop of a few microseconds, that reset
and the next ramp, against a second integrator in the same deck that never
stops. Three microseconds after the release, core differs by -2.8 uV at tt,
-3.1 uV at ss_cold and -20.2 uV at ff_hot (signoff sim, drawn stop switch and
reset switch). The ff_hot figure is 0.2 uV over the plan's 20 uV. It is a fixed
offset of the start level, which the specification leaves untrimmed, and it
stays listed as a budget miss. The follower draws 2.02, 1.93 and 2.23 uA, within
its 2.5 uA.

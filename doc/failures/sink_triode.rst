Degenerated follower sinks in triode
====================================

The first degenerated sinks were 80 um / 0.5 um on 67 ohm of rppd, mirrored from a
reference with 20 times the resistance. At slow_cold the output sat at 0.36 V, the
degeneration took 0.13 V and the sink kept 0.23 V against a saturation voltage of 0.24 V.
The wide long device also put about 50 fF of drain capacitance on each output, and the gain
at slow_hot fell by 0.5 dB.

The sinks are now 115 um / 0.13 um on 20 ohm, mirrored from a 2.8 um reference on 41 times
the resistance. They keep at least 0.05 V over their saturation voltage at every corner,
which the row sink_saturation holds.

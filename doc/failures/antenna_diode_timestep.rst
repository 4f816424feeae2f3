Antenna diode and PD's edges
============================

With the kit's antenna diode on PD, the wake-up transient of pd_wake ran past signoff's 30
minute limit at tt, where it took under a minute before. ngspice stopped a copy of the run on a
time step too small at the diode's internal node (d1#internal of the dantenna's area diode)
right after PD's 1 ns falling edge, and the sign-off run, which goes on after such a stop, crept
through the rest. The diode alone in a small deck did the same with the testbench's truncation
error (trtol=1), and went through with an edge of 2 ns or more.

The diode is drawn at 1.56 um square, twice the kit's least side, and PD's edges in pd_wake and
pd_tone take 10 ns. At the kit's least size the diode still stopped the run at slow_hot with
10 ns edges. The power-down and
wake-up times are read from PD's crossing of half VDD, so the longer edge moves neither row's
start.

With the corner tt_hot_low added, the wake-up transient stalled again at the same node at 85 C
(tt and ff at 1.08 V, ss at 1.32 V), whatever PD's edge (5, 10, 11 or 20 ns, or a smooth one)
or a 100 ohm driver, as long as the testbench tightened the truncation error (trtol=1), which it
did for ten steps a period in the bursts. With the default truncation error the same deck ran
at all eight corners tried. Each burst's source now has a corner every tenth of a period, which
gives the ten steps a period, and the tighter truncation error is gone. The wake-up time at tt
is unchanged (0.80 us), and the settled burst reads 17.20 mV against 16.80 mV before.


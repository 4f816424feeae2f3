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
10 ns edges. With both, pd_wake takes under a minute at each locked corner. The power-down and
wake-up times are read from PD's crossing of half VDD, so the longer edge moves neither row's
start.

Common-gate drain capacitance
=============================

The plan ran the common-gate device at gm/ID 13 to 16 and held CP under 60 fF. On
sg13_lv_nmos at L = 0.13 um the gate-drain overlap is about 0.46 fF/um and the drain
junction about 0.18 fF/um (gm/ID tables, tt). At gm/ID 14 the device needs about 190 um for
1.35 mA, which puts some 120 fF on CP by itself and the CP pole near 4 GHz.

The device now runs at 13 uA/um (gm/ID 11.4 with 0.3 V of source bias), 110 um wide, and
gives about 70 fF. With the follower input, the routes and the load, CP carries about
125 fF, and each core output lags by 44 degrees at 5 GHz. The higher current density is
bounded by the headroom of the common-gate gate at slow_cold.

This is why the gain at slow_hot (12.5 dB) and the noise figure there (6.5 dB) miss their
rows. Both stay open in signoff/pending.

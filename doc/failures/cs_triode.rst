Common-source device in triode
==============================

At 100 um and 5 mA the common-source device ran at 50 uA/um with a saturation voltage of
0.26 V, while the cascode held its drain at 0.21 V. Its gm fell and CN came out 1.9 dB below
CP at tt. The device is now 160 um wide at 23 uA/um, and the ac testbench prints its
Vds - Vdsat as the row cs_drain_margin. The margin is 0.05 V at tt and -4 mV at slow_hot,
which stays open in signoff/pending.

Common-source device in triode
==============================

At 100 um and 5 mA the common-source device ran at 50 uA/um with a saturation voltage of
0.26 V, while the cascode held its drain at 0.21 V. Its gm fell and CN came out 1.9 dB below
CP at tt. The device was made 160 um wide at 23 uA/um, and the ac testbench prints its
Vds - Vdsat as the row cs_drain_margin.

At slow_hot the margin was still -4 mV, because the cascode gate was the common-gate gate
node. The device is now 189 um, at 17 uA/um at tt, and the cascode gate has a bias of its own
that holds X at the drop of an rppd under a replica of M_CAS. The margin is 0.013 V at
slow_hot on the extracted macro (0.022 V before M_CS took 6 % more current for the noise
figure under mismatch; failure note, noise figure at tt over its row under mismatch).

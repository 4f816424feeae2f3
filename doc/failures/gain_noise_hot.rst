Gain and noise figure at 85 C with typical passives
===================================================

The gain and the noise figure missed their rows at 85 C on typical and fast devices with
typical passives (12.67 dB and 6.59 dB at tt, 1.08 V, 85 C), and at 1.08 V and 27 C (13.76
dB and 5.62 dB at tt), while the datasheet listed them at slow_hot only. No run had looked
there. The locked corners pair 85 C only with slow devices at 1.08 V and the lowest load
resistance, and the crossings paired it only with fast devices and the lowest resistance,
without the noise testbench.

The cause is the fixed bias current: each stage's current holds over temperature while its gm
falls, which costs about 1.5 dB of gain from 0 to 85 C, and the circuit's noise rises with its
absolute temperature against the 290 K source. The chain's configuration now judges every row
at tt_hot_low (tt, 1.08 V, 85 C, typical passives), and ``make crossings`` runs tt, ss and ff
at both supply and temperature ends and at 1.08 V and 27 C, noise included. Three attempts at
the rows (corner record, gain and noise figure over temperature and supply) each broke S11 or
a drain margin, so the misses stay listed in signoff/pending with their figures. The same run
showed M_CG's drain margin short at tt_hot_low (0.148 V against 0.17 V).

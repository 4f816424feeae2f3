Replica feed out of saturation
==============================

The PMOS mirror outputs were first 24 um / 1 um at 100 uA, with a saturation voltage of
0.18 V. At slow_cold the common-gate gate sits 0.15 V below VDD, and the output feeding the
replica lost 12 % of its current.

The outputs were then made 160 um / 0.5 um at 0.6 uA/um, in weak inversion, which still left
15 mV of margin at slow_cold. The common-gate gate now sits 0.218 V below VDD at slow_cold
(M_CG at L = 0.22 um, RFIN near 0.27 V), the outputs are 320 um / 1 um, and the margin is
0.096 V there.

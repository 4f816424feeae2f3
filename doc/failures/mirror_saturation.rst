Replica feed out of saturation
==============================

The PMOS mirror outputs were first 24 um / 1 um at 100 uA, with a saturation voltage of
0.18 V. At slow_cold the common-gate gate sits 0.15 V below VDD, and the output feeding the
replica lost 12 % of its current. The outputs are now 160 um / 0.5 um at 0.6 uA/um (gm/ID 18.6
at ss and 0 C), in weak inversion. The margin at slow_cold is still only 15 mV and the output
gives 90 uA, so the row gcg_mirror_saturation stays open in signoff/pending.

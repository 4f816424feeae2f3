Common-gate gate following the input
====================================

When the cascode gate was first given its own bias, the common-gate gate IBCG and the
cascode gate were decoupled to VSS apart, each by a 2.4 pF MIM. CP fell by 1 dB at 1 GHz
(tt), although no operating point had moved. An ac probe showed the common-gate gate
carrying 10 % of v(RFIN) in phase: M_CG's gate-drain overlap (46 fF) is driven by CP, four
times the input, and its gate-source capacitance by RFIN, and 2.4 pF does not hold the gate
still against them. In the first cut the same node also took M_CAS's overlap from CN, which
swings in antiphase, so the two currents cancelled.

The two gates are now joined for AC by a 2.4 pF MIM (xctie) with their DC levels apart, and
the joined node is decoupled by 0.6 pF. The ac testbench prints the share of v(RFIN) on the
joined gates as cg_gate_ratio.

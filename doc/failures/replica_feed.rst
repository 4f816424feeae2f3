Unfed common-gate replica
=========================

In the first netlist the common-gate replica diode sat on an internal node named for the
gate, and the IBCG port went nowhere. The first operating point showed every core current
near zero, with IBCG at VDD. The replica's gate and drain are now the IBCG port itself.

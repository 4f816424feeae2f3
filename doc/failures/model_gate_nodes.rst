Model with held gates and a bare buffer input
=============================================

The first cut of the model wrote each path as a closed-form gain with the CG and cascode gates
at AC ground and the buffer's input as its coupling plate alone. At tt it read the chain 0.57
dB under the transistors at 3.5 GHz, with the imbalance 0.7 dB off. The core testbench showed
why. The two gates move at 0.16 and 0.30 of v(in), so the CG path read 9 % low and the
cascode's gain was split wrongly from M_CS's. The buffer's input also carries its 20 fF route,
which the plate alone missed, and PSP's cdg in saturation is many times cgd, which a
two-terminal capacitor cannot carry.

The model became the nodal equations of the chain, with the gate nodes, the bias lines' own
admittance, each device's whole charge matrix and a fitted shunt at every node, the buffer's
input included. It then read within 0.015 dB at every corner.

The ngspice noise analysis in the model's chain deck also failed at first, because a save
list left it no vectors (as in the sp testbench). The deck has no save list.

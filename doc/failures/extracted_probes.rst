Device probes on the extracted core
===================================

The ac testbench read the saturation voltages of M_CG and M_CS from the schematic's devices
(``@n.xdut.xcore.xmcg.nsg13_lv_nmos[vdss]``). Once the chain ran on the extracted core,
every ac run stopped with an ngspice error, because the extracted netlist renames the
devices and splits them finger by finger. The testbench now holds a one-finger copy of each
device outside the chain, its terminals driven by voltage-controlled sources from the real
nodes, and reads the saturation voltages from the copies. On the schematic the margins are
unchanged to the microvolt.

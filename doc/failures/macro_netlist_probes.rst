The macro's netlist kept its hierarchy
======================================

The first netlist that ``make macro`` wrote for the macro's configuration held each leaf's
extracted subcircuit under the top level of ip/satbalun.sp. DRC, the LEF check and the
extraction check passed, but the ac testbench stopped at tt on a singular matrix at
``xdut.xbias_pgate``: signoff takes a cell's own netlist to be flat and renames the
testbenches' probes as it names the inner nets of a flat netlist (``xdut.xbias.pgate`` becomes
``xdut.xbias_pgate``), so each probe's source drove a new, floating node.

The netlist is now written flat, every leaf expanded under the top level with its inner nets
and devices named INSTANCE_NAME (``xcore_x``), and the gain row reads 14.51 dB at tt on it.

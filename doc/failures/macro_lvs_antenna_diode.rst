Antenna diode in the macro's stand-in LVS
=========================================

With the antenna diode on PD the bias block passed signoff's LVS, but the kit's KLayout deck
on the whole macro reported a mismatch on PD and VSS: the deck extracted a dantenna that the
schematic written for it did not hold. The deck's form of the schematic wrote only the
isolbox as a diode and passed the dantenna on as a subcircuit, which the deck does not read.

The deck form now writes the dantenna as a diode between VSS and PD, as it writes the isolbox,
and the macro matches.

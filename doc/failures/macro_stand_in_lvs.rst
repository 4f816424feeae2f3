The kit's LVS deck on the whole macro
=====================================

The first run of the kit's KLayout LVS deck on the macro, in the deep mode that checks the
buffer, did not match. The deck took the ntap1 ties of the clamp and the bias block for
devices (it reads a tie by its ``well`` text, as it reads a ptap1 by ``sub!``), it extracted
the core's shorted dummy load units and the bias block's dummy mirror units, which no
schematic holds, and it placed the two isolboxes in the top cell instead of the buffer, so the
buffer's subcircuit could not match its schematic.

``layout/macro_deck.py`` now gives the deck a copy of the macro with both tie texts taken out,
so that every tie is a wire, runs it flat, and adds the core's four dummy units to the deck's
schematic. With the ntap1 ties as wires the bias block's dummies have every terminal on VDD and
the deck drops them, so they are not added. The next run matched.

Stale verdict in the buffer's LVS stand-in
==========================================

A trial of the buffer with a 3.63 um sink reference, wider than the sinks' 2.8 um fingers,
was drawn with the reference's source strip under the M1 line that joins the sink gates, so
that IBBUF was shorted to SR. ``python3 layout/buffer_deck.py`` still reported a match and
stopped only later, when the extracted netlist held a transistor that the schematic does not hold.
KLayout appends to the deck's log (deck.log) in the run folder, and the kit's run_lvs.py
takes the first verdict it finds there, which was the match of the run before. Its summary
read "Status PASS" with one error listed.

layout/buffer_deck.py now empties the run folder before each run and also reads the deck's
own log, which must hold the match and no mismatch. The macro's check runs through the same
function. The same layout then failed at once,
and the buffer as built still passes. The reference in layout/buffer.py must keep the
sinks' finger width, because the gate line is drawn at the height of the sinks' gates.

Touching shapes in the supply check
===================================

The first run of the supply check on the macro stopped on the VSS path to the buffer: the
TopMetal1 shape at the macro's pin did not reach the buffer's pin. The bus under the buffer
and the strip into the buffer's pin were drawn edge to edge, and gdstk's union of the whole
layer kept the two apart, although the same two rectangles alone merge into one. Silicon and
every extraction take them as one conductor.

The check now grows each metal's shapes by 1 nm, joins them and shrinks them back, which
merges shapes that only touch and moves no edge, and the macro's wiring overlaps each leaf's
pin instead of meeting it at its edge.

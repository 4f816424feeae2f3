Supply via arrays
=================

The first via fields of the buffer's supply failed V1.b1 to V4.b1 and M2.c1. An array of more
than 3 by 3 cuts on Via1 to Via4 needs 0.29 um between cuts in one direction, where the
layout helpers drew 0.22 um both ways.

``draw.supply_stack`` draws every supply array at 0.29 um across and 0.22 um up, TopVia1 at
0.42 um and TopVia2 at 1.06 um, each with its metals' enclosures, and the leaves draw their
fields with it. A field whose width is off the 10 nm grid still gets some 0.285 um spaces, since
each cut is snapped on its own, so the fields are drawn on the grid.

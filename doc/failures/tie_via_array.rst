Via array on the routes' substrate tie
======================================

The first DRC run of the wiring leaf found 26 errors each of V1.b1 to V4.b1 and 16 of V1.c1
at its ptap1 tie. The tie's via stack filled the whole 2 um tie, a 4 by 4 array of each via,
and an array of more than 3 by 3 needs wider spacing, while the outer vias sat at the edge of
the tie's Metal1.

The stack now covers the middle 1.2 um of the tie, 3 by 3 vias with 0.4 um of Metal1 around
them, and the leaf passes DRC.

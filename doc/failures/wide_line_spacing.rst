Space beside wide metal lines
=============================

Cause: the kit's KLayout deck, which signoff's DRC runs, checks the rules of the space beside
wide lines (M1.e, M1.f, Mn.e and Mn.f) by measuring each metal against its own wide part. That
reports a narrow line beside a wide one, but not two lines that are both wide, so such a pair
passes signoff's DRC while it breaks the rule.

Fix: where two wide lines of the core face each other, they keep the rule's space. The Metal1
link bridges of R_CG (1.7 um) keep 0.22 um from the load heads and the VDD field under them, the
IBCS and IBCAS lanes on Metal4 (0.4 um each) keep 0.24 um, and the VSS Metal5 floor keeps 0.24 um
under the VDD Metal5 field. ``make spacing`` (``layout/wide_spacing.py``) measures the four rules
with the kit's values over each built leaf and the macro, and ``make check`` fails on any space
under them.

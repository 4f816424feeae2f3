TopMetal1 wider than 30 um
==========================

The first drawing of the bias block's VDD put one TopMetal1 plate of about 60 um over the
mirror, and the kit's maximal deck failed it on Slt.c.TM1: metal wider than 30 um in both
directions needs slits. The same rule bounds every supply plate of the macro.

The bias block's VDD is four TopMetal1 columns 25 um wide and 2 um apart, joined by a spine.
The macro's VDD strap beside the buffer is 28 um wide, it meets the gap between the core and the
bias block only over a 16 um join, and the VSS riser is 29.5 um wide.

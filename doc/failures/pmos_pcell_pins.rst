PMOS PCell drawn twice over its first finger
============================================

The clamp's PMOS stopped the layout build with "expected 8 fingers, found 9 gates and 11
strips". The kit's pmos PCell draws the pins of its first finger again on the drawing layers,
so the first gate and its two Metal1 strips appeared twice among the shapes that the MOS
wiring helper counts. The helper now counts each shape once. The balun core, which has only
NMOS devices, draws the same geometry as before.

Lone rhigh noise check read low
===============================

The noise testbench first took the lone resistors' noise from 1 to 3 GHz, and a 33 kohm
rhigh gave 0.905 of 4kTR. The resistor's own body capacitance forms a pole near 1 GHz with
its resistance, so the output noise rolls off there, which is not a missing noise source.
The check now reads 10 to 100 MHz, where both resistors give 1.000 of 4kTR.

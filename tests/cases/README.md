# Test cases

The raw files in this folder are generated, never edited by hand. `generate.sh` remakes `rc_lowpass.raw` and `tee_3port.raw` by running `ngspice -b` on the deck of the same name (`rc_lowpass.sp`, `tee_3port.sp`), and both are committed so that the tests need no simulator.

| deck | analyses | known answer |
| --- | --- | --- |
| `rc_lowpass.sp` | AC from 10 kHz to 100 MHz, then a 3 us transient of a 1 MHz, 1 V sine | corner at 1 MHz (1 kohm, 159.155 pF) |
| `tee_3port.sp` | S-parameters from 100 MHz to 1 GHz, three 51 ohm ports | resistive tee with a 100 ohm, 2 pF shunt leg, S follows from its Z-matrix |

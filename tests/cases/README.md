# Test cases

The raw files in this folder are generated, never edited by hand. `generate.sh` remakes each of them by running `ngspice -b` on the deck of the same name, and they are committed so that the tests need no simulator.

| deck | analyses | known answer |
| --- | --- | --- |
| `rc_lowpass.sp` | AC from 10 kHz to 100 MHz, then a 3 us transient of a 1 MHz, 1 V sine | corner at 1 MHz (1 kohm, 159.155 pF) |
| `tee_3port.sp` | S-parameters from 100 MHz to 1 GHz, three 51 ohm ports | resistive tee with a 100 ohm, 2 pF shunt leg, S follows from its Z-matrix |
| `pad_noise.sp` | noise from 1 to 5 GHz at 85 C, source resistor noiseless | 20 ohm series and 100 ohm shunt pad behind 51 ohm and 2 pF, F = 1 + (T / 290 K) (R1 / Rs + \|Rs + R1 + jX\|^2 / (R2 Rs)) with X of the 2 pF |

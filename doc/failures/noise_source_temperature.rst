Noise figure source at 317 K
============================

The sensor model first held its source resistor at 290 K through an instance temperature
(temp=16.85). ngspice-45 makes a resistor with an instance temperature T as noisy as one at
T + 27 C, so the source made noise at 317 K. Its share of the input-referred noise was 1.093
of 4kT0R and every noise figure read 0.093 of F too high, which is 0.13 dB at tt (5.10 dB
for 4.97 dB) and 0.09 dB at slow_hot (6.49 dB for 6.40 dB).

The source resistor is now noiseless (noisy=0), so the input-referred noise of .noise holds
the circuit's noise alone, and the noise testbench takes F = 1 + inoise^2 / (4 k T0 Rs) with
T0 = 290 K.

The row pad_nf_error covers the fault. The noise testbench drives a resistive pad (20 ohm in
series, 100 ohm to ground) from the same noiseless 51 ohm source, with its resistors at the
corner's temperature T. Its noise figure must lie within 0.05 dB of the closed form below,
where X is the reactance of the 20 pF coupling capacitor::

    F = 1 + (T / T0) (R1 / Rs + |Rs + R1 + jX|^2 / (R2 Rs))

At 3.5 GHz the pad reads 3.86 dB at tt and 4.32 dB at slow_hot, within 1e-6 dB of the formula
at every corner. With the old source and the old arithmetic it read 0.16 dB high at tt.

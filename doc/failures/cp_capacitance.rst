Common-gate drain capacitance
=============================

The plan ran the common-gate device at gm/ID 13 to 16 and held CP under 60 fF. On
sg13_lv_nmos at L = 0.13 um the gate-drain overlap is about 0.46 fF/um and the drain
junction about 0.18 fF/um (gm/ID tables, tt). At gm/ID 14 the device needs about 190 um for
1.35 mA, which puts some 120 fF on CP by itself and the CP pole near 4 GHz.

The device now runs at 14 uA/um and L = 0.22 um, 112.5 um wide. The longer gate lowers the
threshold by about 50 mV at the same current density, which pays for the headroom of the
common-gate gate at slow_cold, and costs little drain capacitance per unit of gm. With the
follower input, the coupling plate and the drawn wiring (18 fF, 10 fF of it to IN inside the
device's own strips), each core output lags by about 60 degrees at 5 GHz (cp_phase_5g_deg at tt from
``signoff run signoff/satbalun.toml``, extracted core).

This is why the gain at slow_hot (12.48 dB on the extracted core) misses its row. It stays
open in signoff/pending, and the corner record keeps the attempts.

# satbalun

satbalun is an inductorless wideband balun-LNA on IHP SG13G2. It takes the single-ended
signal of a magnetic tunnel junction spin torque oscillator, about -40 dBm from a source
that swings between 38 and 64 ohm, and gives a frequency-to-voltage converter (100 fF on
each input) a differential signal with at least 14 dB of voltage gain from 2 to 5 GHz. It
runs from 1.2 V and uses sg13_lv devices, rppd and rhigh resistors and MIM capacitors.

The core is the noise- and distortion-cancelling common-gate/common-source balun. The
common-gate device matches the input and its load feeds OUTP in phase with RFIN. The
common-source device, driven from the same node through a MIM capacitor and cascoded,
feeds OUTN inverted. With gm_CS R_CS equal to gm_CG R_CG the two outputs balance and the
common-gate device's channel noise cancels at the differential output.

```
 sensor      20 pF                satbalun
 38..64 ohm --||-- RFIN --+-- clamp
                          +-- balun_core --CP--> buffer --> OUTP --| 100 fF
                          |   (CG, CS + cascode)  --CN-->        --> OUTN --| 100 fF
 IREF 100 uA ---------------- bias --> IBCG, IBCS (core replicas), IBBUF (follower sinks)
```

## Results at the typical corner

The balun core extracted from its layout and the other blocks from their schematics, tt,
1.2 V, 27 C. Every figure comes from `signoff sim signoff/satbalun.toml BENCH --corner tt`
with the bench named in the table (the imbalance and phase rows from its 20 mismatch
samples).

| figure | value | limit | bench |
|---|---|---|---|
| voltage gain, worst 2 to 5 GHz, rsens 38, 51 and 64 ohm | 14.2 dB | 14 dB min | ac |
| voltage gain, worst 2 to 6 GHz (stretch) | 13.3 dB | 14 dB min | ac |
| S11, worst 2 to 5 GHz | -9.2 dB | -8 dB max | sp |
| noise figure, worst 2 to 5 GHz | 5.2 dB | 5.5 dB max | noise |
| gain imbalance, worst of 20 mismatch samples | 1.06 dB | 1 dB max | balance |
| phase error, worst of 20 mismatch samples | 7.0 deg | 10 deg max | balance |
| input 1 dB compression at 3.5 GHz | -8.8 dBm | -20 dBm min | p1db |
| stability factor K, 10 MHz to 30 GHz | 86 | above 1 | sp |
| power, supply and reference | 11.6 mW | 20 mW max | power |
| chain transient gain, -40 dBm swinging sensor at 3.5 GHz | 15.5 dB | 14 dB min | chain |
| chain output level, referred to 50 ohm | -25.2 dBm | -30 dBm min | chain |

Since the core was drawn the imbalance is missed at tt too, mostly because of the coupling
between CP and IN inside the common-gate device. At the slow and fast corners the gain,
noise figure, imbalance and some bias margins are not met yet. signoff/pending lists each
with its worst figure.

## Blocks

| file | subcircuit | ports |
|---|---|---|
| ip/satbalun.sp | satbalun | VDD VSS RFIN IREF OUTP OUTN |
| ip/clamp.sp | clamp | VDD VSS PAD |
| ip/balun_core.sp | balun_core | VDD VSS IN CP CN IBCS IBCG |
| ip/bias.sp | bias | VDD VSS IREF IBCS IBCG IBBUF |
| ip/buffer.sp | buffer | VDD VSS INP INN OUTP OUTN IBBUF |

The testbench supplies VDD, the 100 uA reference into IREF, the sensor with its 20 pF
coupling capacitor, and the 100 fF loads. The testbenches are plain ngspice decks in
benches/, with Python post scripts that use the measurement code in satbalun/.
satbalun/gmid.py builds the gm/ID tables that the devices are sized from.

## Use

| command | what it does |
|---|---|
| `make` | the whole chain in transient at tt, and its table of results |
| `make check` | the test command: pytest, the core's layout, then `signoff run` on every configuration in signoff/, then the open items |
| `make layout` | the balun core's GDS in build/layout, drawn by layout/balun_core.py |
| `make picture` | doc/layout.png from that GDS |
| `make gmid` | gm/ID, fT, current density and gds tables of sg13_lv_nmos and sg13_lv_pmos in build/gmid |
| `signoff sim signoff/satbalun.toml BENCH --corner tt` | one testbench at one corner |

The project needs ngspice, KLayout, the IHP SG13G2 PDK under $PDK_ROOT, Python 3 with the
packages of requirements.txt, and `signoff`, the sign-off tool that judges every row of the
specification over the corners. Its last line is the verdict. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the list of open items in
signoff/pending, and SIGNOFF FAIL or ERROR fails the check.

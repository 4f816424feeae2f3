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

Schematic with estimated wire loads, tt, 1.2 V, 27 C. Every figure comes from
`signoff sim signoff/satbalun.toml BENCH --corner tt` with the bench named in the table
(the imbalance and phase rows from its 20 mismatch samples).

| figure | value | limit | bench |
|---|---|---|---|
| voltage gain, worst 2 to 5 GHz, rsens 38, 51 and 64 ohm | 14.6 dB | 14 dB min | ac |
| voltage gain, worst 2 to 6 GHz (stretch) | 13.8 dB | 14 dB min | ac |
| S11, worst 2 to 5 GHz | -9.4 dB | -8 dB max | sp |
| noise figure, worst 2 to 5 GHz | 5.0 dB | 5.5 dB max | noise |
| gain imbalance, worst of 20 mismatch samples | 0.79 dB | 1 dB max | balance |
| phase error, worst of 20 mismatch samples | 6.2 deg | 10 deg max | balance |
| input 1 dB compression at 3.5 GHz | -8.9 dBm | -20 dBm min | p1db |
| stability factor K, 10 MHz to 30 GHz | 82 | above 1 | sp |
| power, supply and reference | 11.6 mW | 20 mW max | power |
| chain transient gain, -40 dBm swinging sensor at 3.5 GHz | 15.7 dB | 14 dB min | chain |
| chain output level, referred to 50 ohm | -25.0 dBm | -30 dBm min | chain |

At the slow and fast corners the gain, noise figure, imbalance and some bias margins are
not met yet. signoff/pending lists each with its worst figure.

## Blocks

| file | subcircuit | ports |
|---|---|---|
| ip/satbalun.sp | satbalun | VDD VSS RFIN IREF OUTP OUTN |
| ip/clamp.sp | clamp | VDD VSS PAD |
| ip/balun_core.sp | balun_core | VDD VSS IN CP CN IBCS IBCG |
| ip/bias.sp | bias | VDD VSS IREF IBCS IBCG IBBUF |
| ip/buffer.sp | buffer | VDD VSS INP INN OUTP OUTN IBBUF |

## Testbenches

The testbenches are plain ngspice decks in benches/, with Python post scripts that use the
measurement code in satbalun/. Every deck of the chain includes benches/testbench.sp, which
holds VDD, the 100 uA reference into IREF, the chip as xdut and the 100 fF loads, and adds
one sensor from benches/sensor.sp behind its 20 pF coupling capacitor. The AC sensor is a
Thevenin source whose resistor is noiseless, so that the noise figure is referred to 290 K
by the post script.

| bench | sensor | analyses | figures |
|---|---|---|---|
| ac | AC, rsens of 38, 51 and 64 ohm | operating point and AC, then both again at 0.9 of the corner's supply | gain, bias margins of M_CG, M_CS, M_CAS, the mirror and the sinks, phase budget, gain_supply_move_db |
| sp | none (ports behind 1 uF DC blocks, with a second copy on the AC sensor for its operating point) | S-parameters from 10 MHz to 31.7 GHz | S11, K, Sds21, operating-point shift |
| noise | AC, 51 ohm | noise of the chain, of lone rppd and rhigh resistors, and of a resistive pad on the same sensor | noise figure, resistor noise over 4kTR, pad noise figure error |
| balance | AC, 51 ohm | AC under mismatch | imbalance, phase error |
| p1db | stepped power at 3.5 GHz | transient | input 1 dB compression |
| power | AC, 51 ohm | transient of the idle chain | power and supply current |
| chain | swinging junction at 3.5 GHz | transient | gain and output level |
| loads | none (buffer and clamp alone) | AC at 3.5 GHz | input capacitance of the buffer and the clamp |

satbalun/gmid.py builds the gm/ID tables that the devices are sized from.

## Use

| command | what it does |
|---|---|
| `make` | the whole chain in transient at tt, and its table of results |
| `make check` | the test command: pytest, then `signoff run` on every configuration in signoff/, then the open items |
| `make gmid` | gm/ID, fT, current density and gds tables of sg13_lv_nmos and sg13_lv_pmos in build/gmid |
| `signoff sim signoff/satbalun.toml BENCH --corner tt` | one testbench at one corner |

The project needs ngspice, the IHP SG13G2 PDK under $PDK_ROOT, Python 3 with the packages
of requirements.txt, and `signoff`, the sign-off tool that judges every row of the
specification over the corners. Its last line is the verdict. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the list of open items in
signoff/pending, and SIGNOFF FAIL or ERROR fails the check.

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
 IREF 100 uA ---------------- bias --> IBCG, IBCS, IBCAS (core replicas), IBBUF (follower sinks)

 model: op of the chain -> buffer, core, clamp, bias alone -> fitted nodal equations
        -> gain, NF, imbalance, phase, compression, beside the chain on transistors
```

The common-gate gate and the cascode gate have biases of their own, set by replicas fed from
the bias block, and are joined for AC by a MIM. The followers sit in isolboxes with their
bodies at their sources.

## Results

doc/datasheet.rst is the datasheet: pinout, operating conditions, every row at every corner
with its source, and the main curves. The balun core is extracted from its layout (capacitance only) and the other blocks are
simulated from their schematics with estimated route loads. Every figure comes from
`signoff run signoff/satbalun.toml` (the imbalance and phase rows from 20 mismatch samples
at each corner).

| figure | tt | worst corner | limit | bench |
|---|---|---|---|---|
| voltage gain, worst 2 to 5 GHz, rsens 38, 51 and 64 ohm | 14.60 dB | 12.48 dB, slow_hot | 14 dB min | ac |
| voltage gain, worst 2 to 6 GHz (stretch) | 13.35 dB | 11.19 dB, slow_hot | 14 dB min | ac |
| S11, worst 2 to 5 GHz | -8.39 dB | -8.27 dB, fast_cold | -8 dB max | sp |
| noise figure, worst 2 to 5 GHz | 5.43 dB | 6.89 dB, slow_hot | 5.5 dB max | noise |
| gain imbalance, worst of 20 mismatch samples | 0.70 dB | 0.88 dB, slow_cold | 1 dB max | balance |
| phase error, worst of 20 mismatch samples | 5.96 deg | 7.56 deg, slow_hot | 10 deg max | balance |
| input 1 dB compression at 3.5 GHz | -8.06 dBm | -11.25 dBm, slow_cold | -20 dBm min | p1db |
| stability factor K, 10 MHz to 30 GHz | 60 | 49, fast_cold | above 1 | sp |
| power, supply and reference | 16.15 mW | | 20 mW max, tt | power |
| chain transient gain, -40 dBm swinging sensor at 3.5 GHz | 16.29 dB | | 14 dB min, tt | chain |
| chain output level, referred to 50 ohm | -24.87 dBm | -26.62 dBm, slow_hot | -30 dBm min | chain |
| Python model's gain against the transistors' at 3.5 GHz | 0.008 dB | 0.014 dB, slow_cold | 1 dB max | model |

The gain and the noise figure miss their rows at slow_hot, and stay open in signoff/pending
with these figures. The planted bias fault (a mirror output with half its fingers) is caught
by the imbalance row. It also takes the gain row to 13.43 dB at tt and 13.48 dB at slow_cold,
but that row cannot count it as a catch because it already misses at slow_hot without the
fault, so the fault's gain entry is open in signoff/pending too. doc/corner_record.rst keeps the figures of every corner, the attempts at
these two rows and why they are out of reach, the noise breakdown and the runs at the
crossings of the specification's ranges. doc/design_review.rst keeps the review findings
and the rows that cover them, and doc/failures/ a note on each design failure met.

## Blocks

| file | subcircuit | ports |
|---|---|---|
| ip/satbalun.sp | satbalun | VDD VSS RFIN IREF OUTP OUTN |
| ip/clamp.sp | clamp | VDD VSS PAD |
| ip/balun_core.sp | balun_core | VDD VSS IN CP CN IBCS IBCG IBCAS |
| ip/bias.sp | bias | VDD VSS IREF IBCS IBCG IBCAS IBBUF |
| ip/buffer.sp | buffer | VDD VSS INP INN OUTP OUTN IBBUF |

The balun core is the only drawn block: layout/balun_core.py draws it from the PDK's
SG13_dev PCells (doc/layout.rst), and signoff/balun_core.toml signs it off alone with DRC,
LVS and one row from the core_ac testbench. The testbench supplies VDD, the 100 uA reference
into IREF, the sensor with its 20 pF coupling capacitor, and the 100 fF loads.

## Testbenches

The testbenches are plain ngspice decks in benches/, with Python post scripts that use the
measurement code in satbalun/. Every deck of the chain includes benches/testbench.sp, which
holds VDD, the 100 uA reference into IREF, the chip as xdut and the 100 fF loads, and adds
one sensor from benches/sensor.sp behind its 20 pF coupling capacitor. The AC sensor is a
Thevenin source whose resistor is noiseless, so that the noise figure is referred to 290 K
by the post script.

| bench | sensor | analyses | figures |
|---|---|---|---|
| ac | AC, rsens of 38, 51 and 64 ohm | operating point and AC, then both again at 0.9 of the corner's supply | gain, bias margins of M_CG, M_CS, M_CAS, the mirror outputs and the sinks, phase budget, imbalance at 2, 3.5 and 5 GHz, gain_supply_move_db, cg_gate_ratio |
| sp | none (ports behind 1 uF DC blocks, with a second copy on the AC sensor for its operating point) | S-parameters from 10 MHz to 31.7 GHz | S11, K, Sds21, operating-point shift |
| noise | AC, 51 ohm | noise of the chain, of lone rppd and rhigh resistors, of a resistive pad on the same sensor, and each source's part at 5 GHz | noise figure, resistor noise over 4kTR, pad noise figure error, noise_share_* |
| balance | AC, 51 ohm | AC under mismatch | imbalance, phase error |
| p1db | stepped power at 3.5 GHz | transient | input 1 dB compression |
| power | AC, 51 ohm | transient of the idle chain | power and supply current |
| chain | swinging junction at 3.5 GHz | transient | gain and output level |
| loads | none (buffer and clamp alone) | AC at 3.5 GHz | input capacitance of the buffer and the clamp |
| core_ac | AC, 51 ohm, core alone into the buffer | AC | differential core gain |
| model | AC, 51 ohm, and stepped power at 3.5 GHz | a command (benches/model.py) that runs the decks of benches/model/ through the corner's header and netlist: the chain's operating point, the buffer, the core, the clamp and the bias block alone, each block's compression, then the chain on transistors | gain_err_db, the model's gain, NF, imbalance, phase error and P1dB beside the transistors' |

satbalun/gmid.py builds the gm/ID tables that the devices are sized from. satbalun/model.py
is the Python model and satbalun/fit.py turns the block decks' results into its parameters
(doc/model.rst).

## Use

| command | what it does |
|---|---|
| `make` | the whole chain in transient at tt, and its table of results |
| `make check` | the test command: pytest, the core's layout, then `signoff run` on every configuration in signoff/, then the open items |
| `make layout` | the balun core's GDS in build/layout, drawn by layout/balun_core.py |
| `make picture` | doc/layout.png from that GDS |
| `make gmid` | gm/ID, fT, current density and gds tables of sg13_lv_nmos and sg13_lv_pmos in build/gmid |
| `make records` | the model testbench at every corner and again on a copy with the bias fault, written to doc/model_record.rst, outside CI |
| `make datasheet RUN=build/signoff/satbalun` | the plots and the row table of doc/datasheet.rst from a finished `signoff run`, named by the commit that it ran at |
| `make crossings` | the loads, ac and core_ac testbenches at the crossings outside the locked corners (benches/crossings.toml, benches/crossings_core.toml), outside CI |
| `signoff sim signoff/satbalun.toml BENCH --corner tt` | one testbench at one corner |

The project needs ngspice, KLayout, the IHP SG13G2 PDK under $PDK_ROOT, Python 3 with the
packages of requirements.txt, and `signoff`, the sign-off tool that judges every row of the
specification over the corners. Its last line is the verdict. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the list of open items in
signoff/pending, and SIGNOFF FAIL or ERROR fails the check.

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
bodies and deep n-wells at their sources.

## Results

doc/datasheet.rst is the datasheet: pinout, operating conditions, every row at every corner
with its source, and the main curves. The balun core, the buffer and the clamp are drawn and
extracted (capacitance only), the bias block is simulated from its schematic, and the routes
between blocks are 10 fF estimates in the top level. Every figure comes from
`signoff run signoff/satbalun.toml` at commit 8394da1 (the imbalance and phase rows from 20 mismatch samples
at each corner), and the buffer's and clamp's own rows from their own configurations.

| figure | tt | worst corner | limit | bench |
|---|---|---|---|---|
| voltage gain, worst 2 to 5 GHz, rsens 38, 51 and 64 ohm | 14.31 dB | 12.26 dB, slow_hot | 14 dB min | ac |
| voltage gain, worst 2 to 6 GHz (stretch) | 13.05 dB | 10.98 dB, slow_hot | 14 dB min | ac |
| S11, worst 2 to 5 GHz | -8.33 dB | -8.22 dB, fast_cold | -8 dB max | sp |
| noise figure, worst 2 to 5 GHz | 5.51 dB | 6.99 dB, slow_hot | 5.5 dB max | noise |
| gain imbalance, worst of 20 mismatch samples | 0.72 dB | 0.90 dB, slow_cold | 1 dB max | balance |
| phase error, worst of 20 mismatch samples | 6.02 deg | 7.49 deg, slow_hot | 10 deg max | balance |
| input 1 dB compression at 3.5 GHz | -7.90 dBm | -11.09 dBm, slow_cold | -20 dBm min | p1db |
| stability factor K, 10 MHz to 30 GHz | 63 | 52, fast_cold | above 1 | sp |
| power, supply and reference | 16.15 mW | | 20 mW max, tt | power |
| chain transient gain, -40 dBm swinging sensor at 3.5 GHz | 16.03 dB | | 14 dB min, tt | chain |
| chain output level, referred to 50 ohm | -25.17 dBm | -26.86 dBm, slow_hot | -30 dBm min | chain |
| Python model's gain against the transistors' at 3.5 GHz | 0.010 dB | 0.033 dB, fast_cold | 1 dB max | model |
| buffer loss into the two loads, worst 2 to 5 GHz | 1.35 dB | 1.79 dB, slow_hot | 2.0 dB max | buffer_ac |
| clamp capacitance at 3.5 GHz | 22.6 fF | 23.6 fF, slow_cold | 20 to 40 fF | clamp_load |

The gain misses its row at slow_hot, and the noise figure at slow_hot and, since the buffer
was drawn, at tt. Both stay open in signoff/pending with these figures, as out of reach: the
bound is the 1.08 V stack of the CG stage and its bias, beside the gain-bandwidth of each
core output. The planted bias fault (a mirror output with half its fingers) is caught by the
imbalance row. It also takes the gain row to 13.12 dB at tt and 13.22 dB at slow_cold, but
that row cannot count it as a catch because it already misses at slow_hot without the fault,
so the fault's gain entry is open in signoff/pending too. The buffer's LVS is open as a
'tool:' item, because signoff's schematic reader knows no isolbox; the kit's KLayout LVS deck
stands in for it in `make layout`. doc/corner_record.rst keeps the figures of every corner,
the attempts at the two rows and the bound that holds them, the noise breakdown and the runs
at the crossings of the specification's ranges. doc/design_review.rst keeps the review
findings and the rows that cover them, and doc/failures/ a note on each design failure met.

## Blocks

| file | subcircuit | ports |
|---|---|---|
| ip/satbalun.sp | satbalun | VDD VSS RFIN IREF OUTP OUTN |
| ip/clamp.sp | clamp | VDD VSS PAD |
| ip/balun_core.sp | balun_core | VDD VSS IN CP CN IBCS IBCG IBCAS |
| ip/bias.sp | bias | VDD VSS IREF IBCS IBCG IBCAS IBBUF |
| ip/buffer.sp | buffer | VDD VSS INP INN OUTP OUTN IBBUF |

The balun core, the buffer and the clamp are drawn, each by its own script in layout/ with
the helpers of layout/draw.py, which also writes each block's LEF abstract (doc/layout.rst).
Each is signed off alone by its own configuration (signoff/balun_core.toml,
signoff/buffer.toml, signoff/clamp.toml) with DRC, LVS, capacitance-only extraction, the LEF
check and one row: the core's gain from the core_ac testbench, the buffer's loss from
buffer_ac and the clamp's capacitance from clamp_load. The buffer's followers sit in the
kit's isolbox, which neither signoff's LVS nor Magic can handle, so layout/buffer_deck.py
checks the buffer with the kit's KLayout LVS deck and writes its extracted netlist from that
deck's devices and Magic's wiring capacitance. The testbenches supply VDD, the 100 uA
reference into IREF, the sensor with its 20 pF coupling capacitor, and the 100 fF loads.

## Testbenches

The testbenches are plain ngspice decks in benches/, with Python post scripts that use the
measurement code in satbalun/. Every deck of the chain includes benches/testbench.sp, which
holds VDD, the 100 uA reference into IREF, the chip as xdut and the 100 fF loads, and adds
one sensor from benches/sensor.sp behind its 20 pF coupling capacitor. The AC sensor is a
Thevenin source whose resistor is noiseless, so that the noise figure is referred to 290 K
by the post script.

| bench | sensor | analyses | figures |
|---|---|---|---|
| ac | AC, rsens of 38, 51 and 64 ohm | operating point and AC, the capacitance of CP and CN at 3.5 GHz, then both again at 0.9 of the corner's supply | gain, DC levels of RFIN, CP and CN, bias margins of M_CG, M_CS, M_CAS, the mirror outputs and the sinks, cp_ff, cn_ff, phase budget, imbalance at 2, 3.5 and 5 GHz, gain_supply_move_db, cg_gate_ratio |
| sp | none (ports behind 1 uF DC blocks, with a second copy on the AC sensor for its operating point) | S-parameters from 10 MHz to 31.7 GHz | S11, K, Sds21, operating-point shift |
| noise | AC, 51 ohm | noise of the chain, of lone rppd and rhigh resistors, of a resistive pad on the same sensor, and each source's part at 5 GHz | noise figure, resistor noise over 4kTR, pad noise figure error, noise_share_* |
| balance | AC, 51 ohm | AC under mismatch | imbalance, phase error |
| p1db | stepped power at 3.5 GHz | transient | input 1 dB compression |
| power | AC, 51 ohm | transient of the idle chain | power and supply current |
| chain | swinging junction at 3.5 GHz | transient | gain and output level |
| loads | none (buffer alone) | AC at 3.5 GHz | input capacitance of the buffer |
| buffer_ac | the core's outputs in antiphase through 312 and 156 ohm, buffer alone | AC | loss into the loads, input capacitance |
| clamp_load | none (clamp alone, pad at 0.3 V) | AC at 3.5 GHz | capacitance of the clamp |
| core_ac | AC, 51 ohm, core alone into the buffer | AC | differential core gain |
| model | AC, 51 ohm, and stepped power at 3.5 GHz | a command (benches/model.py) that runs the decks of benches/model/ through the corner's header and netlist: the chain's operating point, the buffer, the core, the clamp and the bias block alone, each block's compression, then the chain on transistors | gain_err_db, the model's gain, NF, imbalance, phase error and P1dB beside the transistors' |

satbalun/gmid.py builds the gm/ID tables that the devices are sized from. satbalun/model.py
is the Python model and satbalun/fit.py turns the block decks' results into its parameters
(doc/model.rst).

## Use

| command | what it does |
|---|---|
| `make` | the whole chain in transient at tt, and its table of results |
| `make check` | the test command: pytest, the layouts, then `signoff run` on every configuration in signoff/, then the open items |
| `make setup` | the Python packages of requirements.txt, which every other target installs first |
| `make layout` | the GDS and LEF of the balun core, the buffer and the clamp in build/layout, the buffer's LVS by the kit's deck and its extracted netlist |
| `make picture` | doc/layout/NAME.png of each drawn block from its GDS |
| `make gmid` | gm/ID, fT, current density and gds tables of sg13_lv_nmos and sg13_lv_pmos in build/gmid |
| `make records` | the model testbench at every corner and again on a copy with the bias fault, written to doc/model_record.rst, outside CI |
| `make datasheet RUN=build/signoff/satbalun` | the plots and the row table of doc/datasheet.rst from a finished `signoff run`, named by the commit that it ran at |
| `make crossings` | the chain's loads, ac and sp testbenches and each drawn block's own testbench at the crossings outside the locked corners (benches/crossing_corners.toml), outside CI |
| `signoff sim signoff/satbalun.toml BENCH --corner tt` | one testbench at one corner |

The project needs ngspice, KLayout, Magic, the IHP SG13G2 PDK under $PDK_ROOT, Python 3 with the
packages of requirements.txt, and `signoff`, the sign-off tool that judges every row of the
specification over the corners. Its last line is the verdict. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the list of open items in
signoff/pending, and SIGNOFF FAIL or ERROR fails the check.

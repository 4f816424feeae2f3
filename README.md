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
 PD (high = off) ------------/

 model: op of the chain -> buffer, core, clamp, bias alone -> fitted nodal equations
        -> gain, NF, imbalance, phase, compression, beside the chain on transistors
```

The common-gate gate and the cascode gate have biases of their own, set by replicas fed from
the bias block, and are joined for AC by a MIM. The followers sit in isolboxes with their
bodies and deep n-wells at their sources.

PD high turns the IP off (doc/power_down.rst). The bias block then opens the IREF pin from
its reference diode, pulls the PMOS mirror's gate to VDD and pulls every bias line to VSS,
so that no RF node carries a switch.

Figures from `signoff run signoff/satbalun.toml` at commit 9158bbb:

| mode | PD | supply and reference current | outputs |
|---|---|---|---|
| operation | VSS | 13.5 mA at tt | OUTP, OUTN near 0.51 V, 14 dB or more over RFIN |
| power-down | VDD | under 0.1 uA at every locked corner | OUTP, OUTN near VDD less a threshold, RFIN at VSS |

## Results

doc/datasheet.rst is the datasheet: pinout, modes, operating conditions, every row at every
corner with its source, and the main curves. All four blocks (the balun core, the buffer, the
clamp and the bias block) and the routes between them are drawn and extracted (capacitance
only), and placed as one macro of 326.6 um by 184.5 um. Every figure comes from
`signoff run signoff/satbalun.toml` at commit 50d30c2, on the five extracted leaves, with PD
held low and the supply network's drop in the testbench (the imbalance and phase rows from 20
mismatch samples at each locked corner, and the noise figure's from 20 at tt), and the leaves' own rows from their own
configurations at the same commit. The worst corner is taken over the four locked corners and
tt_hot_low (tt, 1.08 V, 85 C, typical passives).

| figure | tt | worst corner | limit | bench |
|---|---|---|---|---|
| voltage gain, worst 2 to 5 GHz, rsens 38, 51 and 64 ohm | 14.30 dB | 12.26 dB, slow_hot | 14 dB min | ac |
| voltage gain, worst 2 to 6 GHz (stretch) | 13.04 dB | 10.96 dB, slow_hot | 14 dB min | ac |
| S11, worst 2 to 5 GHz | -8.32 dB | -8.21 dB, fast_cold | -8 dB max | sp |
| noise figure, worst 2 to 5 GHz | 5.42 dB | 6.89 dB, slow_hot | 5.5 dB max | noise |
| noise figure at tt, worst of 20 mismatch samples | 5.47 dB | | 5.5 dB max | noise |
| gain imbalance, worst of 20 mismatch samples | 0.76 dB | 0.85 dB, slow_hot | 1 dB max | balance |
| phase error, worst of 20 mismatch samples | 5.04 deg | 6.60 deg, slow_hot | 10 deg max | balance |
| input 1 dB compression at 3.5 GHz | -8.06 dBm | -11.27 dBm, slow_cold | -20 dBm min | p1db |
| stability factor K, 10 MHz to 30 GHz | 63 | 52, fast_cold | above 1 | sp |
| power, supply and reference | 16.67 mW | | 20 mW max, tt | power |
| chain transient gain, -40 dBm swinging sensor at 3.5 GHz | 16.04 dB | | 14 dB min, tt | chain |
| chain output level, referred to 50 ohm | -25.17 dBm | -26.86 dBm, slow_hot | -30 dBm min | chain |
| Python model's gain against the transistors' at 3.5 GHz | 0.003 dB | 0.007 dB, fast_cold | 1 dB max | model |
| standby current, supply and reference, PD high | 0.035 uA | 0.46 uA, tt_hot_low | 1 uA max | pd_static |
| PD threshold over VDD | 0.52 | 0.48 to 0.53 | 0.3 to 0.7 | pd_static |
| power-down time, until under 10 uA | 0.035 us | 0.048 us, slow_hot | 1 us max | pd_wake |
| wake-up time, until within 1 dB | 0.80 us | 1.20 us, slow_cold | 2 us max | pd_wake |
| M_CG's drain margin, Vds - Vdsat | 0.273 V | 0.153 V, tt_hot_low | 0.17 V min | ac |
| buffer loss into the two loads, worst 2 to 5 GHz | 1.56 dB | 1.90 dB, slow_hot | 2.0 dB max | buffer_ac |
| clamp capacitance at 3.5 GHz | 23.4 fF | 23.9 fF, slow_hot | 20 to 40 fF | clamp_load |
| bias lines' current against their share of IREF | 6.4 % | 12.3 %, fast_cold | 5 % max | bias_ratio |
| capacitance of the CP route and of the CN route at 3.5 GHz | 1.97 fF | 1.97 fF | 3 fF max | wiring_load |

The gain and the noise figure miss their rows at slow_hot (12.26 dB, 6.89 dB) and at
tt_hot_low (12.70 dB, 6.53 dB), and M_CG's drain margin at tt_hot_low. Outside CI the gain and
the noise figure also miss at 85 C with every process corner and supply, and at 1.08 V and 27
C, and under mismatch with slow devices and typical passives (`make mismatch` at commit
50c6771, 120 samples):
the noise figure at 1.2 V and 27 C, 41 samples over 5.5 dB, and the gain at 1.08 V and 0 C,
6 samples under 14 dB. Each stays open in signoff/pending with its figures, as out of reach:
the bias holds each current over temperature while gm falls, the circuit's noise rises with its
temperature, the 1.08 V stack of the CG stage and its bias bounds the gain beside the
gain-bandwidth of each core output, and at slow devices mismatch spreads both figures by more
than the nominal margin that the drain margins at 1.08 V leave. The noise figure at tt reads 5.42 dB, and at most 5.47 dB over the 20 mismatch
samples of its row (5.48 dB over 120 samples of the same testbench), since the CS stage
carries 6 % more current and its replica and the bias block's reference pair are sized for
matching (doc/corner_record.rst, noise figure at tt under mismatch). The planted bias fault (a mirror output with
half its fingers, drawn in the schematic and the layout alike) is caught by the imbalance row.
It also takes the gain row to 13.33 dB at tt and 13.48 dB at slow_cold, but that row cannot
count it as a catch because it already misses at slow_hot without the fault, so the fault's
gain entry is open in signoff/pending too. The planted power-down fault (the reference's
series switch left out) is caught by the standby row. The bias lines run 2 to 12 % over their
share of the reference (failure note, bias lines off their ratio), so the bias block's own row is open; the
chain's rows were all taken with these currents. The buffer's LVS is open as a 'tool:' item,
because signoff's schematic reader knows no isolbox; the kit's KLayout LVS deck stands in for
it in `make layout`, and for the whole macro's, open for the same reason, in `make macro`. The
planted routes fault (the CP route the long way round, 6.95 fF) is caught by the wiring row.
doc/corner_record.rst keeps the figures of every corner, the attempts at the open rows and the bound that holds them, the rows over temperature and supply, the noise breakdown and the runs at the crossings
of the specification's ranges, and doc/power_down.rst the mode. doc/design_review.rst keeps
the review findings and the rows that cover them, and doc/failures/ a note on each design
failure met.

## Blocks

| file | subcircuit | ports |
|---|---|---|
| ip/satbalun.sp | satbalun | VDD VSS RFIN IREF PD OUTP OUTN |
| ip/clamp.sp | clamp | VDD VSS PAD |
| ip/balun_core.sp | balun_core | VDD VSS IN CP CN IBCS IBCG IBCAS |
| ip/bias.sp | bias | VDD VSS IREF PD IBCS IBCG IBCAS IBBUF |
| ip/buffer.sp | buffer | VDD VSS INP INN OUTP OUTN IBBUF |
| ip/wiring.sp | wiring | VDD VSS RFIN CP CN OUTP OUTN IREF PD IBCS IBCG IBCAS IBBUF |

All four blocks are drawn, each by its own script in layout/ with the helpers of
layout/draw.py, which also writes each block's LEF abstract with its pin directions
(doc/layout.rst). A fifth leaf, wiring, holds the routes between them, the supply network and
two decoupling MIMs, and layout/satbalun.py draws it and places all five as one macro with its
own LEF. Every wire and via array that carries DC current is sized for the most current of its
path at any corner (layout/supply/currents.toml) and for the drop, and `make supply` checks the
built GDS against the kit's technology LEF: each listed path's current density, a drop of at
most 3 mV on each supply, and each supply's resistance against benches/supply.sp, which the
testbenches put in VDD's and VSS's leads. PD carries the kit's antenna diode beside its first
gate. Each leaf brings the pins that a route lands on to the edge that faces that route. Each
leaf is signed off alone by its own configuration (signoff/balun_core.toml, signoff/buffer.toml,
signoff/clamp.toml, signoff/bias.toml, signoff/wiring.toml) with DRC, LVS, capacitance-only
extraction, the LEF check and one row: the core's gain from the core_ac testbench, the buffer's
loss from buffer_ac, the clamp's capacitance from clamp_load, the bias lines' currents against
the reference from bias_ratio and each core output's route capacitance from wiring_load. The
kit's KLayout deck that signoff's DRC runs does not report two wide metal lines closer than the
space of M1.e, M1.f, Mn.e or Mn.f, so `make spacing` measures those rules on every built leaf and
the macro, and `make check` fails on any space under them. The
buffer's followers sit in the kit's isolbox, which neither signoff's LVS nor Magic can handle,
so layout/buffer_deck.py checks the buffer with the kit's KLayout LVS deck and writes its
extracted netlist from that deck's devices and Magic's wiring capacitance. For the same reason
layout/macro_deck.py runs that deck on the whole macro through the same function, and writes
the macro's netlist from the leaves' extracted ones, which signoff/satbalun_macro.toml signs off
with DRC, the LEF check and the chain's gain at tt, and whose planted fault (the VSS trunk drawn
back at 3 um of Metal5) `make supply` catches. The testbenches supply VDD, the 100 uA reference
into IREF, PD held low, the sensor with its 20 pF coupling capacitor, and the 100 fF loads.

## Testbenches

The testbenches are plain ngspice decks in benches/, with Python post scripts that use the
measurement code in satbalun/. Every deck of the chain includes benches/testbench.sp, which
holds VDD, the 100 uA reference into IREF, PD held low, the chip as xdut and the 100 fF
loads, and feeds VDD, and VSS from a board node of its own, through the drawn supply network's
resistances (benches/supply.sp, each bridged by 1 nF so that it holds at DC only), and adds one sensor from benches/sensor.sp behind its 20 pF coupling capacitor. The
reference gives out as the IREF pin comes within about 60 mV of VDD, as a bench PMOS mirror
would, so that the pin opened in power-down stops it. The AC sensor is a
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
| wiring_load | none (wiring alone, every other net at AC ground) | AC at 3.5 GHz | capacitance of the CP and the CN route |
| bias_ratio | none (bias block alone, lines held at their chain levels) | operating point | each line's current against its share of IREF |
| pd_static | AC, 51 ohm, quiet | DC sweep of PD, transient with PD high | standby current, PD threshold, pin levels in power-down |
| pd_wake | -40 dBm at 3.5 GHz in bursts every 0.2 us | transient from power-down with PD falling, transient of the running chain with PD rising | wake-up and power-down times, each bias line's rise |
| pd_tone | swinging junction at 3.5 GHz, continuous | transient from power-down with PD falling, outside CI | wake-up time |
| core_ac | AC, 51 ohm, core alone into the buffer | AC | differential core gain |
| currents | AC, 51 ohm | a command (benches/currents.py): the chain's operating point with an ammeter in each leaf's supply leads | the current of each supply path, budget_use against layout/supply/currents.toml |
| model | AC, 51 ohm, and stepped power at 3.5 GHz | a command (benches/model.py) that runs the decks of benches/model/ through the corner's header and netlist: the chain's operating point, the buffer, the core, the clamp and the bias block alone, each block's compression, then the chain on transistors | gain_err_db, the model's gain, NF, imbalance, phase error and P1dB beside the transistors' |

satbalun/gmid.py builds the gm/ID tables that the devices are sized from. satbalun/model.py
is the Python model and satbalun/fit.py turns the block decks' results into its parameters
(doc/model.rst).

## Use

| command | what it does |
|---|---|
| `make` | the whole chain in transient at tt, and its table of results |
| `make check` | the test command: pytest, the layouts and the macro, then `signoff run` on every configuration in signoff/, then the open items, then `make supply` and `make spacing` |
| `make supply` | the current density and drop of every supply path in the built macro, against the kit's technology LEF and benches/supply.sp |
| `make spacing` | the space beside wide metal lines (the kit's rules M1.e, M1.f, Mn.e and Mn.f) in each built leaf and the macro, which the kit's deck under signoff's DRC does not report between two wide lines |
| `make supply-resistances` | benches/supply.sp and the path table doc/layout/supply.rst from the built macro, outside CI |
| `make currents` | the testbench currents at the locked corners and the crossings, and layout/supply/currents.toml from it, outside CI |
| `make setup` | a virtual environment in build/venv with the Python packages of requirements.txt, which every other target creates first and runs in |
| `make layout` | the GDS and LEF of the five leaves in build/layout, the buffer's LVS by the kit's deck and its extracted netlist; `make layout-NAME` draws one leaf |
| `make macro` | the macro's GDS and LEF, its netlist joined from the leaves' extracted ones, and the kit's LVS deck on it |
| `make picture` | doc/layout/NAME.png of each drawn block and of the macro from its GDS |
| `make gmid` | gm/ID, fT, current density and gds tables of sg13_lv_nmos and sg13_lv_pmos in build/gmid |
| `make records` | the model testbench at every corner and again on a copy with the bias fault, written to doc/model_record.rst, outside CI |
| `make datasheet RUN=build/signoff/satbalun` | the plots and the row table of doc/datasheet.rst from a finished `signoff run`, named by the commit that it ran at |
| `make wake-tone` | the pd_tone testbench at tt and slow_cold (benches/wake_tone.toml), outside CI |
| `make crossings` | the chain's loads, ac, sp, noise and pd_static testbenches and each drawn block's own testbench at the crossings outside the locked corners (benches/crossing_corners.toml), outside CI |
| `make mismatch` | the noise figure at ss, 1.2 V, 27 C and the gain at ss, 1.08 V, 0 C under mismatch, 120 samples each (benches/mismatch.toml), outside CI |
| `signoff sim signoff/satbalun.toml BENCH --corner tt` | one testbench at one corner |

The project needs ngspice, KLayout with its Python module for the kit's LVS deck and `make
spacing` ($PYTHON_EXE), Magic, the IHP SG13G2 PDK under $PDK_ROOT, Python 3 with its venv module
(make setup installs the packages of requirements.txt into build/venv, so a distribution's own Python serves), and
`signoff`, the sign-off tool that judges every row of the
specification over the corners. Its last line is the verdict. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the list of open items in
signoff/pending, and SIGNOFF FAIL or ERROR fails the check.

Corner record
=============

The chain meets every row at every locked corner with all five leaves drawn and extracted (the
balun core, the buffer, the clamp, the bias block and the routes between them), except the
gain and the noise figure at slow_hot. At the corner tt_hot_low (tt, 1.08 V, 85 C, typical
passives), which the chain's configuration adds, the gain, the noise figure and M_CG's drain
margin miss. Each stays open in signoff/pending with its figures. This page keeps the figures of each corner at each step of the drawing, the attempts
made at the open rows and at the noise figure at tt, the bound that holds them, the rows over
temperature and supply, the noise breakdown and the runs at the crossings.

The first table comes from ``signoff run signoff/satbalun.toml`` at commit 6c495b3:
capacitance-only extractions of the core, the buffer and the clamp (the buffer's netlist
written by layout/buffer_deck.py), the bias block from its schematic, and the routes between
blocks as 10 fF estimates in the top level, with 20 mismatch samples for the imbalance and the
phase. The buffer's and the clamp's own rows come from ``signoff run signoff/buffer.toml`` and
``signoff run signoff/clamp.toml`` at the same commit. Later sections name their own runs.

Figures at the locked corners
-----------------------------

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
     - limit
   * - gain, worst 2 to 5 GHz (dB)
     - 14.31
     - 12.26
     - 14.34
     - 15.61
     - 14 min
   * - noise figure, worst 2 to 5 GHz (dB)
     - 5.51
     - 6.99
     - 5.10
     - 4.73
     - 5.5 max
   * - S11, worst 2 to 5 GHz (dB)
     - -8.33
     - -8.38
     - -8.30
     - -8.22
     - -8 max
   * - imbalance, worst of 20 samples (dB)
     - 0.72
     - 0.72
     - 0.90
     - 0.64
     - 1 max
   * - phase error, worst of 20 samples (deg)
     - 6.02
     - 7.49
     - 6.75
     - 5.14
     - 10 max
   * - input P1dB at 3.5 GHz (dBm)
     - -7.90
     - -9.17
     - -11.09
     - -7.62
     - -20 min
   * - K, least from 10 MHz to 30 GHz
     - 63
     - 82
     - 58
     - 52
     - above 1
   * - chain output, -40 dBm sensor (dBm)
     - -25.2
     - -26.9
     - -24.8
     - -24.1
     - -30 min
   * - model against transistors at 3.5 GHz (dB)
     - 0.010
     - 0.010
     - 0.004
     - 0.033
     - 1 max
   * - buffer loss, worst 2 to 5 GHz (dB)
     - 1.35
     - 1.79
     - 1.54
     - 1.47
     - 2.0 max
   * - clamp capacitance at 3.5 GHz (fF)
     - 22.6
     - 23.4
     - 23.6
     - 23.1
     - 20 to 40
   * - capacitance of CP, 3.5 GHz (fF)
     - 165
     - 166
     - 169
     - 166
     - 
   * - capacitance of CN, 3.5 GHz (fF)
     - 196
     - 199
     - 202
     - 195
     - 
   * - VDD - V_GCG (V)
     - 0.396
     - 0.293
     - 0.218
     - 0.503
     - 0.2 min
   * - VDD - V_CAS (V)
     - 0.380
     - 0.273
     - 0.204
     - 0.491
     - 0.2 min
   * - M_CG Vds - Vdsat (V)
     - 0.268
     - 0.240
     - 0.177
     - 0.270
     - 0.17 min
   * - M_CS Vds - Vdsat (V)
     - 0.067
     - 0.022
     - 0.075
     - 0.113
     - 0 min
   * - M_CAS Vds - Vdsat (V)
     - 0.306
     - 0.271
     - 0.204
     - 0.316
     - 0.17 min
   * - sink Vds, the outer well junction's reverse bias (V)
     - 0.513
     - 0.375
     - 0.350
     - 0.663
     - 0.3 min
   * - sink Vds - Vdsat (V)
     - 0.212
     - 0.083
     - 0.069
     - 0.346
     - 0.05 min

Power is 16.15 mW at tt against 20 mW, and the transient gain of the chain with the -40 dBm
sensor at tt is 16.03 dB. The ac testbench also reruns at 0.9 of the corner's supply: the
gain falls by 0.51 dB at tt and by 0.80 dB at slow_hot (gain_supply_move_db). The capacitance
of CP and CN is Im(Y)/omega of each node at 3.5 GHz with the sensor quiet (ac testbench,
cp_ff and cn_ff). Each isolbox's outer junction, between its deep n-well and the substrate,
is reverse biased by the output's DC level, which the sink headroom row holds at 0.35 V or
more.

Drawing the buffer and the clamp
--------------------------------

Before this drawing the chain read 12.48 dB and 6.89 dB at slow_hot and 14.60 dB and 5.43 dB at
tt, with the buffer and clamp from their schematics and their routes estimated inside the
blocks. The well change alone gave 12.63 dB at slow_hot on those netlists. The drawn buffer's
input then read 51 fF at 3.5 GHz against 35 fF on its schematic, mostly the coupling plate's
bottom plate on the follower's gate, and with the 10 fF route estimate at the top level each
core output carries about 165 fF. The first drawing, with the schematic's 40 um plates, broke
the imbalance row at slow_cold, and the plates were resized to 30 um (failure note, coupling
plates on the core's outputs). The noise figure at tt rose to 5.51 dB, over its row, and the
gain at slow_hot to 12.26 dB.

Power-down and the bias block drawn
-----------------------------------

Every row was read again with the power-down switches in the bias block, PD held at VSS, the
testbench reference that gives out at VDD, and the bias block drawn and extracted, so that all
four blocks are extractions (``signoff run signoff/satbalun.toml`` at commit 45f300b).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
     - limit
   * - gain, worst 2 to 5 GHz (dB)
     - 14.30
     - **12.26**
     - 14.34
     - 15.60
     - 14 min
   * - S11, worst 2 to 5 GHz (dB)
     - -8.26
     - -8.31
     - -8.22
     - -8.15
     - -8 max
   * - noise figure, worst 2 to 5 GHz (dB)
     - 5.497
     - **6.98**
     - 5.09
     - 4.72
     - 5.5 max
   * - imbalance, worst of 20 samples (dB)
     - 0.68
     - 0.69
     - 0.88
     - 0.66
     - 1 max
   * - phase error, worst of 20 samples (deg)
     - 7.28
     - 8.88
     - 8.09
     - 6.39
     - 10 max
   * - input P1dB at 3.5 GHz (dBm)
     - -7.89
     - -9.17
     - -11.09
     - -7.61
     - -20 min
   * - K, least
     - 62.6
     - 81.3
     - 57.8
     - 51.2
     - 1 min
   * - model against transistors (dB)
     - 0.011
     - 0.010
     - 0.003
     - 0.035
     - 1 max

The switches cost no measurable gain. At slow_hot the ac testbench reads 12.258 dB with them
and with the bias block from its schematic, as without them at commit bb080ca, and each
line's pull-down adds 0.44 to 0.47 fF (figures pulldown_*_ff). The drawn bias block moves the
gain at tt by -0.005 dB and the noise figure at tt from 5.506 to 5.497 dB, because its PGATE
line carries 457 fF of wiring, 354 fF of it to VDD, which filters the mirror's noise. That
puts the noise figure at tt back under its row, by 3 mdB. S11 at fast_cold reads -8.15 dB
against -8.22 dB before. The phase error's worst sample (sample 15 in both runs) moved from 7.61 to
8.88 degrees at slow_hot, and the nominal phase error at 5 GHz from 6.58 to 7.24 degrees (ac
testbench, phase_err_5g_deg), against the same chain with the bias block from its schematic
(``signoff sim signoff/satbalun.toml balance --corner slow_hot`` and ``ac`` on a copy without
the bias block's layout key). IBCG and IBCAS are the joined gates of M_CG and M_CAS, which
are decoupled by only 0.15 pF, and the drawn block puts 66 fF and 57 fF of wiring on them,
part of it coupling to the other lines, so the share of v(RFIN) on those gates and with it the
phase between the paths moves. The phase row keeps 1.1 degrees of margin. Every headroom row is unchanged, and VDD -
V(PGATE) reads 0.38 to 0.47 V.

The macro drawn
---------------

Every row was read again on the macro: the four leaves with their pins brought to their edges,
and the routes and the supply decoupling drawn and extracted as the fifth leaf, wiring, in
place of the five 10 fF estimates (``signoff run signoff/satbalun.toml`` at commit 9158bbb, PD
held at VSS).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
     - limit
   * - gain, worst 2 to 5 GHz (dB)
     - 14.51
     - **12.49**
     - 14.60
     - 15.78
     - 14 min
   * - S11, worst 2 to 5 GHz (dB)
     - -8.33
     - -8.40
     - -8.30
     - -8.20
     - -8 max
   * - noise figure, worst 2 to 5 GHz (dB)
     - 5.453
     - **6.92**
     - 5.04
     - 4.68
     - 5.5 max
   * - imbalance, worst of 20 samples (dB)
     - 0.70
     - 0.71
     - 0.79
     - 0.61
     - 1 max
   * - phase error, worst of 20 samples (deg)
     - 7.59
     - 9.23
     - 8.40
     - 6.66
     - 10 max
   * - input P1dB at 3.5 GHz (dBm)
     - -7.96
     - -9.28
     - -11.22
     - -7.68
     - -20 min
   * - K, least
     - 60.4
     - 78.1
     - 55.4
     - 49.6
     - 1 min
   * - model against transistors (dB)
     - 0.010
     - 0.008
     - 0.018
     - 0.014
     - 1 max

The drawn routes hold 1.84 fF on CP and on CN, 1.85 fF on RFIN and 1.24 fF on OUTP and OUTN
(signoff/wiring.toml), and the leaves' pin stubs add about 1.1 fF on CP, 1.2 fF on CN and
0.4 fF on IN. Against the estimates the gain rises by 0.21 dB at tt and 0.23 dB at slow_hot,
and the noise figure falls by 0.044 dB at tt and 0.06 dB at slow_hot. Taking 7 fF off CP and
off CN moves CP's pole, which is three times as sensitive to its load as CN's, so the phase
error's worst sample at slow_hot rises from 8.88 to 9.23 degrees, with 0.77 degrees of margin.
Every headroom row, the power (16.15 mW), the mode rows and the model's agreement are
unchanged within a few mV or a few thousandths of a dB. The macro's own netlist, the leaves'
extractions joined (signoff/satbalun_macro.toml), gives the same 14.51 dB at tt.

The supply drawn for its current
--------------------------------

Every row was read again with the supply drawn for its current (doc/layout.rst, Supply network)
and the drawn network's resistances in the testbench, 0.1514 ohm on VDD and 0.0937 ohm on VSS,
which drop 2.24 mV and 1.40 mV at the budget's current (``signoff run signoff/satbalun.toml`` in
``make check`` at commit 946ce2a, PD held low).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
     - limit
   * - gain, worst 2 to 5 GHz (dB)
     - 14.28
     - **12.24**
     - 14.34
     - 15.56
     - 14 min
   * - S11, worst 2 to 5 GHz (dB)
     - -8.28
     - -8.35
     - -8.25
     - -8.15
     - -8 max
   * - noise figure, worst 2 to 5 GHz (dB)
     - 5.483
     - **6.96**
     - 5.07
     - 4.71
     - 5.5 max
   * - imbalance, worst of 20 samples (dB)
     - 0.67
     - 0.70
     - 0.90
     - 0.70
     - 1 max
   * - phase error, worst of 20 samples (deg)
     - 7.38
     - 8.93
     - 8.18
     - 6.52
     - 10 max
   * - input P1dB at 3.5 GHz (dBm)
     - -7.97
     - -9.28
     - -11.20
     - -7.68
     - -20 min
   * - K, least
     - 61.6
     - 79.7
     - 56.6
     - 50.6
     - 1 min
   * - cascode_headroom (V)
     - 0.377
     - 0.271
     - 0.2012
     - 0.488
     - 0.2 min
   * - cg_drain_margin (V)
     - 0.266
     - 0.238
     - 0.1752
     - 0.267
     - 0.17 min
   * - model against transistors (dB)
     - 0.000
     - 0.007
     - 0.002
     - 0.004
     - 1 max

The supply's metal adds 3.1 fF to CP, 4.0 fF to CN and 2.2 fF to IN in the core, and the
followers' straps 32 fF to each buffer output. Against the macro before, the gain falls by
0.23 dB at tt and 0.25 dB at slow_hot, and the noise figure rises by 0.030 dB at tt, 17 mdB
under its row. An earlier drawing of the core's supply, with 4 fF more on CP and CN, took the
noise figure at tt to 5.517 dB and was redrawn (failure note, supply metal on the core's RF
nets). The phase error falls at every corner, since the added load on CN slows the CS path
toward the CG path, and the imbalance's worst sample at slow_cold rises from 0.79 dB to 0.90 dB. The network's drop takes 2.5 mV off cascode_headroom and 1.7 mV off
cg_drain_margin at slow_cold (0.2037 V and 0.1769 V with it shorted, printed by the ac
testbench), and the power is 16.12 mW at tt.

Imbalance over the band
-----------------------

The CS path carries the cascode node and more drawn capacitance on CN, so CN falls behind CP
in phase, while CP, with twice the load resistance, falls faster in amplitude. The
low-frequency balance is therefore set toward OUTP by the CS replica ratio (1/9 of M_CS), so
that the imbalance crosses zero inside the band. The joined gate node of M_CG and M_CAS is
decoupled by only 0.15 pF, which leaves it 13 to 15 % of v(RFIN) in antiphase
(cg_gate_ratio): this raises CP at the top of the band and pulls the two phases together.
Nominal figures from the ac testbench (rsens 51 ohm):

.. list-table::
   :header-rows: 1

   * - corner
     - imbalance 2 GHz (dB)
     - 3.5 GHz
     - 5 GHz
     - phase error 5 GHz (deg)
   * - tt
     - 0.53
     - 0.13
     - -0.37
     - 4.96
   * - slow_hot
     - 0.60
     - 0.19
     - -0.31
     - 6.57
   * - slow_cold
     - 0.24
     - -0.19
     - -0.71
     - 5.56
   * - fast_cold
     - 0.42
     - 0.02
     - -0.47
     - 4.02

The standard deviation of the worst imbalance over the 20 samples is 0.073 dB at tt, 0.077 dB
at slow_hot, 0.095 dB at slow_cold and 0.054 dB at fast_cold, so the worst sample is set
mostly by the nominal curve, which reaches -0.71 dB at 5 GHz at slow_cold.

Attempts at the gain and the noise figure at slow_hot
-----------------------------------------------------

Steps 0 to 3 were run at slow_hot with ``signoff sim signoff/satbalun.toml ac --corner
slow_hot`` and ``noise --corner slow_hot`` on the netlist of that step. Steps 0 to 2 are
schematics with the first cut's estimated wire loads in the core, and step 3 is the design on
the extracted core with the buffer and clamp from their schematics.

.. list-table::
   :header-rows: 1

   * - step
     - change
     - gain (dB)
     - NF (dB)
   * - 0
     - first cut
     - 12.54
     - 6.40
   * - 1
     - followers in isolboxes with their bodies at their sources
     - 13.11
     - 6.34
   * - 2
     - cascode gate on a bias of its own (replica of M_CAS on an rppd drop), joined to the
       common-gate gate for AC
     - 13.29
     - 6.20
   * - 3
     - the headroom rows closed at slow_cold: M_CG at L = 0.22 um, R_B 175 ohm, CS replica
       1/9 fed 300 uA, followers 65 um at 3.5 mA, sinks on 20 ohm, on the extracted core
     - 12.48
     - 6.89

Step 2 still left VDD - V_GCG at 0.14 V at slow_cold (row gcg_headroom, 0.2 V min), and the
cascode gate's feed was close to triode there. Closing the headroom rows lowers RFIN, so R_B
had to fall from 207 to 175 ohm, which adds noise that is not cancelled. The drawn core adds
its own wiring (18 fF on CP, of which 10 fF to IN inside M_CG's own strips, 26 fF on CN and
50 fF on X), and costs about 0.9 dB of core gain and 0.4 dB of noise figure against the
schematic.

Wider cascode devices were also tried for the headroom of the cascode gate (M_CAS of 220 and
260 um at L = 0.2 um, in the same sizing runs outside the testbenches): the added
capacitance on X raised the phase error under mismatch to 11 to 14 degrees and the gain
fell, so they were dropped. A 13 fF MIM on CN to match the two paths' amplitude
roll-off raised the phase error on the extracted core to 11.6 degrees at slow_hot, so it was
dropped too.

The fourth attempt and two variants were read the same way on copies of the present design,
with the core, buffer and clamp extracted (each variant's core layout redrawn from its own
table), at slow_hot and, for their costs, at slow_cold:

.. list-table::
   :header-rows: 1

   * - attempt
     - change, at slow_hot on the three extracted blocks
     - gain (dB)
     - NF (dB)
     - what it costs
   * - as built
     - the design above
     - 12.26
     - 6.99
     - 
   * - 4 (built)
     - each follower's deep n-well on its source instead of VDD, read against the same netlists with the deep n-well back on VDD (12.10 dB, 6.99 dB)
     - 12.26
     - 6.99
     - nothing: every margin row unchanged at the four corners
   * - 5 (variant)
     - M_CG at L = 0.13 um and 67.5 um (the same W/L), its replica 4.5 um, with the well change
     - 12.77
     - 6.80
     - at slow_cold VDD - V_GCG 0.119 V (0.2 V row), the CG mirror output 3 mV into triode (0.05 V row), M_CG drain margin 0.152 V (0.17 V row); imbalance 1.45 dB at 2 GHz at slow_hot until the paths are rebalanced
   * - 6 (variant)
     - a reference proportional to absolute temperature (119 uA at 85 C, 91 uA at 0 C) in the testbench, with the well change
     - 12.97
     - 6.56
     - at slow_hot M_CG drain margin 0.133 V and M_CAS 0.160 V (0.17 V rows), sink saturation 0.039 V (0.05 V row); the gain at slow_cold falls to 13.92 dB

Attempt 4 is built. Variants 5 and 6 each buy about 0.5 to 0.7 dB at slow_hot and each spend a
headroom row at 1.08 V, so neither is built.

Why the gain and noise figure rows are out of reach
---------------------------------------------------

The bound is the 1.08 V stack. At slow_cold the CG gate sits at V(IN) + V_GS of M_CG, 0.27 V
plus a cold threshold, and the PMOS mirror output that feeds its replica needs 0.2 V under VDD
(VDD - V_GCG 0.218 V as built): a shorter M_CG, which has less overlap and junction on CP and
more gm, lowers V_GS by too little for its own replica and puts that output into triode
(variant 5). At slow_hot R_CG's drop sets CP at 0.66 V over V(IN) at 0.23 V, and M_CG's drain
margin must hold the 0.17 V swing: more CG current, as a reference rising with temperature
gives, takes that margin and the sinks' (variant 6). Beside the stack, the gain of each core
output at 5 GHz is bounded by its gain-bandwidth gm_CG / (2 pi C_CP), with C_CP about 165 fF
drawn, so a larger R_CG buys gain only at low frequency, and the followers lose 1.8 dB at
slow_hot into 110 fF, their wells and the sinks. With the followers replaced by ideal
unity-gain buffers in an analysis copy (step 3's netlists) the chain gave 15.27 dB and 5.94 dB,
so even a perfect buffer left the noise figure above 5.5 dB at slow_hot. The rows stay open in
signoff/pending with the figures as built. The drawn core's own row (core_ac, 15.5 dB) misses
at slow_hot for the same reason, with 14.69 dB from ``signoff run signoff/balun_core.toml``.

Gain and noise figure over temperature and supply
-------------------------------------------------

The locked corners pair 85 C only with slow devices at 1.08 V and the lowest resistance. The
chain was read again at typical, slow and fast devices at both ends of the supply and of the
temperature range with typical passives, and at 1.08 V and 27 C. Every row is judged at
tt_hot_low (tt, 1.08 V, 85 C) in ``signoff run signoff/satbalun.toml`` at commit 336e884, and
the others are crossings of ``make crossings`` at the same commit, with the noise testbench
added to the chain's testbenches there. Bold figures miss their row.

.. list-table::
   :header-rows: 1

   * - devices, supply, temperature
     - gain (dB)
     - NF (dB)
     - M_CG, M_CAS drain margins (V)
     - core_ac (dB)
   * - tt, 1.08 V, 0 C
     - 14.18
     - 5.19
     - 0.199, 0.228
     - 16.22
   * - tt, 1.32 V, 0 C
     - 15.11
     - 4.97
     - 0.365, 0.407
     - 16.57
   * - tt, 1.08 V, 27 C
     - **13.76**
     - **5.62**
     - 0.184, 0.214
     - 15.84
   * - tt, 1.08 V, 85 C (tt_hot_low)
     - **12.67**
     - **6.59**
     - **0.148**, 0.182
     - **14.88**
   * - tt, 1.32 V, 85 C
     - **13.62**
     - **6.34**
     - 0.322, 0.368
     - **15.27**
   * - ss, 1.08 V, 0 C
     - 14.04
     - 5.27
     - 0.231, 0.258
     - 16.32
   * - ss, 1.32 V, 0 C
     - 15.02
     - 5.03
     - 0.395, 0.436
     - 16.67
   * - ss, 1.08 V, 27 C
     - **13.61**
     - **5.70**
     - 0.215, 0.244
     - 15.92
   * - ss, 1.08 V, 85 C
     - **12.51**
     - **6.71**
     - 0.178, 0.210
     - **14.93**
   * - ss, 1.32 V, 85 C
     - **13.49**
     - **6.44**
     - 0.350, 0.396
     - **15.33**
   * - ff, 1.08 V, 0 C
     - 14.50
     - 5.07
     - **0.169**, 0.199
     - 16.32
   * - ff, 1.32 V, 0 C
     - 15.39
     - 4.86
     - 0.336, 0.379
     - 16.67
   * - ff, 1.08 V, 85 C
     - **12.97**
     - **6.46**
     - **0.121**, **0.155**
     - **14.98**
   * - ff, 1.32 V, 85 C
     - **13.89**
     - **6.21**
     - 0.295, 0.343
     - **15.39**

S11, K, P1dB, the power-down rows, the model's agreement and the supply budget hold at
tt_hot_low, and S11 holds at every one of these crossings (-8.09 dB worst, ff at 1.08 V and
0 C). The standby current misses at ff and 85 C with typical passives too (1.82 and 2.04 uA),
for the leakage listed at fast_hot_low and fast_hot_high. The noise testbench, now run at the
earlier crossings as well, reads 6.73 dB at fast_hot_low, 6.48 dB at fast_hot_high and 5.81 dB
at slow_res_low, and 4.84 to 5.19 dB at the other three.

The bias mirrors the fixed reference, so each stage's current holds over temperature while its
gm falls with mobility. At tt and 1.2 V the gain falls from 14.28 dB at 27 C to 13.22 dB at
85 C, and the noise figure rises from 5.48 to 6.44 dB. The chain loses 1.49 to 1.53 dB of gain
between 0 and 85 C at each process corner and supply above, and 1.08 V takes 0.5 dB at 27 C
(13.76 dB at tt), against 0.28 dB of gain margin at tt. The noise figure has a bound of its own. Every noise source of
the circuit scales with its absolute temperature, and the source's with 290 K. With every gm
held at its 27 C value, F - 1 grows by 358/300, so the 5.48 dB at tt becomes about 6.0 dB at
85 C. The row at 85 C would need 4.96 dB or less at 27 C, 0.5 dB under the chain as built,
which attempts 7 to 9 did not reach.

Three attempts were read on copies of the design with ``signoff sim benches/crossings.toml ac``
(and noise and sp) at each corner, with tt at 1.2 V and 85 C added to the copy as a corner. In
attempts 10 and 11 the testbench's reference stands for a bias mirror whose ratio rises with
temperature, which the plan allows. Attempt 12 redraws the core's load units and extracts them
again.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - gain, NF at tt_hot_low
     - gain, NF at tt, 1.2 V, 85 C
     - what it costs
   * - as built
     -
     - 12.67 dB, 6.59 dB
     - 13.22 dB, 6.44 dB
     -
   * - 10
     - every bias current proportional to absolute temperature (119 uA at 85 C, 91 uA at 0 C)
     - 13.07 dB, 6.27 dB
     - 13.92 dB, 6.06 dB
     - S11 -7.78 dB at tt_hot_low and -7.53 dB at ff, 1.08 V, 85 C; M_CG drain margin 0.033 V
       at tt_hot_low, 0.131 V at slow_hot; sink saturation 0.036 V at slow_hot; gain 13.92 dB
       at slow_cold
   * - 11
     - half that slope, 1 + (T - 27 C) / 600 K (9.7 % more at 85 C, 4.5 % less at 0 C)
     - 12.99 dB, 6.40 dB
     - 13.63 dB, 6.23 dB
     - M_CG drain margin 0.089 V at tt_hot_low and 0.060 V at ff, 1.08 V, 85 C; S11 -7.89 dB
       there. It mends the gain at tt, 1.32 V, 85 C alone (14.07 dB), where the NF reads 6.12 dB
   * - 12
     - R_CG and R_CS 8 % higher (load units 2.31 um long), for margin at 27 C
     - 12.81 dB, 6.54 dB
     - 13.39 dB, 6.38 dB
     - M_CG drain margin 0.145 V at slow_cold (0.17 V row); gain at tt 14.47 dB, NF 5.42 dB,
       since CP's pole takes most of the higher R_CG at 5 GHz

Even attempt 10, which holds gm over temperature, leaves the gain under 14 dB at 85 C except at
1.32 V and the noise figure over 6 dB, and it spends S11 and the drain margins that the
current's own drop sets. More current or load resistance at 85 C runs into M_CG's drain margin
at 1.08 V, already short at tt_hot_low as built, and less of either loses gain. None is
built. The gain and noise figure rows stay open wherever it is 85 C and wherever the supply is
1.08 V at 27 C, and M_CG's drain margin at tt_hot_low and at ff, 1.08 V, 0 and 85 C, each in
signoff/pending with its figure. The same 1.08 V stack and gain-bandwidth bound the rows at
slow_hot.

Noise breakdown at 5 GHz
------------------------

The noise testbench prints each schematic device's part of F - 1 at 5 GHz
(noise_share_core_xmcs and so on) and what no device claims (noise_share_rest). An extracted
leaf renumbers its devices, so benches/noise.py finds the fingers of each schematic device in
the simulated netlist by their model and nets (``satbalun.netlist.match``). The table is from
``signoff sim signoff/satbalun.toml noise`` at tt and at slow_hot on the macro's five extracted
leaves (commit faf37dc).

.. list-table::
   :header-rows: 1

   * - source
     - tt
     - slow_hot
   * - M_CS channel (xmcs)
     - 0.696
     - 0.893
   * - R_B (xrb)
     - 0.302
     - 0.394
   * - M_CG, not cancelled at 5 GHz (xmcg)
     - 0.273
     - 0.439
   * - R_CS (xrcs)
     - 0.252
     - 0.401
   * - R_CG (xrcg1, xrcg2)
     - 0.290
     - 0.474
   * - M_CAS (xmcas)
     - 0.148
     - 0.227
   * - followers (xmfp, xmfn)
     - 0.291
     - 0.561
   * - sinks (xmsp, xmsn)
     - 0.111
     - 0.262
   * - sink degeneration (xrsp, xrsn)
     - 0.128
     - 0.234
   * - bias block
     - 0.010
     - 0.018
   * - every other device, and the rest
     - 0.009
     - 0.016
   * - F - 1 (noise figure)
     - 2.510 (5.45 dB)
     - 3.920 (6.92 dB)

The CS channel is the largest term. It falls as 1/gm_CS, but more CS width loads RFIN, and
S11 is within 0.2 dB of its row at fast_cold. R_B is not cancelled and is bounded as above.
The loads fall with a larger gm R, which the CS stack and the CP headroom bound at slow_cold.

Noise figure at tt
------------------

The noise figure at tt met its row by 3 mdB with the bias block drawn (5.497 dB), and the drawn
routes take it to 5.453 dB. The aim was 5.4 dB at no cost to another row at any corner. Three
attempts were read, numbered on from the attempts at slow_hot above since each also moves the
noise figure there. They were run with ``signoff sim`` on copies with the four blocks
extracted and the routes as the 10 fF estimates (the macro was being drawn), against the same
runs without the change (5.497 dB at tt, 6.980 dB at slow_hot).

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - NF at tt, slow_hot (dB)
     - what it costs
   * - 7
     - 31 % more sink current: sinks of 54 fingers, 15 ohm of degeneration to keep its drop, eight
       follower fingers
     - 5.437, 6.900
     - 19.16 mW at tt; gain 0.13 dB lower at slow_hot and 0.11 to 0.15 dB lower at the other
       corners, since the sinks' output conductance and the followers' capacitance on CP and CN
       rise; the isolbox, still 9 um wide, fails DRC
   * - 8
     - more degeneration at the same current: 27 ohm (rppd 9 um by 0.65 um) instead of 20 ohm,
       the reference's rppd 1.85 um long so that the mirror keeps its ratio, eight follower
       fingers for the larger drop, the isolbox 9.7 um wide; schematic and layout redrawn
     - 5.458, 6.908
     - gain 0.05, 0.04 and 0.09 dB lower at tt, slow_cold and fast_cold (unchanged at
       slow_hot); sink saturation margin at slow_cold 0.058 V against 0.069 V (0.05 V row); K at
       fast_cold 47.3 against 51.2; every other row unchanged, buffer loss 1.71 dB against
       1.79 dB
   * - 9
     - M_CS and M_CAS 1.1 and 1.2 times wider, R_CS divided by the same factor, on copies of the
       extracted core's netlist
     - 5.33, 6.77 (1.1); 5.22, 6.67 (1.2)
     - S11 at fast_cold -7.86 and -7.58 dB (-8 dB row); imbalance at 2 GHz at slow_hot 0.7 to
       0.8 dB nominal; M_CAS drain margin at slow_cold 0.181 V (0.17 V row)

With the five route estimates at 2 fF, about what the drawn routes hold, attempt 8 read
5.411 dB at tt and 6.847 dB at slow_hot. None of the three reaches 5.4 dB at no cost. Attempt 8
spends gain margin at three corners and a third of the sink saturation margin at slow_cold for
about 0.04 dB, attempt 7 spends gain and power, and attempt 9 breaks S11, so none is built and
the design stays as drawn, 5.453 dB at tt, under its row by 0.047 dB. The CS path holds the
largest lever (0.95 of F - 1 in M_CS and R_CS) but needs the input match reworked first, since
the CS gate is the largest capacitance on RFIN.

Noise figure at tt under mismatch
---------------------------------

The row nf_mismatch reads the noise testbench's worst noise figure from 2 to 5 GHz over 20
mismatch samples at tt (the kit's mismatch models for devices, resistors and capacitors, the
macro with all five leaves extracted). At commit 2844102 it read 5.60 dB (sample 14), with
7 of the 20 samples over 5.5 dB, the nominal figure 5.48 dB and a spread of 0.060 dB rms
(failure note, noise figure at tt over its row under mismatch). Six attempts were drawn,
extracted and read with ``signoff sim signoff/satbalun.toml noise --corner tt --samples N``,
numbered on from the attempts above; each was also read with ac, sp and balance at every
corner of the chain's configuration and, where it moved the bias block, with pd_static at
fast_hot_low and fast_hot_high (``signoff sim benches/crossings.toml pd_static --corner
NAME``), where the standby is listed at 1.82 and 2.04 uA.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - NF at tt: nominal, worst of 20 samples, over 5.5 dB
     - what it costs
   * - as built
     -
     - 5.483, 5.596 dB, 7 of 20
     -
   * - 13
     - M_CS 6 % more current (CS replica fingers 3.3 um instead of 3.5 um), R_CS a load unit
       4.2 um wide (149 ohm) to hold CN, M_CAS 60 fingers, xrcasb 8.95 um to keep X
     - 5.408, 5.513 dB, 1 of 20 (2 of 60, 0.050 dB rms)
     - every other row held: M_CAS drain margin 0.176 V at tt_hot_low, M_CS drain margin
       0.015 V at slow_hot, imbalance 0.85 dB; gain and NF at slow_hot 12.26 and 6.89 dB
   * - 14
     - 13, with the CS replica twelve fingers fed 600 uA from six PMOS outputs of 320 um
       (0.31 uA/um) and the reference pair 16 um / 2 um
     - 5.419, 5.453 dB, 0 of 20 (0 of 60, worst 5.473 dB, 0.029 dB rms)
     - standby 1.99 uA at fast_hot_low and 2.22 uA at fast_hot_high, 0.17 and 0.18 uA over the
       listed figures, from 960 um more PMOS width leaking in power-down; macro 324.6 um wide;
       left out
   * - 15
     - 14 with the PMOS mirror at 0.63 uA/um: diode and the 100 uA outputs 160 um, IBCS three
       outputs of 320 um
     - 5.457 dB nominal; worst of 60 5.522 dB, 3 over (4 with the reference pair 18 um / 2 um)
     - every line 1.1 % lower at tt; standby 1.78 and 2.00 uA
   * - 16
     - the mirror at 0.42 uA/um: 240 um, IBCS three outputs of 480 um
     - 5.434, 5.502 dB, 1 of 20 (1 of 60, 0.031 dB rms)
     - standby 1.89 and 2.11 uA
   * - 17
     - 16 with M_CS 3 % more (replica fingers 3.2 um), R_CS 3 % lower (4.33 um), M_CAS 62
       fingers
     - 5.395, 5.451 dB, 0 of 20 (0 of 60, worst 5.467 dB)
     - imbalance 1.04 dB at slow_hot (1 dB row); left out
   * - 18, built
     - 16 with M_CS 1 % more (replica fingers 3.27 um)
     - 5.420, 5.474 dB, 0 of 20 (0 of 120, worst 5.483 dB, 0.033 dB rms)
     - standby 1.89 and 2.11 uA, 0.07 uA over the listed figures; every row met before is met

The CS current is bounded from both sides. More of it lowers CN through R_CS against M_CAS's
drain margin at tt_hot_low (0.17 V row), so R_CS must fall with it, and a lower gm_CS R_CS
against gm_CG R_CG takes the imbalance at slow_hot to its row (attempt 17).
The spread is bounded by the replica's area, since the replica must run at M_CS's density;
doubling its current doubles its area. The PMOS mirror's density trades the lines' level
against the leakage in power-down. With the kit's mismatch under 120 further seeds (an
ngspice deck of the noise testbench's netlist with ``.option seed`` from 101 to 220, seven
points from 2 to 5 GHz) attempt 18 read 5.41 dB on average, 0.036 dB rms, and one seed read
5.55 dB; the next worst read 5.48 dB. One group's mismatch alone (40 seeds each) gives
0.023 dB rms from the CS replica, 0.014 dB from the reference pair, 0.011 dB from M_CS and
0.012 dB from the buffer.

Attempt 18 as built, in ``signoff run signoff/satbalun.toml`` at commit 50d30c2: nf_mismatch
reads 5.474 dB (sample 12), and the noise figure without mismatch 5.42 dB at tt, 6.89 dB at
slow_hot (6.96 dB before), 4.99 dB at slow_cold, 4.66 dB at fast_cold and 6.53 dB at tt_hot_low
(6.59 dB before). The gain reads 14.30, 12.26, 14.40, 15.57 and 12.70 dB at tt, slow_hot,
slow_cold, fast_cold and tt_hot_low (12.24 and 12.67 dB before at slow_hot and tt_hot_low),
S11 -8.21 dB at fast_cold, the imbalance 0.85 dB and the phase error 6.6 degrees at slow_hot.
The margins that the CS current spends read 0.013 V for M_CS's drain at slow_hot, 0.177 V for
M_CAS's drain at tt_hot_low, and 0.206 V of cascode headroom at slow_cold. Power is 16.67 mW
at tt (16.12 mW before: the replica's 300 uA more and M_CS's 6 %), and the standby 0.46 uA
at tt_hot_low. The core's own gain reads 14.65 dB at slow_hot (14.59 dB before) and the bias
lines' ratio 12.3 % at fast_cold (14.2 % before). The macro is 326.6 um by 184.5 um.

``make crossings`` at commit 50d30c2 (with the crossings' IBCS and IBBUF levels then written
again from its ac runs and bias_ratio run again) moves each listed crossing by at most 0.09 dB
of gain (the core's own gain, which rises), 0.07 dB of noise figure (which falls), 0.007 V of
drain margin and 0.07 uA of standby; the chain's gain falls by at most 0.04 dB: gain 12.60 dB at
fast_hot_low (12.61 before) and 13.42 dB at fast_hot_high (13.46), the noise figure 6.68 and
6.45 dB there (6.73 and 6.48), M_CAS's drain margin 0.134 V at fast_cold_low (0.138), the
standby 1.89 and 2.11 uA at ff and 85 C (1.82 and 2.04), and the bias lines 2.4 to 12.3 % over
their ratio (1.8 to 14.2 %). M_CG's drain margin at ff, 1.08 V, 0 C with typical passives now
reads 0.175 V and meets its row. At ff, 1.32 V, 0 C the standby transient of pd_static ran 30
minutes without finishing and the target stopped; the remaining crossings were run one by one
with the same commands, and at ss, 1.08 V, 27 C that transient ran over 4 minutes and was
stopped, so the standby at these two crossings is not measured. At the crossings signoff sim
also runs the 20 samples of nf_mismatch, whose row belongs to tt; away from tt they read as
the nf row does.

Noise figure and gain under mismatch with slow devices
------------------------------------------------------

The rows nf_mismatch_slow and gain_mismatch_slow (benches/mismatch.toml, ``make mismatch``,
outside CI) read the noise testbench at ss, 1.2 V, 27 C and the ac testbench at ss, 1.08 V,
0 C, both with typical passives, over 120 mismatch samples each: the kit's mismatch models for
devices, resistors and capacitors, the macro with all five leaves extracted and the supply
resistances in the testbench. These are the conditions at which each row's nominal margin is
least among those where the rows nf and gain are met. At commit 50c6771 the noise figure reads
5.494 dB without mismatch and 5.413 to 5.558 dB over the samples (0.032 dB rms), 41 of them
over 5.5 dB; the gain reads 14.095 dB without mismatch and 13.929 to 14.262 dB (0.065 dB rms),
6 of them under 14 dB. The noise figure at tt under mismatch holds (5.474 dB, row
nf_mismatch).

One group's mismatch alone, with the kit's switch mm_ok = 0 on every other device of the
extracted netlists, over 30 seeds at each condition, gives these spreads:

.. list-table::
   :header-rows: 1

   * - group
     - NF at ss, 1.2 V, 27 C (dB rms)
     - gain at ss, 1.08 V, 0 C (dB rms)
   * - CS replica (M_CSR and its cascode)
     - 0.025
     - 0.052
   * - reference pair
     - 0.011
     - 0.024
   * - M_CS
     - 0.010
     - 0.020
   * - buffer (0.012 dB of noise figure from its sink reference alone)
     - 0.010
     - 0.005
   * - PMOS diode
     - 0.006
     - 0.013
   * - cascode-gate replica
     - 0.005
     - 0.012
   * - CG replica
     - 0.003
     - 0.013
   * - every device
     - 0.033
     - 0.071

With 120 samples, the CS replica's mismatch switched off and M_CS carrying 2 % more (the
nominal step of attempt 20), the rest of the circuit still takes 5 samples over 5.5 dB (worst
5.551 dB, 0.027 dB rms) and 1 under 14 dB (13.968 dB, 0.053 dB rms). The spread alone cannot
be brought under the nominal margins of 0.006 dB and 0.095 dB; the nominal figures must move.

At ss, 1.2 V, 27 C the noise figure rises from 4.34 dB at 2 GHz to 5.49 dB at 5 GHz, and the
gain's minimum is at 5 GHz: each core output's pole (CP's near 3 GHz, held there by M_CG's
width for gm_CG = 1/51 ohm) sets both, the gain-bandwidth bound of the gain row at slow_hot.
What moves the nominal figures is current, measured on the extracted netlists with one line's
PMOS outputs 4 % wider: 4 % more IBCS gives -0.048 dB of noise figure and +0.096 dB of gain at
these conditions and costs 15 mV of M_CAS's drain margin at ss, 1.08 V, 0 C; 4 % more on every
line gives -0.086 and +0.174 dB and costs 25 mV there. M_CAS's drain margin at tt_hot_low has 6.8 mV over its row and
M_CS's at slow_hot 12.7 mV, so about 2 % more CS current is all that fits. Lowering X (xrcasb
3 % lower, with that 2 %) moves margin from M_CS to M_CAS but costs 0.02 dB of gain and 0.01 dB
of noise figure, leaving M_CS 4 mV at slow_hot; M_CAS ten per cent wider with 3 % more CS
current reads 5.468 dB nominal (5.471 dB with 2 %), since CN's capacitance takes back what the
current gives, and 0.159 V of M_CAS drain margin at tt_hot_low.

Three attempts were read, numbered on from the attempts above, with ngspice on copies of the
run folders of ``signoff run signoff/satbalun.toml`` (the locked corners and tt_hot_low, with
the 20 samples of balance and of nf_mismatch), of ``make mismatch`` and of ``signoff sim
benches/crossings.toml pd_static --corner fast_hot_low`` at commit 50c6771, each run's extracted
netlist changed: device multipliers for more fingers, and widths or lengths. Nothing was drawn;
the testbenches' own scripts read the figures.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - NF at ss, 1.2 V, 27 C; gain at ss, 1.08 V, 0 C: worst of 120 samples, how many miss
     - what it costs
   * - as built
     -
     - 5.558 dB, 41 over; 13.929 dB, 6 under
     - standby 1.89 uA at fast_hot_low; power 16.67 mW
   * - 19
     - the CS replica twice the area at twice the current (24 fingers and their cascodes fed
       1.2 mA from six PMOS outputs of 480 um); the reference pair twice the area (22.6 um /
       2.83 um, the same density)
     - 5.542 dB, 33 over (0.027 dB rms); 13.962 dB, 4 under (0.052 dB rms)
     - standby 2.11 uA at fast_hot_low (+0.22 uA, of which 0.21 uA is the IBCS outputs'
       leakage); power 17.39 mW; S11 -8.19 dB at fast_cold; every other row held
   * - 20
     - 19 with M_CS 2 % more current (the replica 2 % smaller)
     - 5.518 dB, 7 over (0.026 dB rms, mean 5.460 dB); 14.011 dB, none under (0.051 dB rms)
     - M_CAS drain margin 0.1705 V at tt_hot_low (0.17 V row), M_CS's 0.010 V at slow_hot;
       standby 2.11 uA; power 17.45 mW; S11 -8.19 dB; gain and NF at slow_hot 12.29 and 6.87 dB
   * - 21
     - 20 with the CS replica three times the area (1.8 mA) and the buffer's sink reference
       twice the area (IBBUF 200 uA, its resistor half)
     - 5.511 dB, 3 over; 14.007 dB, none under
     - standby 2.35 uA at fast_hot_low (+0.47 uA); power 18.38 mW; S11 -8.17 dB; phase error
       7.0 degrees at slow_hot

None is built. The noise figure row stays out of reach at ss, 1.2 V, 27 C: without any CS
replica mismatch five samples still miss, and the 0.05 dB more of nominal margin that the rest
of the spread asks for needs about 4 % more CS current, twice what the drain margins at
1.08 V leave. Attempts 20 and 21 hold the gain row over these 120 samples, by 0.011 and 0.007 dB,
with 0.5 mV of M_CAS drain margin at tt_hot_low, and the run without replica mismatch finds a
sample under 14 dB on about the same nominal gain, so the hold rests on these seeds; both raise the
listed standby at ff, 85 C by more than a tenth (0.22 and 0.47 uA on 1.89 uA), from the wider
IBCS outputs that leak with their gate at VDD. A switch in series with those outputs to stop
that leakage in power-down was not tried. Both rows stay in signoff/pending with the built
design's figures and the best attempt's.

Runs at the crossings
---------------------

Each block's shortest testbench was run once outside CI at the crossings that the locked
corners leave out (``make crossings``, at commit 6c495b3 with the crossing runner's exit
handling amended): loads, ac and sp on the chain (``signoff sim benches/crossings.toml BENCH
--corner NAME``), core_ac on the drawn core, buffer_ac on the drawn buffer and clamp_load on
the drawn clamp, each through its own configuration with the crossings of
benches/crossing_corners.toml.

.. list-table::
   :header-rows: 1

   * - crossing
     - process, supply, temperature, passives
     - result
   * - slow_cold_high
     - ss, 1.32 V, 0 C, res and cap wcs
     - every row met; gain 15.35 dB, core_ac 17.20 dB, S11 -8.40 dB
   * - fast_hot_low
     - ff, 1.08 V, 85 C, res and cap bcs
     - gain 12.67 dB and core_ac 14.69 dB missed; every bias margin met
   * - slow_res_low
     - ss, 1.2 V, 27 C, res bcs
     - gain 13.84 dB missed (14.12 dB before the buffer was drawn); core_ac 15.84 dB met
   * - fast_res_high
     - ff, 1.2 V, 27 C, res wcs
     - every row met; gain 14.81 dB, M_CG drain margin 0.174 V against 0.17 V
   * - fast_cold_low
     - ff, 1.08 V, 0 C, res wcs, cap and hbt bcs
     - M_CG drain margin 0.110 V and M_CAS drain margin 0.141 V against 0.17 V missed; gain 14.64 dB, S11 -8.09 dB

The buffer's loss stays between 1.31 and 1.74 dB, its input between 50 and 54 fF, and the
clamp between 22.8 and 23.3 fF at every crossing. At fast_cold_low the CG current is about 8 %
above its slow-corner value (CP sits 0.51 V under VDD against 0.48 V at slow_cold on the same
R_CG), so R_CG's drop eats the drain margin. Mending it would lower R_CG or the CG current, and
with them the gain that already misses at slow_hot, so the two margins are listed in
signoff/pending with the misses at fast_hot_low and slow_res_low.

With the power-down mode and the bias block drawn, ``make crossings`` was run again at commit
f0c5b24 (the pd_static testbench with the gear integration of the next commit). It adds
pd_static on the chain and bias_ratio on the drawn bias block, and one more crossing,
fast_hot_high (ff, 1.32 V, 85 C, res, cap and hbt bcs), where the power-down leakage is
largest. The chain's figures at the five earlier crossings are unchanged to within 0.01 dB
and 1 mV.

.. list-table::
   :header-rows: 1

   * - crossing
     - chain and drawn blocks
     - standby (uA)
     - PD threshold over VDD
     - bias_ratio (%)
   * - slow_cold_high
     - every row met
     - 0.0014
     - 0.516
     - **7.6**
   * - fast_hot_low
     - gain 12.67 dB and core_ac 14.69 dB missed
     - **1.82**
     - 0.533
     - **7.7**
   * - slow_res_low
     - gain 13.83 dB missed
     - 0.0040
     - 0.515
     - 4.4
   * - fast_res_high
     - every row met
     - 0.18
     - 0.522
     - **10.8**
   * - fast_cold_low
     - M_CG and M_CAS drain margins 0.110 and 0.141 V missed
     - 0.046
     - 0.529
     - **7.3**
   * - fast_hot_high
     - gain 13.51 dB and core_ac 15.04 dB missed; every margin met
     - **2.04**
     - 0.518
     - **13.2**

The gain at fast_hot_high misses for the reason it misses at slow_hot and fast_hot_low: 85 C
with the lowest load resistance. The standby current misses at the two fast, hot crossings
through the leakage of M_CG, the sinks and the bias block (power-down record), and the bias
lines run over their ratio wherever the NMOS mirror's drains sit far apart (failure note, bias
lines off their ratio). Each is listed in signoff/pending. The buffer's loss stays between 1.31
and 1.74 dB and the clamp between 22.7 and 23.3 fF at every crossing.

With the macro drawn, the chain's ac testbench was run again at the four crossings where a row
was listed (fast_hot_low, slow_res_low, fast_cold_low, fast_hot_high), core_ac on the drawn core
at fast_hot_low and fast_hot_high, and pd_static at fast_hot_low and fast_hot_high
(``signoff sim benches/crossings.toml ac --corner NAME`` and the same for core_ac and
pd_static, at commit 9158bbb). The other benches and crossings, met before, were not run again.

.. list-table::
   :header-rows: 1

   * - crossing
     - gain (dB)
     - core_ac (dB)
     - M_CG, M_CAS drain margins (V)
     - standby (uA)
   * - fast_hot_low
     - **12.84**
     - **14.66**
     - 0.186, 0.220
     - **1.82**
   * - slow_res_low
     - 14.03
     - not run
     - 0.361, 0.395
     - not run
   * - fast_cold_low
     - 14.82
     - not run
     - **0.110**, **0.141**
     - not run
   * - fast_hot_high
     - **13.67**
     - **15.01**
     - 0.368, 0.413
     - **2.04**

The drawn routes take the gain at slow_res_low from 13.83 to 14.03 dB, over the row, so that
crossing is no longer listed. The drain margins at fast_cold_low and the standby current at
85 C are unchanged.

With the supply drawn for its current and the network's resistances in the testbench, ``make
crossings`` was run again at commit 946ce2a, every testbench at every crossing.

.. list-table::
   :header-rows: 1

   * - crossing
     - gain (dB)
     - core_ac (dB)
     - M_CG, M_CAS drain margins (V)
     - S11 (dB)
     - standby (uA)
     - bias_ratio (%)
   * - slow_cold_high
     - 15.36
     - 17.04
     - 0.331, 0.374
     - -8.35
     - 0.0014
     - **7.6**
   * - fast_hot_low
     - **12.61**
     - **14.57**
     - 0.184, 0.217
     - -8.22
     - **1.82**
     - **7.7**
   * - slow_res_low
     - **13.80**
     - 15.71
     - 0.358, 0.392
     - -8.41
     - 0.0040
     - 4.4
   * - fast_res_high
     - 14.79
     - 16.45
     - 0.172, 0.213
     - -8.11
     - 0.18
     - **10.8**
   * - fast_cold_low
     - 14.58
     - 16.52
     - **0.108**, **0.138**
     - -8.01
     - 0.046
     - **7.3**
   * - fast_hot_high
     - **13.46**
     - **14.92**
     - 0.365, 0.410
     - -8.34
     - **2.04**
     - **13.2**

The supply's metal on CP and CN takes the gain at slow_res_low from 14.03 dB back under the row,
to 13.80 dB, so that crossing is listed again in signoff/pending. It is held by the same bound
as the gain at slow_hot (the attempts above). The core's third supply drawing, which took
capacitance off its RF nets again (failure note, supply metal on the core's RF nets), brought
the gain at tt from 14.17 dB to 14.28 dB. It leaves CP, CN and IN 3.1, 4.0 and 2.2 fF above the
drawing before the supply work, most of it the Metal2 that the straps' current density needs. S11 at fast_cold_low holds by 0.01 dB and M_CG's drain margin at fast_res_high by
2 mV. The buffer's loss stays between 1.40 and 1.83 dB, its input between 57 and 60 fF, and the
clamp between 23.1 and 23.7 fF.

``make crossings`` at commit 336e884, with the noise testbench and the crossings with typical
passives added, read the same figures at these six crossings. The noise figures there and the
new crossings are in the section on the gain and noise figure over temperature and supply.

Corner record
=============

The chain meets every row at every locked corner with the core drawn and extracted, except
the gain and the noise figure at slow_hot. Both rows stay open in signoff/pending with the
figures below. This page keeps the figures of each corner, the attempts made at the two open
rows, the reasons they are out of reach, the noise breakdown and the runs at the crossings.

Unless a row says otherwise, the figures come from ``signoff run signoff/satbalun.toml`` on
the extracted core (capacitance-only extraction of the drawn balun core, the other blocks
from their schematics with estimated route loads), with 20 mismatch samples for the
imbalance and the phase.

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
     - 14.60
     - 12.48
     - 14.60
     - 15.97
     - 14 min
   * - noise figure, worst 2 to 5 GHz (dB)
     - 5.43
     - 6.89
     - 5.02
     - 4.65
     - 5.5 max
   * - S11, worst 2 to 5 GHz (dB)
     - -8.39
     - -8.45
     - -8.36
     - -8.27
     - -8 max
   * - imbalance, worst of 20 samples (dB)
     - 0.70
     - 0.76
     - 0.88
     - 0.63
     - 1 max
   * - phase error, worst of 20 samples (deg)
     - 5.96
     - 7.56
     - 6.63
     - 5.04
     - 10 max
   * - input P1dB at 3.5 GHz (dBm)
     - -8.06
     - -9.35
     - -11.25
     - -7.77
     - -20 min
   * - K, least from 10 MHz to 30 GHz
     - 60
     - 79
     - 56
     - 49
     - above 1
   * - chain output, -40 dBm sensor (dBm)
     - -24.9
     - -26.6
     - -24.6
     - -23.7
     - -30 min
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
   * - sink Vds - Vdsat (V)
     - 0.212
     - 0.083
     - 0.069
     - 0.346
     - 0.05 min

Power is 16.15 mW at tt against 20 mW, and the transient gain of the chain with the -40 dBm
sensor at tt is 16.29 dB. The ac testbench also reruns at 0.9 of the corner's supply: the
gain falls by 0.52 dB at tt and by 0.80 dB at slow_hot (gain_supply_move_db).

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
     - 0.56
     - 0.18
     - -0.30
     - 5.11
   * - slow_hot
     - 0.62
     - 0.24
     - -0.25
     - 6.72
   * - slow_cold
     - 0.26
     - -0.15
     - -0.65
     - 5.67
   * - fast_cold
     - 0.45
     - 0.08
     - -0.40
     - 4.17

The spread under mismatch comes mostly from the CS replica and the PMOS outputs that feed the
replicas. The CS replica is fed 300 uA at a ninth of M_CS, and the PMOS mirror is
320 um / 1 um, so that its outputs hold their ratio while their drains sit at different
voltages. The standard deviation of the worst imbalance over the 20 samples is 0.074 dB at
tt, 0.080 dB at slow_hot, 0.092 dB at slow_cold and 0.058 dB at fast_cold (``signoff sim
signoff/satbalun.toml balance --corner NAME``), so the worst sample is set mostly by the
nominal curve, which reaches -0.65 dB at 5 GHz at slow_cold.

Attempts at the gain and the noise figure at slow_hot
-----------------------------------------------------

Each step below was run at slow_hot with ``signoff sim signoff/satbalun.toml ac --corner
slow_hot`` and ``signoff sim signoff/satbalun.toml noise --corner slow_hot`` on the netlist of
that step. Steps 0 to 2 are schematics with the first cut's estimated wire loads in the core
and the repaired noise figure source. Step 3 is the present design on the extracted core.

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

Why the gain and noise figure rows are out of reach
---------------------------------------------------

The gain at 5 GHz is set by the gain-bandwidth of each core output. The common-gate
device's input conductance is fixed near 1/51 ohm less R_B's share, and CP carries M_CG's
overlap and junction, the follower input, the coupling plate and the drawn wiring, so a
larger R_CG buys gain only at low frequency. The followers then lose close to 3 dB at
slow_hot into 100 fF, their isolbox well and the sinks. With the followers replaced
by ideal unity-gain buffers in an analysis copy (``signoff sim signoff/satbalun.toml ac
--corner slow_hot`` and ``noise --corner slow_hot``, extracted core) the chain gives 15.27 dB
and 5.94 dB. So even a perfect buffer leaves the noise figure above 5.5 dB at slow_hot, and a
real follower pair costs more than the 1.3 dB of margin that the core alone has on the gain
row.

The headroom rows at slow_cold are not what limits the gain at slow_hot. Sizing searches
outside the project's testbenches (ngspice on the schematic, with the drawn core's
capacitances as lumped loads) found no sizing above about 13.1 dB at slow_hot, even with the
0.2 V headroom rules relaxed to 0.12 V. Raising R_B for noise is bounded by VDD - V_GCG and
by M_CG's drain margin at slow_cold, which sit 18 mV and 7 mV above their rows. The rows
stay open in signoff/pending with the figures of step 3. The drawn core's own row (core_ac,
15.5 dB, the chain's 14 dB plus the followers' 1.5 dB budget) misses at slow_hot for the
same reason, with 14.17 dB from ``signoff run signoff/balun_core.toml``, and stays open with
them.

Noise breakdown at slow_hot, 5 GHz
----------------------------------

The noise testbench prints each instance's part of F - 1 at 5 GHz (noise_share_*). The table
is from ``signoff sim signoff/satbalun.toml noise --corner slow_hot --schematic``, the
schematic without the core's wiring, where the devices keep their names (NF 6.44 dB,
F - 1 = 3.41). On the extracted core the core's devices are listed finger by finger; there the
core gives 2.85, the buffer 1.02 and the bias 0.02 of F - 1 = 3.89.

.. list-table::
   :header-rows: 1

   * - source
     - part of F - 1
   * - M_CS channel (xmcs)
     - 0.86
   * - R_B (xrb)
     - 0.39
   * - R_CS (xrcs)
     - 0.36
   * - M_CG, not cancelled at 5 GHz (xmcg)
     - 0.33
   * - R_CG (xrcg1, xrcg2)
     - 0.44
   * - M_CAS (xmcas)
     - 0.17
   * - followers (xmfp, xmfn)
     - 0.43
   * - sinks with their degeneration (xmsp, xmsn, xrsp, xrsn)
     - 0.38
   * - bias
     - 0.02

The CS channel is the largest term. It falls as 1/gm_CS, but more CS width loads RFIN, and
S11 is within 0.3 dB of its row at fast_cold. R_B is not cancelled and is bounded as above.
The loads fall with a larger gm R, which the CS stack and the CP headroom bound at slow_cold.

Runs at the crossings
---------------------

Each block's shortest testbench was run once outside CI at the crossings that the locked
corners leave out: ``signoff sim benches/crossings.toml BENCH --corner NAME`` for loads
(clamp and buffer) and ac (the chain with its bias margins), and ``signoff sim
benches/crossings_core.toml core_ac --corner NAME`` for the core alone.

.. list-table::
   :header-rows: 1

   * - crossing
     - process, supply, temperature, passives
     - result
   * - slow_cold_high
     - ss, 1.32 V, 0 C, res and cap wcs
     - every row met; gain 15.62 dB, core_ac 16.54 dB
   * - fast_hot_low
     - ff, 1.08 V, 85 C, res and cap bcs
     - gain 12.99 dB and core_ac 14.26 dB missed; every bias margin met
   * - slow_res_low
     - ss, 1.2 V, 27 C, res bcs
     - gain 14.12 dB met; core_ac 15.35 dB missed; every bias margin met
   * - fast_res_high
     - ff, 1.2 V, 27 C, res wcs
     - every row met; gain 15.11 dB, M_CG drain margin 0.174 V against 0.17 V

The clamp and buffer loads stay between 26 and 62 fF at every crossing. The misses at
fast_hot_low are the gain-bandwidth bound of the gain row at 85 C and 1.08 V, and are listed
in signoff/pending with the row at slow_hot.

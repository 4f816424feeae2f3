Python model
============

The model (satbalun/model.py) is the small-signal nodal equations of the whole chain, written
with the parameters that a designer sizes it by. Each transistor enters through its gm, gmb,
gds, drain noise and capacitances at the operating point of the corner, each resistor through
its value, and each node through what it carries to ground besides its devices (wiring,
plates, replica diodes), which is fitted. Gain, input match, imbalance, phase and noise figure
all follow from the same equations. Compression is added per stage from a describing function
fitted on that block alone.

Equations
---------

KCL is written at every node of the core and of the two buffer sides, with VDD and VSS as AC
ground:

================  ==========================================================================
node              branches
================  ==========================================================================
in                R_B, M_CG's source, the plate of C_CS, the clamp, the sensor
gcs               C_CS, M_CS's gate, the bias filter (fitted)
cp                R_CG, M_CG's drain, the buffer's coupling plate
gcg               M_CG's gate, the replica and decoupling (fitted), the bias line, C_tie
gcas              M_CAS's gate, its replica (fitted), the bias line, C_tie
x                 M_CS's drain, M_CAS's source
cn                R_CS, M_CAS's drain, the buffer's coupling plate
gate, out, sink   each buffer side: follower gate behind its plate, output with the 100 fF
                  load, sink source on its 20 ohm
================  ==========================================================================

The routes between blocks, which no block's testbench holds, are read from the top level's
cparasitic elements (10 fF each on RFIN, CP, CN, OUTP and OUTN) and added as capacitors on in,
cp, cn and the two outputs. A route on a net that the model has no node for stops the
testbench.

A transistor carries i_d = gm v_gs + gmb v_bs + gds v_ds from drain to source and the charge
matrix dQ_x/dV_y of PSP over its drain, gate, source and bulk. The matrix is not symmetric in
saturation (cdg is many times cgd), and the model keeps it whole. Overlaps and junctions are
plain capacitors.

The two path gains are v(cp)/v(in) and v(cn)/v(in) from the solved equations, and the chain's
gain is (v(outp) - v(outn))/v(in). For hand work the model also gives each path's dominant
pole: R_CG against everything on CP (3.37 GHz at tt), R_CS against CN (5.69 GHz) and the
cascode node, gm + gmb of M_CAS against X (14.9 GHz). Note that the CG gate and the cascode
gate move at a tenth to a quarter of v(in), because their decoupling is kept small on
purpose. A model that held them at ground read the CG path 9 % low.

Parameters
----------

================================  =====================================================  ===============
parameter                         meaning                                                block deck
================================  =====================================================  ===============
cg, cs, cas, follower, sink       gm, gmb, gds, sid and capacitances, summed over the    op
                                  fingers found by their nets in the netlist
r_b, r_cg, r_cs, r_sink           V / I across each resistor at the operating point      op
c_ccs, c_tie, c_couple            the MIM plates, from their own capacitance             op
ibcg, ibcs, ibcas, ibbuf          the bias block's output currents, which feed the       op
                                  block decks
core shunts (g, c a node)         what KCL leaves over at each core node                 core
buffer shunts                     the same at the buffer's input, gate, output, sink     buffer
bias shunts on gcg and gcas       admittance of each bias line at its level              bias
g_clamp, c_clamp                  the clamp at the input's level                         clamp
core and buffer compression       r3, r5 of y = a1 (x + r3 x^3 + r5 x^5)                core_tran,
                                                                                         buffer_tran
================================  =====================================================  ===============

The decks are in benches/model/ and run through the corner's $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, so the core in them is the extracted one. op is the whole chain at its
operating point. core is the balun core alone from a 51 ohm source through 20 pF, fed the
bias currents that op gave and loaded by the buffer's input capacitance. buffer is the buffer
alone, driven in antiphase at the core's output levels into 100 fF. clamp and bias are those
blocks alone with their ports held at the chain's levels. Shunts are fitted from 2 to 5 GHz
as a conductance (the mean) and a capacitance (least squares through the origin). A shunt is
what the devices' quasi-static description leaves over, so it can come out negative. The CG
and cascode gates show this most, because C_tie joins them and the split of their shunts
between the two nodes is poorly defined, while their sum is not.

Noise
-----

The noise factor is 1 plus the output noise of each source over that of the 51 ohm source at
290 K, all through the same equations. The sources are the channels of M_CG, M_CS, M_CAS, the
followers and the sinks (PSP's sid), and R_B, R_CG, R_CS and the sinks' 20 ohm (4kT/R at the
corner's temperature). These are the sources that the noise testbench's breakdown at 5 GHz
found above 1 % of F - 1. The bias lines, the replicas, the CS gate's bias resistor, the
followers' gate resistors and induced gate noise are left out. Together they put the model's
NF 0.10 to 0.13 dB under the transistors'.

Compression
-----------

Each stage has a describing function a1 (1 + 3/4 r3 a^2 + 5/8 r5 a^4) fitted to a
stepped-power transient at 3.5 GHz of that block alone, within 3 dB of its small-signal gain:
the core against its input-pin amplitude and the buffer against its amplitude per side. The
core limits the chain. It falls 1 dB near 0.1 V at the pin, where the buffer has lost under
0.1 dB. The chain's gain at a power is the linear gain times both factors. The third-order
intercept follows from the small-signal curvature, a_ip3^2 = 4 / (3 |r3|), with the buffer's
r3 referred to the input through the core's gain.

Agreement with the transistors
------------------------------

The figures below are from `signoff run signoff/satbalun.toml` at commit daecd0d on
2026-12-23, the model testbench at each corner with the core extracted, at 3.5 GHz and without
mismatch. The transistors' input P1dB is from the p1db testbench of the same run.

=========  ==========  ===========  ========  =========  ==========  ===========  ===========  ============  ==========  ===========
corner     gain model  gain trans.  NF model  NF trans.  imb. model  imb. trans.  phase model  phase trans.  P1dB model  P1dB trans.
=========  ==========  ===========  ========  =========  ==========  ===========  ===========  ============  ==========  ===========
tt         16.28       16.29        4.65      4.77       +0.21       +0.18        3.0          2.4           -8.63       -8.06
slow_hot   14.20       14.20        5.96      6.09       +0.29       +0.24        4.3          3.6           -9.79       -9.35
slow_cold  16.50       16.52        4.24      4.35       -0.18       -0.15        3.3          2.7           -11.25      -11.25
fast_cold  17.67       17.68        3.96      4.08       +0.09       +0.08        2.3          1.8           -8.34       -7.76
=========  ==========  ===========  ========  =========  ==========  ===========  ===========  ============  ==========  ===========

Gain, NF and imbalance are in dB, phase error in degrees and P1dB in dBm of available power.

The model's gain is within 0.015 dB of the transistors' at every corner, against the 1 dB of
the model row. doc/model_record.rst carries the same comparison from 1 to 8 GHz, the
compression curves and the run with the bias mirror-ratio fault, where both gains fall by
about 1.1 dB together.

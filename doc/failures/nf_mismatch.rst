Noise figure at tt over its row under mismatch
==============================================

The row nf reads the noise figure without mismatch, and the balance testbench's 20 samples
read only the imbalance and the phase, so no row saw the noise figure under mismatch. With the
kit's mismatch models at tt, the macro with all five leaves extracted read 5.48 dB without
mismatch and 5.37 to 5.60 dB over 20 samples, 7 of them over 5.5 dB (0.060 dB rms). The row
nf_mismatch now reads the noise testbench's nf_max_db over 20 samples at tt.

Cause. The nominal figure sat 0.02 dB under its row, and the noise cancellation rests on
gm_CS R_CS against gm_CG R_CG, which the bias currents set. Runs with one group's mismatch
alone (30 seeds each, the kit's mismatch switched off elsewhere) put 0.037 dB rms on the CS
replica (six fingers of 3.5 um fed 300 uA), 0.028 dB on the reference pair (8 um / 1 um),
whose error moves every line at once, and about 0.012 dB each on M_CS and the buffer. The
figure falls by about 1.7 dB per unit of relative CS current.

Fix. M_CS carries 6 % more current (replica fingers 3.27 um), with R_CS a load unit 4.2 um
wide so that CN keeps its level and R_CS still tracks R_CG over the resistor corners, and
M_CAS has 60 fingers for its density. The CS replica has twelve fingers fed 600 uA, from three
PMOS outputs of twice the width, and the PMOS mirror runs at 0.42 uA/um, where its extra
width adds 0.07 uA to the standby at ff and 85 C. The reference pair is 16 um / 2 um. The
nominal figure is 5.42 dB, the worst of the row's 20 samples 5.47 dB, and 120 samples of the
noise testbench at tt (``signoff sim signoff/satbalun.toml noise --corner tt --samples 120``)
read 5.34 to 5.48 dB (0.033 dB rms), none over the row. The six attempts and what each cost
are in the corner record (noise figure at tt under mismatch).

Failures met while drawing the fix
----------------------------------

- The CN lane, 1.6 um of Metal2, carried 3.33 mA of the larger CS current against 3.2 mA
  allowed, and ``make supply`` failed. The lane is now 1.75 um wide (3.5 mA allowed).
- With the replica's fingers narrower than M_CS's by 0.3 um, the replica cascode stood lower
  than M_CAS and its gate bus left the cascodes' Metal1 gate line, so LVS found a gate on a net
  of its own. A short Metal1 strap now joins the replica's gate bus to the line at any offset.
- The reference pair at 16 um / 2 um widened the bias block's VSS pin to 41 um, and the macro's
  line down from it, with the VSS riser up to the core widened by the moved buffer, broke the
  30 um TopMetal1 slit rule (Slt.c.TM1) in the wiring leaf's DRC. Both are now at most 28 um
  wide.
- The core's own testbench fed IBCS 300 uA, half of what the doubled replica takes, and read
  12.3 dB at slow_hot. It now feeds 600 uA.
- The pd_static standby transient at ff, 1.32 V, 0 C and at ss, 1.08 V, 27 C no longer
  finishes in ngspice (30 minutes and over 4 minutes). It is not mended; the standby there is
  listed as not measured in signoff/pending.

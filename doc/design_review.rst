Design review
=============

The plan was reviewed before design work, and a second review of the plan followed. Each
finding below gives the case that fails, its severity, what the design does about it, and
the row or run that covers it. Rows named here are rows of signoff/satbalun.toml or of the
locked limits, and a row that is not met yet stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - id
     - severity
     - failing case
     - fix, or the reason for none
     - covered by
   * - DR1
     - serious
     - 51 ohm ports placed straight on RFIN, OUTP and OUTN load the operating point through
       their z0, pull RFIN down and push the common-gate device into triode, so S11 is read
       for a bias the product never has.
     - Each port sits behind a 1 uF testbench DC block, and the 100 fF loads stay on the IP
       side. The sp testbench holds a second copy of the circuit without ports and prints
       how far the two operating points lie apart.
     - rows sp_bias_shift (2 mV) and sp_supply_shift (5 uA), every corner
   * - DR2
     - serious
     - At slow_cold and 1.08 V the common-gate gate and the cascode gate rise to VDD, the
       PMOS mirror output feeding the replica drops into triode and the path currents fall.
     - RFIN sits near 0.3 V and the common-gate device runs at 13 uA/um. The mirror outputs
       run in weak inversion (0.6 uA/um) so that they need little voltage. The 0.2 V rule is
       still missed at slow_cold (0.14 V), and the mirror output is at the edge of saturation
       there.
     - rows gcg_headroom, cascode_headroom, gcg_mirror_saturation, cg_drain_margin,
       cs_drain_margin and sink_headroom, every corner
   * - DR3
     - serious
     - At slow_hot and 5 GHz the chain falls below 14 dB: the low-frequency gain is too small
       for the roll-off and the losses of the corner.
     - The common-gate load is 290 ohm. The budget of 60 fF on CP does not close on this PDK,
       because the common-gate device alone puts about 70 fF of overlap and junction there
       (see the failure note on the CP capacitance). The gain is 14.6 dB at tt and 12.5 dB at
       slow_hot.
     - row gain, every corner and rsens of 38, 51 and 64 ohm
   * - DR4
     - serious
     - The cascode node's pole lags the common-source path alone, and matching only the output
       poles leaves 7 to 15 degrees of phase error at 5 GHz.
     - The paths are matched in delay, with no capacitor added on CN. The phase budget at 2,
       3.5 and 5 GHz is kept in the phase budget document.
     - row phase, 20 mismatch samples at every corner
   * - DR5
     - serious
     - A 2 pF Ccs against about 250 fF of gate divides the common-source gain by 1 dB and
       leaves the outputs unbalanced before any mismatch.
     - Ccs is 4.3 pF. The common-source current, set by the replica ratio, makes up the
       remaining divider loss, because the loads are fixed at exactly 2:1.
     - row imbalance, 20 mismatch samples at every corner
   * - DR6
     - serious
     - The noise budget undercounted the loads, the followers and the attenuation by R_B, so
       the noise figure at slow_hot exceeds 5.5 dB.
     - The noise testbench refers the noise figure to a noiseless 51 ohm source at 290 K. It
       first checks that lone rppd and rhigh resistors give 4kTR and that a resistive pad
       reads its closed-form noise figure. The noise figure is 4.97 dB at tt and 6.40 dB at
       slow_hot.
     - rows nf, rppd_noise, rhigh_noise and pad_nf_error, every corner
   * - DR7
     - minor
     - With the follower gates 0.15 V below VDD the sinks keep about 0.17 V at the slow_cold
       trough and compress early.
     - The follower gates are biased at VDD through rhigh. The sinks keep 0.33 V at
       slow_cold.
     - rows sink_headroom and p1db, every corner
   * - R2.1
     - serious
     - The CP, CN and RFIN wire loads sit in the core's schematic and leave with it once the
       core is drawn and extracted, so no final netlist carries the routes between core,
       buffer and clamp. An ac run at tt with the buffer's two route loads deleted from a
       copy read 0.46 dB more gain and 0.21 dB less imbalance at 5 GHz.
     - The buffer keeps 20 fF on INP and INN and the clamp keeps 10 fF on PAD for good. Only
       the core's own estimates go once it is extracted.
     - rows buffer_input_load and clamp_load, every corner

Coupling plates on the core's outputs
=====================================

The first drawing of the buffer kept the schematic's 40 um by 40 um coupling MIMs. Each
plate's bottom plate put 17 fF on its follower's gate, and through the 2.4 pF plate that
capacitance sits on CP or CN almost whole. The buffer's input read 65 fF at 3.5 GHz against
35 fF on its schematic, and with the 10 fF route estimate the core's outputs carried 177 fF
(ac testbench, cp_ff, tt). Because R_CG is twice R_CS, the same capacitance on both outputs
lowers CP's pole twice as far, so the imbalance fell to -0.86 dB at 5 GHz at slow_cold and the
worst of 20 mismatch samples read 1.07 dB against the 1 dB row (``signoff sim
signoff/satbalun.toml balance --corner slow_cold``). The gain at slow_hot fell from 12.48 to
12.01 dB.

A run with the two gate-to-VSS capacitances deleted from a copy of the extracted netlist read
0.47 dB more gain at slow_hot, so the plate was the main part. A smaller plate trades that
capacitance against the divider that it forms with the follower's gate, and the noise of the
followers referred back through it. Drawn and extracted, with each plate over its own follower
away from the axis (``signoff sim signoff/satbalun.toml ac`` and ``noise``):

.. list-table::
   :header-rows: 1

   * - plate (um)
     - gain at slow_hot (dB)
     - imbalance at 5 GHz, slow_cold (dB)
     - NF at tt (dB)
   * - 20
     - 12.15
     - -0.63
     - 5.55
   * - 25
     - 12.25
     - -0.67
     - 5.52
   * - 30
     - 12.26
     - -0.71
     - 5.51

A plate over 30 um no longer fits beside the axis on its own side. The plates are now 30 um by
30 um (1.35 pF). The imbalance row holds with 20 mismatch samples, but the noise figure at tt,
5.43 dB before the buffer was drawn, now reads 5.51 dB against the 5.5 dB row, which stays
open in signoff/pending with the row's miss at slow_hot.

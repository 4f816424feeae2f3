Phase budget
============

The two paths are matched in delay rather than in poles. The common-source path carries the
cascode node and the Ccs high-pass on top of its output pole, and on the drawn core CN and X
carry more wiring than CP, so CN lags its ideal 180 degrees by more than CP lags its ideal 0
degrees. The joined gate node of M_CG and M_CAS, decoupled by only 0.15 pF, carries part of
CN's antiphase signal into the common-gate gate, which adds lead on CP and gain at the top of
the band. The table gives the lag of each core output behind its ideal phase, referred to
RFIN, the error of the phase difference at OUTP and OUTN, which also holds the followers, and
the imbalance of the outputs.

The figures are printed by the ac testbench (rsens 51 ohm, no mismatch) in
``signoff run signoff/satbalun.toml`` at commit 50d30c2, on the five extracted leaves.

.. list-table::
   :header-rows: 1

   * - corner
     - frequency
     - CP lag (deg)
     - CN lag (deg)
     - output phase error (deg)
     - imbalance (dB)
   * - tt
     - 2 GHz
     - 28.5
     - 29.1
     - 0.6
     - 0.68
   * - tt
     - 3.5 GHz
     - 46.9
     - 48.9
     - 1.8
     - 0.28
   * - tt
     - 5 GHz
     - 61.1
     - 66.3
     - 4.4
     - -0.22
   * - slow_hot
     - 2 GHz
     - 27.3
     - 28.7
     - 1.3
     - 0.76
   * - slow_hot
     - 3.5 GHz
     - 45.2
     - 48.6
     - 3.0
     - 0.37
   * - slow_hot
     - 5 GHz
     - 59.3
     - 66.4
     - 6.0
     - -0.12

The common-source path is the slower one, so any further capacitance on CN or on the cascode
node moves the error up: a 13 fF MIM on CN, tried for the amplitude roll-off, raised the
worst phase error under mismatch to 11.6 degrees at slow_hot on the extracted core. Under
mismatch the worst sample reaches 6.60 degrees at slow_hot against the 10 degree limit
(balance testbench, 20 samples, same run).

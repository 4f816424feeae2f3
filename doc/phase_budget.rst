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
``signoff run signoff/satbalun.toml`` on the extracted core.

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
     - 27.9
     - 29.0
     - 1.0
     - 0.56
   * - tt
     - 3.5 GHz
     - 46.1
     - 48.9
     - 2.4
     - 0.18
   * - tt
     - 5 GHz
     - 60.4
     - 66.4
     - 5.1
     - -0.30
   * - slow_hot
     - 2 GHz
     - 27.1
     - 28.9
     - 1.6
     - 0.62
   * - slow_hot
     - 3.5 GHz
     - 44.9
     - 49.0
     - 3.6
     - 0.24
   * - slow_hot
     - 5 GHz
     - 59.0
     - 66.9
     - 6.7
     - -0.25

The common-source path is the slower one, so any further capacitance on CN or on the cascode
node moves the error up: a 13 fF MIM on CN, tried for the amplitude roll-off, raised the
worst phase error under mismatch to 11.6 degrees at slow_hot on the extracted core. Under
mismatch the worst sample reaches 7.56 degrees at slow_hot against the 10 degree limit
(balance testbench, 20 samples).

Phase budget
============

The two paths are matched in delay rather than in poles. The common-source path carries the
cascode node and the Ccs high-pass on top of its output pole, so CN lags its ideal 180
degrees by a few degrees more than CP lags its ideal 0 degrees. The table gives the lag of
each core output behind its ideal phase, referred to RFIN, and the error of the phase
difference at OUTP and OUTN, which also holds the followers.

The figures are printed by the ac testbench (rsens 51 ohm), from
``signoff sim signoff/satbalun.toml ac --corner tt`` and ``--corner slow_hot``, on the
schematic with its estimated wire loads and no mismatch.

.. list-table::
   :header-rows: 1

   * - corner
     - frequency
     - CP lag (deg)
     - CN lag (deg)
     - output phase error (deg)
   * - tt
     - 2 GHz
     - 19.8
     - 21.3
     - 1.4
   * - tt
     - 3.5 GHz
     - 33.1
     - 36.3
     - 3.0
   * - tt
     - 5 GHz
     - 44.3
     - 50.0
     - 5.2
   * - slow_hot
     - 2 GHz
     - 18.9
     - 20.8
     - 1.8
   * - slow_hot
     - 3.5 GHz
     - 31.8
     - 35.7
     - 3.7
   * - slow_hot
     - 5 GHz
     - 42.8
     - 49.4
     - 6.2

The common-source path is the slower one, so any further capacitance on CN, or on the
cascode node, moves the error up. Under mismatch the worst sample reaches 7.2 degrees at
slow_hot against the 10 degree limit (balance testbench, 20 samples).

Bias lines off their ratio to the reference
===========================================

The bias block's own row holds each line's current within 5 % of its share of IREF (1 for
IBCG, IBCAS and IBBUF, 3 for IBCS), with the lines at their levels in the chain. Once the
block was drawn, the row missed at tt (7.5 %, IBCS) and at fast_cold (14.2 %, IBCS), on the
schematic as on the extraction, so the drawing is not the cause.

Two mirrors add up. The NMOS pair xmn0 and xmn1 are equal, but xmn1's drain sits on PGATE,
0.26 V above the reference diode at tt and 0.46 V above it at fast_cold, and it carries 5.6 %
and 10.3 % more than the reference there. The PMOS outputs then differ from their diode by
-4.4 % to +3.6 %, because their drains sit at the replicas' levels (IBCS 0.54 to 0.64 V, IBCG
and IBCAS 0.2 to 0.4 V under VDD) while the diode sits at PGATE. The chain's rows are met
with these currents, since every corner figure of the chain was taken with them.

Three attempts were run on the bias block alone, with its lines held at the chain's levels:
the bias_ratio testbench run by ngspice with each corner's model sections on copies of
ip/bias.sp, on the circuit of commit 66aaf4d. The as-built figures are those of ``signoff run
signoff/bias.toml`` at commit 45f300b.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - worst error, tt
     - worst error, fast_cold
   * - as built
     -
     - 7.5 %
     - 14.2 %
   * - 1
     - xmn0 and xmn1 at 32 um / 4 um (the same W/L)
     - 6.9 %
     - 12.0 %
   * - 2
     - every PMOS of the mirror at 640 um / 2 um (the same W/L)
     - 6.6 %
     - 12.6 %
   * - 3
     - both changes together
     - 6.0 %
     - 10.5 %

Longer devices hardly move the error, so it is not a matter of channel length alone. The
cure is to hold xmn1's drain at the diode's level, which takes a cascode. A cascoded
reference side needs about two gate-source voltages at the IREF pin, 1.1 V at slow_cold,
above the 1.08 V supply, and a wide-swing cascode needs a bias branch of its own fed from
PGATE, which brings a zero-current state whose start-up would have to be shown. The row stays
open with its figures, and the block is kept as built, because every row of the chain was
closed on its present currents.

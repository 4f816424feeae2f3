Balun core layout
=================

The balun core is the only drawn block. ``layout/balun_core.py`` draws each device with the
kit's SG13_dev PCells in KLayout, one device a run, reads the cells with gdstk and wires
them with straight shapes from Metal1 to TopMetal1 at hand-placed coordinates. ``make
layout`` writes ``build/layout/balun_core.gds``, which is never committed. The device sizes
and the unit counts of the loads are kept in one table at the top of the script, and every
placement is worked out from the drawn sizes, so a resize is an edit of that table.

.. image:: layout.png

The picture is made by ``make picture``, which runs ``klayout -zz -r layout/picture.py`` on
the built GDS.

Floorplan
---------

The block is 129 um by 75 um inside one VSS tap ring of ptap1 cells. The transistors and
resistors lie in a band 14 um high along the bottom edge, so that every transistor stays
within 20 um of the ring (latch-up rule LU.b). The three MIM capacitors sit above the band,
each over the devices that it serves. From left to right the band holds:

- the common-source device M_CS with its cascode M_CAS stacked on it;
- the replicas xmcsr and xmcasr, stacked the same way beside them;
- the rhigh resistors xrfil and xrbcs;
- the load array;
- R_B, then M_CG and its replica xmcgr, turned over so that the drain bus faces the loads and
  the source bus faces Ccs;
- xrbr.

Ccs (IN on its top plate, GCS on its bottom plate) spans the left half. The IBCG and VBCS
decoupling capacitors follow to the right. IBCG and VBCS reach them through two lanes along
the bottom edge, on Metal4 and Metal3, away from CP and CN.

Every transistor has a poly strap and a Metal1 gate bus on one side, its sources taken to a
Metal1 bus on the other side, and its drains taken up on Metal2 from the gate end of each
strip into a drain bus. The drain bus of each CS device lies on the source bus of its
cascode, which keeps the cascode node short.

Matching
--------

R_CG and R_CS are made of one rppd unit (4 um by 1.96 um). R_CG is ``CG_UNITS`` units in
series and R_CS is ``CS_UNITS`` units in parallel, interleaved in one row with the R_CS units
spread evenly among the R_CG units (dummy, R_CG, R_CS, R_CG, dummy today). The dummies have
both ends on VDD, so LVS drops them. Each replica sits beside the device that it mirrors, in
the same row and orientation. The CG pair has the same finger width (2.5 um).

Ports
-----

Every port is labelled on its metal in the top cell.

.. list-table::
   :header-rows: 1

   * - port
     - metal
     - shape
   * - VDD
     - Metal4
     - bus over the bottom ends of the load array
   * - VSS
     - Metal1
     - tap ring
   * - IN
     - Metal1
     - source bus of M_CG
   * - CP
     - Metal2
     - drain bus of M_CG
   * - CN
     - Metal2
     - drain bus of M_CAS
   * - IBCS
     - Metal1
     - gate bus of xmcsr, to xrfil
   * - IBCG
     - Metal1
     - gate bus of M_CG and xmcgr

Extracted capacitance
---------------------

Magic extracts capacitance only. The table gives the wiring capacitance of the signal nets
from ``signoff extract signoff/balun_core.toml`` next to the wire loads that the schematic
carried before the core was drawn.

.. list-table::
   :header-rows: 1

   * - net
     - extracted (fF)
     - estimate (fF)
     - largest part
   * - CP
     - 19.6
     - 10
     - 12.2 fF to IN
   * - CN
     - 23.3
     - 10
     - 15.6 fF to X
   * - IN
     - 29.2
     - 10
     - 12.2 fF to CP, 9.9 fF to VSS
   * - X
     - 42.7
     - 5
     - 18.5 fF to VSS, 15.6 fF to CN
   * - GCS
     - 46.8
     - 23
     - 36.1 fF to VSS, mostly the bottom plate of Ccs

Most of it is drawn by the PCells themselves. Their source and drain strips on Metal1 run
side by side at 0.35 um over the whole finger, about 0.11 fF for each micrometre of device
width, so M_CG puts 12 fF between CP and IN and the CS stack puts 34 fF on X. The routes add
a few fF. Note that CP is the sensitive net: each fF on CP costs about 0.026 dB of balance at
5 GHz in the chain, and the CP to IN coupling alone lowers CP 0.3 dB further below CN there.

The core alone into the buffer inputs (testbench core_ac, 51 ohm source) gives:

.. list-table::
   :header-rows: 1

   * - corner
     - schematic with estimated wire loads (dB)
     - extracted (dB)
   * - tt
     - 16.58
     - 16.18
   * - slow_hot
     - 15.27
     - 14.90
   * - slow_cold
     - 17.17
     - 16.77
   * - fast_cold
     - 17.49
     - 17.05

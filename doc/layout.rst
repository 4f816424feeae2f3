Layout
======

Four blocks are drawn: the balun core, the buffer, the clamp and the bias block. Each has a short script in
layout/ that draws its devices with the kit's SG13_dev PCells in KLayout, one device a run,
reads the cells with gdstk and wires them with straight shapes at worked-out coordinates. The
scripts share ``layout/draw.py``, which holds the PCell, MOS wiring, via-stack, tap-ring and
label helpers and writes each block's GDS and LEF abstract. The device sizes of each
block are kept in one table at the top of its script, and every placement is worked out from
the drawn sizes, so a resize is an edit of that table. A fifth leaf, ``wiring``, holds the
routes between the four and the supply decoupling, and ``layout/satbalun.py`` places all five
as one macro (see below).

Each leaf brings every pin that a route lands on to the edge that faces that route, so that no
route between leaves passes over a leaf. Each port's LEF pin carries its direction: inputs,
outputs, and INOUT for the supplies, the clamp's PAD and the routes of the wiring leaf.

Every wire and via array that carries DC current is sized for the most current that it
carries at any locked corner or crossing and for the drop along its path (see Supply network
under Macro). ``draw.supply_stack`` draws the via fields, each via layer at its own cut, space
and enclosure, and ``draw.marker`` names each point of a supply path with a text on the kit's
text layer (63/0), which the supply check reads from the built GDS.

``make layout`` draws the five leaves into ``build/layout/NAME.gds`` and ``NAME.lef``, and writes
the buffer's extracted netlist. Each leaf has its own target as well (``make layout-bias``), which
a planted fault uses to redraw its own leaf only. ``make macro`` then writes the macro, its
joined netlist and the kit's LVS deck's verdict on it. None of these files is committed.

Each drawn leaf is signed off alone by its own configuration (signoff/balun_core.toml,
signoff/buffer.toml, signoff/clamp.toml, signoff/bias.toml, signoff/wiring.toml) with DRC, LVS,
capacitance-only extraction, the LEF check and one row, and the macro by
signoff/satbalun_macro.toml. In the chain's configuration every leaf is simulated from its
extracted netlist, so no estimated wire load is left in ip/.

signoff's DRC runs the kit's KLayout deck, whose rules of the space beside wide metal lines
(M1.e, M1.f, Mn.e and Mn.f) measure each metal against its own wide part: they report a narrow
line beside a wide one, but not two lines that are both wide. ``make spacing`` measures those four
rules with the kit's values over all the metal of each built leaf and of the macro
(``layout/wide_spacing.py``, in the tools' own Python, which has the klayout module) and fails on
any space under its rule; ``make check`` runs it after the sign-off. The core keeps 0.22 um
between its Metal1 link bridges and the load heads beside them, 0.24 um between its IBCS and
IBCAS lanes on Metal4, and 0.24 um between the VSS floor and the VDD field on Metal5.

The pictures are made by ``make picture`` (``klayout -zz -r layout/picture.py`` on each built
GDS).

Balun core
----------

.. image:: layout/balun_core.png

Floorplan
~~~~~~~~~

The block is 132 um by 92 um inside one VSS tap ring of ptap1 cells. The transistors and
resistors lie in a band 15 um high along the bottom edge, so that every transistor stays
within 20 um of the ring (latch-up rule LU.b). The MIM capacitors sit above the band. From
left to right the band holds:

- xrcasb, with the cascode-gate replica xmcasb beside its upper end;
- the common-source device M_CS with its cascode M_CAS stacked on it;
- the replicas xmcsr and xmcasr, stacked the same way beside them;
- the rhigh resistors xrfil and xrbcs;
- the load array;
- R_B, then M_CG and its replica xmcgr, turned over so that the drain bus faces the loads and
  the source bus faces Ccs;
- xrbr.

Ccs takes the left part of the block above the band, with IN on its top plate and GCS on its
bottom plate. GCS reaches the bottom plate on Metal5 from the left end of the gate bus of
M_CS and from the top of xrbcs, and IN reaches the top plate on TopMetal1 from the top of
R_B. xctie sits to the right of Ccs over M_CG, with IBCAS on its top plate and IBCG on its
bottom plate, and the decoupling capacitors xcgcg and xcbcs lie side by side above it.

Every transistor has a poly strap and a Metal1 gate bus on one side, its sources taken to a
Metal1 bus on the other side, and its drains taken up on Metal2 from the gate end of each
strip into a drain bus. M_CG, M_CS and M_CAS carry mA, so ``draw.mos_with_plates`` draws them
for current: each drain strip is widened on Metal1 and carries a column of Via1 cuts and a
Metal2 strip across the gate bus into the drain bus, and the sources run into a Metal1 bus with
a Metal2 bus over it. The drain bus of each CS device lies on the source bus of its cascode,
which keeps the cascode node X short.

Routing
~~~~~~~

Each output runs on Metal2 from the end of its load into the drain bus of its device. CP
takes a lane level with the drain bus of M_CG, just under the load heads. CN takes a lane
above the band, passes over the replicas and drops onto the drain bus of M_CAS. A load end
that faces away from its lane turns into the gap beside its unit on the side of the device,
because a straight run would cross the other head of the same unit. With the loads as
designed no end turns, since the free end of R_CG is a bottom head and R_CS feeds CN from
its top head. The two R_CG units are linked by a Metal1 bridge 1.7 um wide over the bodies,
low on R_CS's body (0.76 ohm), so that R_CS's head goes straight up to the CN lane.

The three cascodes share one gate line on Metal1, from xmcasb through M_CAS to xmcasr.
IBCAS leaves it on a Metal4 lane along the bottom edge and rises beyond xrbr to the top
plate of xctie. VBCS runs on a Metal3 lane beside it and rises past the right edge of xctie
to xcbcs. IBCG leaves the gate bus of M_CG through xmcgr and rises on Metal4 into the bottom
plate of xctie, whose upper edge takes it on to the top plate of xcgcg. Both gate rails stay
clear of CP and CN.

Supply
~~~~~~

VDD enters on TopMetal1 at the right edge and runs under the band to a field of full via
stacks from Metal1 to TopMetal1 under the loads' VDD heads. VSS leaves on TopMetal1 at the
bottom edge, left of where the buffer sits in the macro. Full stacks sit under M_CS, xrcasb
and xmcsr next to the pin, a TopMetal1 strip along the bottom edge reaches a stack under R_B,
and Metal5 carries on to a stack beside xrbr. The tap ring joins VSS through the stack under
M_CS. Supply metal is kept off CP, CN and IN: TopMetal1 does not cover M_CG or the CP lane, and
the VSS field stands 2 um from the CP drop. Each fF on CP or CN costs about 2 mdB of the
chain's noise figure at tt, and a drawing with VDD TopMetal1 over M_CG and the CP lane and
wider inner straps took it over its row (doc/failures/supply_rf_capacitance.rst).

Devices
~~~~~~~

.. list-table::
   :header-rows: 1

   * - instance
     - drawn as
   * - xmcg (M_CG)
     - sg13_lv_nmos 112.5 um / 0.22 um in 45 fingers of 2.5 um, turned over
   * - xmcgr
     - sg13_lv_nmos 7.5 um / 0.22 um in 3 fingers of 2.5 um, turned over
   * - xmcs (M_CS)
     - sg13_lv_nmos 189 um / 0.13 um in 54 fingers of 3.5 um
   * - xmcsr
     - sg13_lv_nmos 39.24 um / 0.13 um in 12 fingers of 3.27 um
   * - xmcas (M_CAS)
     - sg13_lv_nmos 162 um / 0.19 um in 60 fingers of 2.7 um
   * - xmcasr
     - sg13_lv_nmos 32.4 um / 0.19 um in 12 fingers of 2.7 um
   * - xmcasb
     - sg13_lv_nmos 5.4 um / 0.19 um in 2 fingers of 2.7 um
   * - xrcg1, xrcg2 (R_CG)
     - two load units in series
   * - xrcs (R_CS)
     - one load unit 4.2 um wide (``xrcs`` in the script)
   * - xrb (R_B)
     - rppd 4 um by 2.43 um
   * - xrbr
     - rppd 1 um by 9.9 um
   * - xrcasb
     - rppd 1 um by 8.95 um
   * - xrbcs
     - rhigh 0.5 um by 10 um
   * - xrfil
     - rhigh 0.5 um by 2 um
   * - xccs (Ccs)
     - cmim 70 um by 70 um
   * - xctie
     - cmim 40 um by 40 um
   * - xcgcg
     - cmim 10 um by 10 um
   * - xcbcs
     - cmim 20 um by 20 um

Matching
~~~~~~~~

R_CG and R_CS are made of one rppd unit (4 um by 2.14 um), R_CS's 4.2 um wide so that it
carries the CS current at CN's level. Both of its parts, the body and the heads, scale with
the width, so R_CS keeps its ratio to R_CG over the resistor corners. R_CG is ``CG_UNITS``
units in series and R_CS is ``CS_UNITS`` units in parallel, interleaved in one row with the R_CS
units spread evenly among the R_CG units (dummy, R_CG, R_CS, R_CG, dummy today). The dummies
have both ends on VDD, so LVS drops them. ``LOAD_NETS`` names the output that each load
feeds (R_CG on CP and R_CS on CN). The series string starts on VDD at its unit farthest from
the device that it feeds, so that its free end is the unit nearest that device. Exchanging
the two entries draws R_CG on CN and R_CS on CP with the same code, and that layout matches
a schematic whose loads are exchanged in the same way. Each replica sits beside the device
that it mirrors, in the same row and orientation: xmcgr beside M_CG, xmcsr beside M_CS, and
xmcasr and xmcasb on either side of M_CAS, each with the finger width of its device except
xmcsr, whose 3.27 um fingers set M_CS's current 6 % above the ratio of the finger counts. The
replica cascode then stands 0.23 um lower than M_CAS, and a short Metal1 strap joins its gate
bus to the cascodes' gate line.

Ports
~~~~~

Every port is labelled on its metal in the top cell, at the edge that faces its route in the
macro. The pins are drawn after the tap ring, so that the block keeps its size.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - edge and metal
     - shape
   * - IN
     - input
     - left, TopMetal1
     - 2 um strip from the top plate of Ccs, 3 um below its top edge
   * - CP
     - output
     - bottom, Metal2
     - 0.3 um strip down from the left end of the drain bus of M_CG
   * - CN
     - output
     - bottom, Metal2
     - 0.3 um strip from the end of the drain bus of M_CAS, down the 1 um gap before the replicas
   * - VDD
     - supply
     - right, TopMetal1
     - 2 um by 13.25 um on the right edge from the bottom corner, the end of the VDD strip
   * - IBCS
     - input
     - right, Metal4
     - lane under the IBCAS lane, from the gate of xmcsr
   * - IBCAS
     - input
     - right, Metal4
     - the IBCAS lane along the bottom edge, carried on
   * - IBCG
     - input
     - right, Metal5
     - strip from the IBCG riser, over the IBCAS and VBCS risers
   * - VSS
     - ground
     - bottom, TopMetal1
     - 18 um at the left end of the bottom edge (x -1 to 17 um), over the VSS stacks

Extracted capacitance
~~~~~~~~~~~~~~~~~~~~~

Magic extracts capacitance only. The table gives the wiring capacitance of the signal nets
and the gate rails from ``signoff extract signoff/balun_core.toml``.

.. list-table::
   :header-rows: 1

   * - net
     - extracted (fF)
     - largest parts
   * - CP
     - 22.6
     - 10.1 fF to IN, 6.3 fF to VSS, 4.0 fF to IBCG
   * - CN
     - 32.5
     - 16.7 fF to X, 6.6 fF to VSS, 5.5 fF to IBCAS
   * - X
     - 52.5
     - 23.8 fF to VSS, 16.7 fF to CN, 8.1 fF to GCS
   * - IN
     - 34.9
     - 14.8 fF to VSS, 10.1 fF to CP, 4.8 fF to GCS
   * - GCS
     - 69.7
     - 55.0 fF to VSS, mostly the bottom plate of Ccs
   * - IBCG
     - 40.9
     - 27.8 fF to VSS, mostly the bottom plate of xctie
   * - IBCAS
     - 63.5
     - 24.8 fF to VSS, 17.9 fF to IBCS, 5.5 fF to CN

Most of it is drawn by the PCells themselves. Their source and drain strips on Metal1 run
side by side over the whole finger, so M_CG puts about 10 fF between CP and IN, M_CAS puts
16.7 fF between CN and X, and M_CS puts most of the 23.8 fF between X and VSS. The gate bus
and the drain strips of each output device add about 4 fF between the output and its gate
rail. The routes add a few fF. The supply's via fields and straps add 3.1 fF to CP, 4.0 fF to
CN, 2.2 fF to IN and 2.2 fF to X against the drawing before them, and the IBCS and IBCAS lanes,
lowered under the supply fields, run side by side (17.9 fF between two bias lines, both held
by their decoupling). The CN lane is 1.75 um of Metal2, for the 3.35 mA that the CS path
carries at fast_hot_high.

The core alone into the buffer inputs (testbench core_ac, 51 ohm source, the buffer from its
schematic) gives the figures below, from ``signoff run signoff/balun_core.toml`` (extracted)
and ``signoff sim signoff/balun_core.toml core_ac --corner NAME --schematic``:

.. list-table::
   :header-rows: 1

   * - corner
     - schematic (dB)
     - extracted (dB)
   * - tt
     - 17.22
     - 16.14
   * - slow_hot
     - 15.68
     - 14.65
   * - slow_cold
     - 17.86
     - 16.71
   * - fast_cold
     - 18.20
     - 17.05

The extracted core loses about 1.1 dB at every corner (0.95 dB before the supply was drawn
for its current), and the row (15.5 dB) stays open at slow_hot. The extracted figures are
from ``signoff run signoff/balun_core.toml`` at commit 50d30c2, with 600 uA into IBCS. On an earlier drawing of the same devices, a core_ac run on a copy of the extracted
netlist with every wiring capacitance deleted kept 0.3 dB of that loss, which comes from the
extracted devices themselves, written finger by finger with their drawn junction areas. The
wiring took the rest, the 18.4 fF on CP alone about 0.3 dB. That run was not repeated on the
present drawing. Note that the wiring on CN and X slows the CS path more than the wiring on
CP slows the CG path, which the small decoupling of the joined gate node offsets (see the
phase budget).

Buffer
------

.. image:: layout/buffer.png

``layout/buffer.py`` draws the p side left of the vertical axis and copies it, mirrored, to
the right, so that OUTP and OUTN carry the same wiring. The block is 82 um by 66 um inside one
VSS ring of ptap1 cells.

Floorplan
~~~~~~~~~

A band along the bottom holds, from the outside in on each side, the isolbox with the follower
upright in it, the gate resistor (rhigh) beside the box, and the sink with its rppd
degeneration under its source bus. The sink reference xmref stands on the axis between the two
sinks, on xrref, with the IBBUF line running through the three gate buses. Each coupling MIM
sits above its own follower, away from the axis, and the two 1.35 pF plates leave the middle of
the block empty.

The followers and the sinks carry up to 4.6 mA each and are drawn with ``draw.strapped_mos``:
every finger strip has a column of Via1 cuts into a Metal2 strip along its whole length. The
followers' drain strips run into a drain bus at each end, so that each end carries half the
strip's current, and go on 1.25 um past the fingers for more cuts. Their sources rise through
Via1 and Via2 columns into a Metal3 plate over the fingers, which runs down to a 2.6 um strap to
the sink's drain bus. VDD runs across the block on a TopMetal1 trunk 11 um wide over the two
followers, level with them and clear of the coupling plates, and reaches each follower's drain
buses through TopVia1 and a Metal2 to Metal5 field of about 1,300 cuts a layer beside and under
the box. Under each sink's degeneration, a field of full stacks from Metal1 to TopMetal1 (650
cuts a layer) takes VSS to a TopMetal1 trunk that joins the two to the pin on the axis, and the
reference's end and the tap ring join them on Metal1.

Each isolbox is the kit's PCell, 9 um by 14.2 um. A ptap1 inside it ties the isolated p-well
to the follower's source bus, and the same Metal1 bus runs onto the box's NWell ring, so that
the deep n-well is on the output too (the schematic's xisop OUTP OUTP VSS). The source bus
then rises on Metal2 to the sink's drain bus, and OUTP leaves on Metal2 at the bottom edge.
GP leaves the follower's gate bus through a stack to Metal5, where the bottom plate of the
MIM takes it together with the riser from the gate resistor's lower head. INP reaches the
top plate on TopMetal1 from the top edge.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - port
     - metal
     - shape
   * - VDD
     - TopMetal1
     - ends of the trunk across the block, 16 um tall, on the left and the right edge
   * - VSS
     - TopMetal1
     - 10 um at the middle of the bottom edge, from the trunk over the degeneration
   * - INP, INN
     - TopMetal1
     - strip from the top plate of each MIM to the top edge, inputs
   * - OUTP, OUTN
     - Metal2
     - strip from each follower's source to the bottom edge, outputs
   * - IBBUF
     - Metal2
     - strip from the reference's drain to the bottom edge, on the axis, input

GP, GN, SP, SN and SR are labelled on Metal1 as net names, without LEF pins, so that the
extracted netlist carries the schematic's names for the testbenches' probes.

Checks and extraction
~~~~~~~~~~~~~~~~~~~~~

signoff's LVS cannot compare the buffer, because its schematic reader knows no isolbox, so the
item stays open in signoff/pending with a reason starting 'tool:'. Magic cannot extract the
isolbox either, and it takes each isolated p-well for the substrate, which would short each
output to VSS. ``layout/buffer_deck.py``, run by ``make layout``, stands in for both.

- It runs the kit's KLayout LVS deck (run_lvs.py) on the buffer against ip/buffer.sp written
  in the deck's form, and stops the build unless the deck reports a match. The ptap1 ties are
  taken as wires (their sub! texts are left out of the deck's copy of the GDS), as signoff
  takes them. The deck joins a drawn nBuLay to nothing but the isolbox's own terminal, so each
  box's deep n-well is given a net of its own on both sides of the comparison. The tie of the
  deep n-well to the output is therefore drawn but not checked by any LVS here.
- It writes ``build/layout/buffer.spice``, the netlist that the testbenches simulate: the
  deck's devices (the followers with their bodies on their outputs, each isolbox with its size
  from the drawn area and perimeter and its deep n-well on its output) with the schematic's
  finger counts, and the wiring capacitance of Magic's capacitance-only extraction of a copy
  without the two p-well ties. Magic keeps each box's n-well apart from its ring, and a poly
  resistor's body apart from the substrate, so those nodes are put on the output of their
  side and on VSS. The wiring of an output over its own p-well is counted to VSS, which is
  slightly pessimistic. signoff's pex compares this netlist with the schematic and checks
  that it holds at least half of Magic's own wiring capacitance.

Extracted capacitance
~~~~~~~~~~~~~~~~~~~~~

The buffer holds 234 fF of wiring capacitance (``build/layout/buffer.spice``).

.. list-table::
   :header-rows: 1

   * - net
     - extracted (fF)
     - largest parts
   * - INP, INN
     - 7.2
     - 4.3 fF to VSS, 1.8 fF to the gate, 0.9 fF to VDD
   * - GP, GN
     - 17.7
     - 11.0 fF to VSS (the MIM's bottom plate), 2.8 fF to the output, 2.1 fF to VDD
   * - OUTP, OUTN
     - 62.0
     - 31.6 fF to VDD, 17.1 fF to the sink's source, 6.7 fF to VSS
   * - IBBUF
     - 26.5
     - 13.4 fF to VSS

The straps that carry the followers' current put their VDD and OUTP strips side by side over
the fingers, which more than doubles the output's wiring. It costs 0.11 dB of the buffer's loss
at slow_hot and about 0.05 dB of the chain's gain at tt, and no noise figure, since the
output's extra load attenuates signal and buffer noise alike.

Through the coupling plate, the gate side's wiring lands on the core's output almost whole,
so the buffer's input reads 51 to 52 fF drawn against 35 fF as a schematic (testbench
buffer_ac at 3.5 GHz, ``signoff run signoff/buffer.toml`` and ``signoff sim
signoff/buffer.toml buffer_ac --corner NAME --schematic``). Its loss into the two loads is
1.56 dB at tt and 1.90 dB at slow_hot against the 2.0 dB row (1.33 and 1.64 dB on the
schematic; 1.47 and 1.79 dB drawn before the supply was sized for its current), from
``signoff run signoff/buffer.toml`` at commit c52fd19. The first drawing, with the
schematic's 40 um plates, put 17 fF of bottom plate on each gate and broke the imbalance row
(doc/failures/buffer_input_capacitance.rst).

Clamp
-----

.. image:: layout/clamp.png

``layout/clamp.py`` stacks the NMOS at the bottom and the PMOS above it, turned over, so that
the two drain buses meet in one Metal2 bar, which is PAD, between the two gate buses. Each gate
bus is tied to its source bus by a Metal1 strap outside the diffusion, VSS on the left and VDD
on the right. A 1 um ntap1 above the PMOS is merged on Metal1 with its source bus, and one
NWell covers both. Two straps join the NMOS source bus to the VSS ring. PAD leaves on Metal2 to
the right edge, which faces the RFIN route in the macro, and VDD on Metal2 to the left edge,
which faces the supply trunks. The block is 10 um by 14 um.

.. list-table::
   :header-rows: 1

   * - port
     - metal
     - shape
   * - VDD
     - Metal2
     - strip from the PMOS source bus and its tie to the left edge
   * - VSS
     - Metal1
     - tap ring, left side
   * - PAD
     - Metal2
     - bar between the two drain buses, out to the right edge (INOUT)

PAD carries 5.5 fF of wiring, 2.4 fF to VDD and 3.1 fF to VSS, of which about 4.1 fF lies
inside the PCells' own drain strips. The clamp's row (20 to 40 fF at 3.5 GHz, testbench
clamp_load) reads 23.0 to 23.9 fF extracted against 17.0 to 17.8 fF on the schematic. Note
that Magic writes each finger as a device of its own, and the kit's model divides its gate
fringe parameter by the finger count (cfrw = 2e-16/ng), so each one-finger device carries the
fringe of the whole device. Written as one device of eight fingers each, the drawn areas and
wiring read 18.4 to 19.4 fF, under the row, before PAD was brought out to the edge. The core's extracted devices are written the
same way.

Bias block
----------

.. image:: layout/bias.png

``layout/bias.py`` draws the PMOS mirror as an array in one n-well, which takes the upper
part of the block, and the reference and power-down devices under it. The block is 155 um by
84 um (13,034 um\ :sup:`2`, from ``signoff run signoff/bias.toml``).

Mirror array
~~~~~~~~~~~~

The diode xmp0 and the six outputs are each drawn as four units in fingers of 10 um by 1 um
(``UNITS`` and ``MIRROR`` in the script): 60 um in 6 fingers for the diode and the 100 uA
outputs, and 120 um in 12 fingers for each of the three IBCS outputs, 200 uA each. Every unit
stands centred in the pitch of the widest. LVS merges parallel devices, so
ip/bias.sp keeps one instance for each device. The 28 units stand in four
rows of seven. ``ROWS`` gives the two lower rows, and the two upper rows are the same rows
turned through 180 degrees about the middle of the array. Every device therefore has one unit
in each row, two upright and two turned, and its centroid at the middle of the array, so a
linear gradient across the array moves each output and the diode alike and leaves their
ratio. The three IBCS devices take the second, fourth and sixth places of every row, and the
other four devices take the remaining places in a different column in each row.

.. list-table::
   :header-rows: 1

   * - row
     - units from left to right
   * - 4 (top, turned)
     - xmp4 xmp2c xmp3 xmp2b xmp1 xmp2a xmp0
   * - 3
     - xmp1 xmp2b xmp0 xmp2a xmp4 xmp2c xmp3
   * - 2 (turned)
     - xmp3 xmp2c xmp4 xmp2a xmp0 xmp2b xmp1
   * - 1 (bottom)
     - xmp0 xmp2a xmp1 xmp2b xmp3 xmp2c xmp4

Each row ends in a dummy unit of two 10 um fingers at both sides, so that the end units see
the same neighbours as the others. The dummies have gate, source and drain on VDD, and LVS
drops them. Rows 1 and 2 face each other with their drains, and so do rows 3 and 4. Each
unit's drain bus drops on Metal2 onto one of five Metal3 tracks between the two rows of its
pair, one for each drain net (PGATE, IBCG, IBCS, IBBUF, IBCAS). The gate buses of a row form
one Metal1 gate line. The four gate lines and the two PGATE tracks meet on a Metal2 riser in
the gap between the left dummies and the array, and the riser carries PGATE on down to the
small devices. The output tracks leave the array on the right, each onto a Metal2 spine of
its own outside the n-well.

Small devices
~~~~~~~~~~~~~

xpup, xinvp and xswp sit in the same n-well under the first row, turned so that their gates
and drains face down. The sources of xpup and xinvp are strapped up to the VDD bus of the
first row, and xpup's drain joins the PGATE riser beside it. Five Metal3 lanes under the
n-well carry PGATE, PDB, PD, NREF and IREF, and every gate and drain of the small devices
drops onto its lane on Metal2. The NMOS devices stand in one row under the lanes, from left to
right xinvn, xswn, xshunt, and the reference pair xmn0 and xmn1 side by side on a shared gate
line, with xmn0's drain tied to the gate on its left. The four pull-downs close the row on
the right, each under the spine of the line that it holds.

Wells and ties
~~~~~~~~~~~~~~

VDD reaches the mirror through TopMetal1 columns 25 um wide and 2 um apart, one over each
pair of rows, joined by a spine that ends in the VDD pin. Under each column a band from Metal2
to TopMetal1 of full via stacks (380 to 1,140 cuts a layer) rests on a Metal1 to Metal2 array
along the source strips. VSS leaves the reference pair and the ring's bottom side through one
stack from Metal1 to TopMetal1 that ends in the VSS pin. PD's first gate is the inverter's, and
the kit's antenna diode (dantenna, 1.56 um square) sits straight under its drop from the PD
lane. Twice the kit's least side is drawn, because the least diode (0.78 um) stalled ngspice's
time step on PD's edges in the power-down testbench, and its junction adds about 2 fF to PD.

One NWell holds every PMOS device. A ring of 1 um ntap1 ties surrounds it, and a third tie
runs across the array between rows 2 and 3, merged on Metal1 with the source buses of both
rows. No PMOS diffusion is more than 18 um from an ntap1 tie. The substrate is tied by a
ptap1 ring around the whole block (``draw.tap_ring``), strapped to the source buses of the
NMOS devices except xswn, whose source is NREF. Every NMOS diffusion lies within 7.5 um of
that ring.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - port
     - metal
     - shape
   * - VDD
     - TopMetal1
     - 2 um by 16 um on the right edge, the end of the spine over the mirror
   * - VSS
     - TopMetal1
     - 14 um on the bottom edge, over the reference pair's stack
   * - IREF
     - Metal3
     - IREF lane, out to the left edge, input
   * - PD
     - Metal3
     - PD lane, from the last pull-down out to the left edge, input
   * - IBCG, IBCS, IBBUF, IBCAS
     - Metal3
     - strip from the spine of each line to the right edge, between the two track bands, outputs

The right edge faces the core in the macro, where the block is placed turned over, and the left
edge is the macro's own edge.

PGATE, NREF and PDB are named on their Metal3 lanes as net labels without LEF pins, so that
the extracted netlist keeps them for the testbenches' probes (v(xdut.xbias.pgate)).

Ratio and extracted capacitance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The block's row (testbench bias_ratio) holds the four lines at their levels in the chain with
PD low and the 100 uA reference of the chain's testbench, and reads the worst error of each
line against its share of the reference (1 for IBCG, IBCAS and IBBUF, 6 for IBCS). IBCS and
IBBUF are held at each corner's own level. IBCG and IBCAS are held 0.218 V and 0.204 V under
VDD at every corner, the least headroom that they meet in the chain (slow_cold). The figures
below are from
``signoff run signoff/bias.toml`` and ``signoff sim signoff/bias.toml bias_ratio --corner
NAME --schematic``.

.. list-table::
   :header-rows: 1

   * - corner
     - schematic (%)
     - extracted (%)
     - worst line
   * - tt
     - 6.43
     - 6.43
     - IBCS
   * - slow_hot
     - 2.36
     - 2.36
     - IBCAS
   * - slow_cold
     - 3.80
     - 3.80
     - IBCAS
   * - fast_cold
     - 12.29
     - 12.30
     - IBCS

The row (5 % at most) misses at tt and fast_cold on the schematic as well, so the drawing adds
nothing that a DC operating point can see. Most of the error comes from the NMOS pair. The
drain of xmn1 sits on PGATE, 0.26 V above the diode xmn0 at tt and 0.46 V above it at
fast_cold, and xmn1, 16 um / 2 um, carries 4.8 % and 8.7 % more than the reference there
(5.6 % and 10.3 % at 8 um / 1 um). The outputs then differ from the PMOS diode by -3.8 % to
+3.3 % at these two corners with their own drain voltages, IBCG and IBCAS low and IBCS high
(an ngspice operating point of the schematic testbench with the devices' currents printed). The row stays open in signoff/pending, and the
failure note on bias lines off their ratio keeps the three attempts at it.

Magic extracts 848 fF of wiring capacitance (``signoff extract signoff/bias.toml``), most of it
to VDD.

.. list-table::
   :header-rows: 1

   * - net
     - extracted (fF)
     - largest parts
   * - PGATE
     - 560
     - 438 fF to VDD, 58 fF to IBCS
   * - IBCS
     - 193
     - 80 fF to VDD, 58 fF to PGATE
   * - IBCG
     - 77
     - 26 fF to PGATE, 23 fF to IBCS
   * - IBBUF
     - 78
     - 24 fF to IBCS, 21 fF to IBCAS
   * - IBCAS
     - 67
     - 22 fF to VDD, 21 fF to IBBUF

The PGATE wiring is small beside the gate capacitance of the array itself. The planted mirror
fault halves xmp1 in ip/bias.sp and in the script alike, so its units are drawn with 3 fingers
in the same places and the block still passes LVS. The power-down fault joins the IREF and
NREF lanes with a Metal3 strap and the two nets in the schematic alike.

LEF abstracts
-------------

``draw.write()`` writes each block's abstract beside its GDS: CLASS BLOCK, the size of the
drawn bounding box with ORIGIN and FOREIGN at its lower left, one PIN for each labelled port
on its metal (USE POWER for VDD, GROUND for VSS), and every other piece of metal, merged by
layer, under OBS. Each configuration names it in ``lef``, and signoff's lef check holds it to
the layout.

Macro
-----

.. image:: layout/satbalun.png

``layout/satbalun.py`` places the four leaves' GDS as references and draws the fifth leaf,
``wiring``, which holds every route between them, the supply network, two decoupling MIMs and a
ptap1 tie. Each route is a listed Manhattan path from one leaf's edge pin to another's; there
is no router. ``python3 layout/satbalun.py wiring`` writes ``build/layout/wiring.gds`` and its
LEF, and ``python3 layout/satbalun.py macro`` writes ``build/layout/satbalun.gds`` and its LEF
as well. The macro is 327 um by 185 um, in the core's own frame.

Floorplan
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - leaf
     - place
     - edges that meet a route
   * - balun_core
     - at the origin
     - IN on the left, CP, CN and VSS at the bottom, VDD and the bias lines on the right
   * - clamp
     - left of the core's top corner, 4 um from it, PAD level with IN
     - PAD on the right, VDD and VSS on the left
   * - buffer
     - under the core, 5 um from it, turned over about its axis and centred between CP and CN
     - INP under CP and INN under CN at the top, OUTP, OUTN, IBBUF and VSS at the bottom, VDD
       on the right
   * - bias
     - right of the core, 14.5 um from it, turned over so that its outputs face the core
     - the bias lines and VDD toward the core, VSS at the bottom, IREF and PD on the macro's
       right edge
   * - wiring
     - over the whole macro, outside every other leaf
     -

RFIN enters at the top edge between the clamp and the core and drops on TopMetal1 to a tee
level with IN, which takes the clamp's PAD on Metal2 and the core's IN on TopMetal1. CP and CN
each leave the core on Metal2, run 2.5 um under its bottom edge toward the axis and climb to
the buffer's input on a via stack and TopMetal1. The two runs are each about 16 um long, on the
same layers and 15 um apart, with nothing between them. OUTP and OUTN drop straight from the
buffer to the bottom edge. The bias lines cross the gap to the bias block on Metal3 with their
jogs on Metal2, nested so that none crosses another on one metal, and IBBUF runs down the gap
and under the buffer to its pin.

Both supplies run on TopMetal1 (see Supply network). VDD comes up a strap 28 um wide beside the
buffer's right edge, joins the buffer's VDD pin and the gap between the core and the bias block
over a 16 um join, and climbs the gap to the core's and the bias block's VDD pins. VSS runs along
a bus 20 um tall under the buffer into its pin and up a riser 28 um wide, left of the buffer,
to the core's VSS pin. The bias block's VSS, 0.2 mA, comes down from its bottom edge on a line
28 um wide and crosses the VDD strap on a TopMetal2 bridge onto the bus. The riser and the line
stay under the 30 um width beyond which TopMetal1 needs slits (Slt.c.TM1). The clamp draws no current and takes VSS on a
TopMetal1 line and VDD on a TopMetal2 line up the macro's left side. One decoupling MIM of 20 um
by 30 um lies under the VDD strap beside the right follower and one of 30 um by 28 um under the
bias block beside the gap, each with its top plate on VDD and its bottom plate taken to VSS on
Metal5.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - edge
     - metal
   * - RFIN
     - input
     - top
     - TopMetal1
   * - OUTP, OUTN
     - output
     - bottom
     - Metal2
   * - IREF, PD
     - input
     - right
     - Metal3
   * - VDD
     - power
     - bottom, 26 um under the VDD strap right of the buffer
     - TopMetal1
   * - VSS
     - ground
     - bottom, 10 um under the VSS riser left of the buffer
     - TopMetal1

Checks and netlist
~~~~~~~~~~~~~~~~~~

The wiring leaf passes DRC, LVS (its two MIMs, the tie taken as a wire), extraction and the LEF
check in signoff/wiring.toml, whose row holds each core output's route to 3 fF at 3.5 GHz
(testbench wiring_load, every other net at AC ground). The macro passes DRC and the LEF check in
signoff/satbalun_macro.toml. Its LVS is open there as a tool item, because signoff's schematic
reader knows no isolbox, so ``make macro`` runs the kit's KLayout LVS deck on the whole macro,
flat, through the same function that checks the buffer (``layout/macro_deck.py``) and stops
unless it matches. For that deck the ties' texts are taken out, so that ptap1 and ntap1 count
as wires, and the core's shorted dummy load unit on VDD is added to its schematic. The core's
other dummy and the bias block's dummy units have every terminal on VSS or on VDD, and the deck
drops them. The deck's form of the schematic writes the antenna diode on PD as a diode.

Magic cannot extract the isolboxes either, so the macro's netlist is the leaves' extracted
netlists (``signoff extract`` for the core, the clamp, the bias block and the wiring, the
project's own for the buffer) expanded flat under the top level of ip/satbalun.sp, with inner
nets named as signoff names them (xcore_x). Its one row in signoff/satbalun_macro.toml is the
chain's gain at tt.

Route capacitance, extracted from the wiring leaf alone (``signoff extract``):

.. list-table::
   :header-rows: 1

   * - route
     - drawn (fF)
     - estimate before the macro (fF)
   * - RFIN
     - 1.85
     - 10
   * - CP, CN
     - 1.84 each
     - 10
   * - OUTP, OUTN
     - 1.24 each
     - 10

Supply network
~~~~~~~~~~~~~~

The current budget (layout/supply/currents.toml, written by ``make currents``) holds the most DC
current of each supply path at the four locked corners and every crossing, from the chain's
operating point on the extracted leaves (testbench currents, which puts an ammeter in each
leaf's supply leads and reads the devices that carry mA by their nets). The most is at ff,
1.32 V, 85 C: 14.80 mA on VDD and 14.90 mA on VSS, of which the buffer takes 9.2 mA, the core
4.8 mA (VDD) and 5.4 mA (VSS), and the bias block 0.8 mA and 0.2 mA. The row supply_budget of
signoff/satbalun.toml holds every path's current within its budget at every corner that the
chain's configuration judges.

Each path from the macro's supply pins to a device that draws from it, and each inner strap
that carries 0.5 mA or more, is listed in layout/supply/NAME.toml as a chain of markers, each
with its metal and the budget's current on to the next. ``make supply`` runs the check
(``satbalun/supply.py``) on the built macro. It reads the kit's technology LEF for each layer's
sheet resistance, resistance a cut and DC current density, and the kit's layer map for the GDS
layers. Between two markers on one metal it measures the drawn width across the wire all along
it, from the union of that metal's shapes; at one marker on two metals it counts the cuts of
each via layer between them inside both metals' shapes there (over every finger strip, where a
path reaches a device's separate strips). It fails on a piece over the LEF's current density,
on a supply path that drops more than 3 mV, on a marker, metal or file that it cannot read, and
on a supply whose resistance is over the committed one. Each supply's resistance is its worst
path's drop over its whole budget current, written by ``make supply-resistances`` into
benches/supply.sp, which the chain's testbenches put in VDD's and VSS's leads, so that every
device sees the worst drop. Each is bridged by 1 nF in the testbenches, which keeps the drop at
DC and leaves the network out of the RF path (doc/failures/supply_resistance_transients.rst).

At the budget's current the worst VDD path drops 2.26 mV, to R_CG's top end in the core, whose
current rose with the CS stage's, and the worst VSS path 1.38 mV, to each sink's degeneration.
That gives 0.1487 ohm and 0.0902 ohm. At slow_cold the testbench then drops 1.84 mV on VDD and
1.13 mV on VSS, and cascode_headroom reads 0.2056 V and cg_drain_margin 0.1762 V, against
0.2081 V and 0.1780 V with the network shorted (``signoff run signoff/satbalun.toml`` at commit
50d30c2, testbench ac, which prints both). Every path, from ``make supply-resistances`` at commit
50d30c2 with the budget of ``make currents`` at commit 55d1688:

.. include:: layout/supply.rst

The inner straps' drops are not in any simulation, since each leaf is extracted capacitance
only. By the check, which takes each strap's whole current over its whole length, CN drops
12.4 mV between R_CS and M_CAS, CP 6.3 mV between R_CG and M_CG and the outputs 3.5 mV between
each follower and its sink. Physically the current enters a strap along its length, so the
drops are about half that, and they come off M_CAS's and M_CG's drain margins on silicon
(cas_drain_margin holds 21 mV at slow_cold and 7 mV at tt_hot_low, cg_drain_margin 6 mV at
slow_cold).

Fill
~~~~

The macro is delivered without fill, for the chip's filler. Checked as a finished tile
(``signoff run benches/macro_density.toml --only drc``, which sets ``density = true`` on the
macro), it misses eight of the kit's global density rules: Activ 10.8 % (35 % min), GatPoly
5.5 % (15 %), Metal1 6.6 %, Metal2 5.2 %, Metal3 4.5 %, Metal4 3.3 %, Metal5 25.5 % (35 % each)
and TopMetal2 2.2 % (25 %). TopMetal1 meets its rule at 50.7 %. Fill over the RF nets adds
capacitance that no row has seen: over RFIN (the tee and the core's IN plate), CP and CN (their
runs under the core and the buffer's coupling plates) and OUTP and OUTN (their runs to the bottom
edge), so the chip's filler should keep those areas out, or the rows must be read again with the
fill extracted.

What the macro leaves out
~~~~~~~~~~~~~~~~~~~~~~~~~

Each leaf and the wiring are extracted alone, so two couplings are not in any netlist: a route
to a leaf's own shapes where it lands on that leaf's pin, and one leaf to its neighbour. The
clearances keep both small. The CP and CN runs pass 2.25 um under the core's edge and 2.25 um
over the buffer's, and touch no other net's shape of either leaf. The RFIN tee stands 1 um from
the core's edge and 1 um from the clamp's. The leaves are 4 um (clamp to core), 5 um (core to
buffer) and 14.5 um (core to bias) apart. The supply network's resistance enters the
simulations only as the two lumped resistances above, and its inductance not at all.

satbalun datasheet
==================

satbalun is an inductorless wideband balun-LNA for IHP SG13G2. It takes the single-ended
signal of a magnetic tunnel junction spin torque oscillator and drives the differential input
of a frequency-to-voltage converter with at least 14 dB of voltage gain from 2 to 5 GHz. The
core is a noise- and distortion-cancelling common-gate/common-source balun. The common-gate
device matches the input and drives OUTP in phase with RFIN. The common-source device is
driven from the same node through a MIM capacitor, is cascoded and drives OUTN inverted. With
gm_CS R_CS equal to gm_CG R_CG the two outputs balance and the channel noise of the
common-gate device cancels at the differential output. A pair of source followers carries
the core outputs to the converter, a bias block mirrors every current from one reference, and
the drain diodes of a pair of off devices clamp the input. The IP uses sg13_lv devices, rppd and rhigh
resistors and MIM capacitors, and contains no inductor.

Pins
----

.. list-table:: Pins of the subcircuit satbalun
   :header-rows: 1
   :widths: 12 12 76

   * - pin
     - direction
     - function
   * - VDD
     - supply
     - Supply of every block, 1.2 V nominal.
   * - VSS
     - ground
     - Ground.
   * - RFIN
     - input
     - RF input from the sensor, AC coupled through the 20 pF capacitor of the sensor's bias
       tee. It sits near 0.27 V at tt, set by the common-gate device and its 175 ohm source
       resistor R_B, and carries the clamp to VDD and VSS.
   * - IREF
     - input
     - Reference current of 100 uA into the pin, sunk through a transmission gate by an nmos
       diode to VSS. Every bias current of the IP is mirrored from it. The pin sits 0.47 to
       0.68 V above VSS at the four locked corners, and opens in power-down.
   * - PD
     - input
     - Power-down, 1.2 V CMOS, high for off. It must be held low for operation. In ngspice,
       drive PD with edges of 10 ns, as the testbenches do, because the kit's antenna diode
       model on PD stops the time step on edges of a few ns or less; the power-down and
       wake-up times are counted from PD's crossing of half VDD, so the edge moves neither.
   * - OUTP
     - output
     - Output in phase with RFIN, from a source follower. It is DC coupled and sits near
       0.51 V at tt.
   * - OUTN
     - output
     - Output in antiphase with RFIN, otherwise as OUTP.

The subcircuit is made of four blocks, clamp, balun_core, bias and buffer, and the routes
between them with the supply decoupling, wiring. All five are drawn and extracted, and placed
as one macro of 326.6 um by 184.5 um with a LEF abstract. RFIN enters on the macro's top edge,
OUTP and OUTN leave on its bottom edge, IREF and PD enter on its right edge, and VDD and VSS
are at the left end of the bottom edge.

Modes
-----

PD switches the IP between operation and power-down. Every switch sits on a bias line in the
bias block, so no RF node carries one. In power-down the reference pin is opened from its
diode, the PMOS mirror's gate line is pulled to VDD and the four bias lines are pulled to
VSS, which turns off every stage through its replica.

.. include:: datasheet/modes.rst

The wake-up transient starts from the power-down state, so every bias line comes up from
zero. The slowest node is the common-source gate, which charges the 7.3 pF coupling capacitor
through its rhigh bias resistors with a time constant of about 0.44 us at slow_cold.

.. figure:: datasheet/wake.png

   Left: the differential output in bursts of ten periods of the -40 dBm sensor at 3.5 GHz,
   each over the last burst, against the time after PD falls through half VDD, at every
   corner. The dotted lines are the 1 dB window and the 2 us limit. Right: the common-source
   gate and the IBCG line over the same time. From the pd_wake testbench of
   ``signoff run signoff/satbalun.toml``, with all five leaves extracted.

Operating conditions
--------------------

.. list-table:: Operating conditions
   :header-rows: 1
   :widths: 52 12 12 12 12

   * - parameter
     - min
     - typ
     - max
     - unit
   * - supply VDD
     - 1.08
     - 1.2
     - 1.32
     - V
   * - temperature
     - 0
     - 27
     - 85
     - C
   * - reference current into IREF
     -
     - 100
     -
     - uA
   * - source resistance of the oscillator
     - 38
     - 51
     - 64
     - ohm
   * - available power of the oscillator
     -
     - -40
     -
     - dBm
   * - coupling capacitor between the oscillator and RFIN
     -
     - 20
     -
     - pF
   * - load on each of OUTP and OUTN
     -
     - 100
     -
     - fF
   * - signal band
     - 2
     -
     - 5
     - GHz

The gain and noise figure rows are not met over the whole of these conditions. The gain
misses at 85 C with every process corner and supply, at 1.08 V at 27 C, and at 1.2 V and 27 C
with slow devices and the lowest resistance. Without mismatch it is met at 0 C and elsewhere at
27 C from 1.2 V up, but with slow devices at 1.08 V and 0 C and typical passives it fails under
mismatch: 6 of 120 samples read under 14 dB. The noise figure misses at 85 C and at 1.08 V and
27 C, and with slow devices at 1.2 V and 27 C: with the lowest resistance without mismatch,
and with typical passives under mismatch, where 41 of 120 samples read over 5.5 dB. M_CG's
drain margin misses at 1.08 V and 85 C with typical and fast devices, and at 1.08 V and 0 C
with fast devices. Open items gives the figures.

Every row is judged at the corners below. The first four are locked in the sign-off
configuration, and their resistor and capacitor corners are chosen to make each corner's
figure worst. tt_hot_low, typical devices hot at the lowest supply with typical passives, is
the chain's own. The balance rows are judged at the four locked corners.

.. list-table:: Sign-off corners
   :header-rows: 1

   * - corner
     - MOS
     - VDD (V)
     - temperature (C)
     - resistors
     - MIM capacitors
   * - tt
     - tt
     - 1.2
     - 27
     - typical
     - typical
   * - slow_hot
     - ss
     - 1.08
     - 85
     - bcs
     - wcs
   * - slow_cold
     - ss
     - 1.08
     - 0
     - wcs
     - wcs
   * - fast_cold
     - ff
     - 1.32
     - 0
     - wcs
     - bcs
   * - tt_hot_low
     - tt
     - 1.08
     - 85
     - typical
     - typical

Results
-------

Every figure on this page comes from ``signoff run signoff/satbalun.toml`` at commit 50d30c2
on 2026-12-25, whose verdict was SIGNOFF OPEN, except the open items' figures from runs
outside continuous integration, which name their runs. The table below is generated from that run's
values by ``make datasheet``. Gain is the differential output voltage over the voltage at the
RFIN pin. Where a corner holds several values (the three source resistances of the gain rows,
or the 20 mismatch samples of the imbalance and phase rows), the figure shown is the worst of
them, which is the least for a lower limit and the greatest for an upper limit. Figures in
bold miss their limit. The stretch rows are printed for information and gate nothing.

The source column names what the row's testbench simulated. For "extracted core, buffer,
clamp, bias, wiring" the five leaves are the capacitance-only extractions of their layouts (the
buffer's written by the project from the kit's LVS deck and Magic, because Magic cannot
extract its isolboxes), wiring being the routes between the blocks and the supply decoupling. Every row is taken with PD held at VSS. The load row simulates the
extracted buffer alone. The model row compares the Python model, whose parameters come from each block
simulated alone at the corner, with the chain on transistors. The buffer's loss and the
clamp's capacitance are rows of the blocks' own configurations, given after the table.

The sign-off tool writes "configured" in the netlist column of its values for every row, so
the source column is read from the cells file of each testbench folder, whose header lines
name each block that was extracted.

.. include:: datasheet/rows.rst

Curves
------

The curves are drawn by the same script from the same run. Solid curves are the chain on
transistors with all five leaves extracted, and dashed curves are the Python model rebuilt from the
parameters that the run fitted at each corner. At 3.5 GHz the model's gain is within 0.01 dB of
the transistors' at every corner.

.. figure:: datasheet/gain_nf.png

   Differential gain over v(RFIN) and noise figure from a 51 ohm source at tt, slow_hot and
   fast_cold, without mismatch. Solid: transistors with the five extracted leaves, from the model
   testbench's AC and noise run. Dashed: Python model. The band is shaded and the dotted
   lines are the 14 dB and 5.5 dB limits. ``signoff run signoff/satbalun.toml`` at commit
   50d30c2, 2026-12-25.

.. figure:: datasheet/s11.png

   Input reflection with 51 ohm ports at every corner, from the S-parameter testbench on
   transistors with the five extracted leaves. S11 rises through -8 dB just above the band,
   from -8.21 dB at 5 GHz at fast_cold. ``signoff run signoff/satbalun.toml`` at commit 50d30c2, 2026-12-25.

.. figure:: datasheet/balance.png

   Gain imbalance of OUTP over OUTN and distance of their phase difference from 180 degrees,
   for each of the 20 mismatch samples at each locked corner, on transistors with the five
   extracted leaves. The dotted lines are the limits of 1 dB either way and 10 degrees.
   ``signoff run signoff/satbalun.toml`` at commit 50d30c2, 2026-12-25.

.. figure:: datasheet/compression.png

   Gain at 3.5 GHz against the available power of a 51 ohm source at every corner. Solid:
   the stepped-power transient on transistors with the five extracted leaves, with its 1 dB
   compression point marked. Dashed: the Python model's compressed gain. The dotted line is
   the -20 dBm limit. ``signoff run signoff/satbalun.toml`` at commit 50d30c2, 2026-12-25.

The compression curves are referred to the open-circuit voltage of the source, because the
testbench steps that voltage, so they read 7.0 to 7.6 dB below the gain over v(RFIN) at
3.5 GHz. The model's curves are moved to the same reference and end where the amplitude
leaves the range that its stages were fitted on.

Layout
------

.. figure:: layout/satbalun.png

   The macro, 326.6 um by 184.5 um: the clamp and the balun core at the top left, the buffer
   under the core, the bias block on the right, and the wiring leaf's routes, supply trunks and
   decoupling MIMs between them.

.. figure:: layout/balun_core.png

   The drawn balun core, 132 um by 92 um.

.. figure:: layout/buffer.png

   The drawn buffer, 78 um by 53 um, its two sides mirror images about the vertical axis.

.. figure:: layout/clamp.png

   The drawn clamp, 10 um by 14 um.

.. figure:: layout/bias.png

   The drawn bias block, 155 um by 84 um: the PMOS mirror interleaved in four rows above, the
   reference pair, the power-down switches and the line pull-downs below.

The floorplans, the routing, the devices and the extracted capacitance are described in
*Layout*. Each drawn block and the macro have a LEF abstract with their pin directions, written
with their GDS.

Block rows
----------

Each drawn block is signed off alone by its own configuration, at the four locked corners.

.. list-table:: Rows of the drawn blocks alone
   :header-rows: 1
   :widths: 34 12 12 12 12 18

   * - row
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
     - limit
   * - buffer loss into the two loads, worst 2 to 5 GHz (dB)
     - 1.56
     - 1.90
     - 1.63
     - 1.43
     - 2.0 max
   * - clamp capacitance at 3.5 GHz (fF)
     - 23.4
     - 23.9
     - 23.8
     - 23.0
     - 20 to 40
   * - core gain into the buffer inputs, worst 2 to 5 GHz (dB)
     - 16.14
     - **14.65**
     - 16.71
     - 17.05
     - 15.5 min
   * - bias lines' current against their share of IREF, worst of the four (%)
     - **6.43**
     - 2.36
     - 3.80
     - **12.30**
     - 5 max
   * - capacitance of the CP route and of the CN route at 3.5 GHz (fF)
     - 1.97
     - 1.97
     - 1.97
     - 1.97
     - 3 max

They come from ``signoff run`` on signoff/buffer.toml, signoff/clamp.toml,
signoff/balun_core.toml, signoff/bias.toml and signoff/wiring.toml at commit 50d30c2. The
macro's own configuration (signoff/satbalun_macro.toml) passes DRC and the LEF check, and its
netlist, the five leaves' extractions joined, gives the chain 14.30 dB of gain at tt. The bias
lines run 2 to 12 % over their share of the reference, because the
NMOS mirror's output drain sits on the PMOS diode, 0.26 to 0.46 V above the reference diode,
and each PMOS output sits at its own replica's level. Every row of the chain was taken with
these currents.

Note that the clamp is written by the extraction finger by finger, and the kit's model then gives each finger the gate fringe of the
whole device. Written as one device of eight fingers the clamp read 18.4 to 19.4 fF before its
pad was brought out to its edge.

Open items
----------

The run misses the gain and the noise figure at slow_hot and at tt_hot_low, and M_CG's drain
margin at tt_hot_low. Outside continuous integration the chain was also run on the same
circuit at tt, ss and ff at both ends of the supply and temperature ranges with typical
passives, at 1.08 V and 27 C, and at the other crossings of the ranges (``make crossings`` at
commit 50d30c2, its ac and noise runs at 85 C, at 1.08 V and 27 C and at ss, 1.2 V, 27 C with
the lowest resistance again at 50c6771; corner record, gain and noise figure over temperature
and supply), and with 120 mismatch samples at ss, 1.2 V, 27 C and at ss, 1.08 V, 0 C with
typical passives (``make mismatch`` at 50c6771; corner record, noise figure and gain under
mismatch with slow devices). signoff/pending lists every open item, and doc/corner_record.rst
keeps the figures of every corner, the attempts at these rows and the bound that holds them.

.. list-table:: Open items
   :header-rows: 1
   :widths: 24 26 50

   * - item
     - figure
     - cause
   * - gain, 2 to 5 GHz
     - 12.26 dB at slow_hot and 12.70 dB at tt_hot_low, against 14 dB min; at 85 C 12.54 to
       13.87 dB over tt, ss and ff at 1.08 and 1.32 V; 13.80 dB (tt) and 13.66 dB (ss) at
       1.08 V and 27 C; 13.93 dB at ss, 1.08 V, 0 C with typical passives under mismatch, where
       6 of 120 samples read under 14 dB (14.10 dB without mismatch)
     - The bias holds each current over temperature while gm falls, which costs about 1.5 dB
       from 0 to 85 C, and the 1.08 V stack of the CG stage and its bias costs about 0.5 dB,
       beside the gain-bandwidth of each core output. A bias rising with temperature breaks
       S11 and the drain margins before it mends the row. At ss, 1.08 V, 0 C mismatch spreads
       the gain by 0.065 dB rms, most of it from the CS replica, against 0.10 dB of nominal
       margin; a larger replica holds it only by spending the standby current and the drain
       margins.
   * - noise figure, 2 to 5 GHz
     - 6.89 dB at slow_hot and 6.53 dB at tt_hot_low, against 5.5 dB max; at 85 C 6.16 to
       6.68 dB at every crossing; 5.55 dB (tt) and 5.63 dB (ss) at 1.08 V and 27 C; 5.74 dB
       at ss, 1.2 V, 27 C with the lowest resistance; 5.56 dB at ss, 1.2 V, 27 C with typical
       passives under mismatch, where 41 of 120 samples read over 5.5 dB (5.49 dB without
       mismatch)
     - The circuit's noise rises with its absolute temperature against the 290 K source, so
       even with gm held the 5.42 dB at tt becomes about 6.0 dB at 85 C. At ss, 1.2 V, 27 C
       mismatch spreads the noise figure by 0.032 dB rms against 0.006 dB of nominal margin,
       and the CS current that would lower it is bounded by the drain margins at 1.08 V.
   * - M_CG's drain margin
     - 0.153 V at tt_hot_low, 0.128 V at ff, 1.08 V, 85 C and 0.115 V at ff, 1.08 V, 0 C with
       the highest resistance, against 0.17 V min
     - R_CG's drop at 1.08 V. Lowering it lowers the gain that already misses there.
   * - stretch noise figure
     - 4.66 to 6.89 dB, against 4 dB max
     - Missed at every corner. It gates nothing.
   * - stretch gain to 6 GHz
     - 10.96 dB at slow_hot, against 14 dB min
     - Missed at every corner except fast_cold. It gates nothing.
   * - core gain, the core's own sign-off
     - 14.65 dB at slow_hot, against 15.5 dB min
     - The same gain-bandwidth bound. This figure is from the core's configuration, not from
       the run above.
   * - buffer LVS
     - not run by signoff
     - signoff's schematic reader knows no isolbox. The kit's KLayout LVS deck matches the
       buffer in the layout build instead, except the tie of each deep n-well to its output,
       which that deck cannot see.
   * - macro LVS
     - not run by signoff
     - The macro holds the buffer's isolboxes. The kit's KLayout LVS deck matches the whole
       macro, flat, in ``make macro`` instead.
   * - bias lines' ratio, the bias block's own sign-off
     - 12.3 % at fast_cold and 6.4 % at tt, against 5 % max
     - The NMOS mirror's output drain sits 0.26 to 0.46 V above the reference diode, and the
       PMOS outputs sit at their replicas' levels. Longer devices leave 10.5 to 12.3 % at fast_cold, and
       a cascoded reference does not fit under 1.08 V.
   * - mirror-ratio fault
     - 11.24 dB gain at slow_hot under the fault (run at 9158bbb)
     - The fault cannot be counted as caught by the gain row while that row misses without it.
       The imbalance row catches the same patch.
   * - the crossings
     - gain 12.60 dB at ff, 1.08 V, 85 C and 13.42 dB at ff, 1.32 V, 85 C, resistors bcs,
       13.83 dB at ss, 1.2 V, 27 C, resistors bcs; core gain 14.63 to 15.47 dB at 85 C; M_CG
       and M_CAS drain margins 0.115 and 0.134 V at ff, 1.08 V, 0 C, resistors wcs; standby
       1.89 and 2.11 uA at ff, 85 C, 1.08 and 1.32 V; standby not measured at ff, 1.32 V, 0 C
       and ss, 1.08 V, 27 C, where the testbench's transient did not finish
     - The same bounds as the gain and drain margin rows. The standby current at fast, hot crossings is the
       leakage of M_CG and the follower sinks with their gates at VSS, which no switch off the
       RF nodes can stop. The crossings of the specification's ranges are run outside
       continuous integration.

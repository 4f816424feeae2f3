Design review
=============

The plan was reviewed before design work, and a second review of the plan followed (DR and
R2 rows). Revision 1, written after the first cut was measured, was reviewed before it was
built (R3 rows), and so was Revision 2, the changes that close the corners (R4 rows). Each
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
     - RFIN sits near 0.27 V, M_CG is 112.5 um at L = 0.22 um,
       where the threshold is about 50 mV lower than at 0.13 um, and the PMOS mirror
       outputs run in weak inversion. The cascode gate has a bias of its own. VDD - V_GCG
       is 0.218 V and VDD - V_CAS 0.204 V at slow_cold.
     - rows gcg_headroom, cascode_headroom, gcg_mirror_saturation, cg_drain_margin,
       cs_drain_margin and sink_headroom, every corner
   * - DR3
     - serious
     - At slow_hot and 5 GHz the chain falls below 14 dB: the low-frequency gain is too small
       for the roll-off and the losses of the corner.
     - R_CG is 312 ohm, the followers have no body effect and the headroom rows are met. The
       60 fF CP budget does not close on this PDK (see the failure note on the CP
       capacitance). On the extracted core the gain is 14.60 dB at tt and 12.48 dB at
       slow_hot, and the row stays open after three recorded attempts (corner record).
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
     - Ccs is 7.3 pF. The common-source current, set by the replica ratio, makes up the
       remaining divider loss and sets the balance toward OUTP at low frequency, because
       the loads are fixed at exactly 2:1.
     - row imbalance, 20 mismatch samples at every corner
   * - DR6
     - serious
     - The noise budget undercounted the loads, the followers and the attenuation by R_B, so
       the noise figure at slow_hot exceeds 5.5 dB.
     - The noise testbench refers the noise figure to a noiseless 51 ohm source at 290 K. It
       first checks that lone rppd and rhigh resistors give 4kTR and that a resistive pad
       reads its closed-form noise figure, and it prints each instance's part of F - 1 at
       5 GHz. On the extracted core the noise figure is 5.43 dB at tt and 6.89 dB at
       slow_hot, and the row stays open after three recorded attempts (corner record).
     - rows nf, rppd_noise, rhigh_noise and pad_nf_error, every corner
   * - DR7
     - minor
     - With the follower gates 0.15 V below VDD the sinks keep about 0.17 V at the slow_cold
       trough and compress early.
     - The follower gates are biased at VDD through rhigh. The sinks keep 0.35 V at slow_cold,
       0.069 V over their saturation voltage.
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
   * - R3.1
     - serious
     - At slow_hot the load drop R_CS I_CS is largest, and with the cascode gate on the
       common-gate gate node the cascode node X sat at M_CS's saturation voltage (M_CS
       4 mV into triode). Loads raised by 20 % put it 9 mV into triode.
     - The cascode gate has a bias of its own (a replica of M_CAS at its current density,
       standing on an rppd whose drop sets X). The common-source stack is sized from
       slow_hot, and the loads are raised no further than it allows.
     - rows cs_drain_margin and cas_drain_margin (M_CAS Vds - Vdsat against the 0.17 V peak
       swing), gain and p1db, every corner
   * - R3.2
     - serious
     - At slow_hot the common-source channel and R_B account for only part of F - 1, so the
       levers of the revision leave the noise figure near 6 dB.
     - The noise testbench prints each instance's part of F - 1 at 5 GHz, and the noise
       breakdown is kept with the corner record. The row stays open with its best figure.
     - row nf, every corner; the noise_share figures of the noise testbench
   * - R3.3
     - serious
     - One pole on CP against two on CN leaves CN high at 5 GHz, and with the replica spread
       the worst of 20 samples reaches about 1.1 dB.
     - The low-frequency balance is offset toward OUTP by the common-source replica ratio, a
       small MIM on CN slows CN toward the pole of CP, and the common-source replica is fed
       600 uA at about a fifth of M_CS, which holds its spread.
     - rows imbalance and phase, 20 mismatch samples at every corner; imbalance_2g_db,
       imbalance_3g5_db and imbalance_5g_db of the ac testbench
   * - R3.4
     - serious
     - A replica that forces gm against an rppd forms a constant-gm loop with a zero-current
       state, whose start-up and stability would need showing, and makes gm_CG follow the
       rppd corner.
     - The bias stays open loop with IREF as its only reference. Every replica is a diode or
       a cascoded diode fed from a PMOS mirror output.
     - row gain at slow_hot
   * - R3.5
     - minor
     - The isolbox puts its isolated p-well on each follower output, 45 to 70 fF, and moves
       the follower pole down.
     - The isolbox is in the buffer's schematic at the size that its follower needs (see
       R4.8).
     - rows gain and stability, every corner
   * - R4.1
     - serious
     - With 120 ohm of sink degeneration the reference of the sink mirror stands above VDD at
       slow_cold and the sinks are in triode at both slow corners.
     - The degeneration is 20 ohm (rppd 12 um x 0.65 um) under 115 um sinks, and the
       reference is 1/41 of a sink with 41 times the resistance. The sinks keep
       Vds - Vdsat of at least 0.05 V at every corner.
     - rows sink_saturation, sink_headroom and p1db, every corner
   * - R4.2
     - serious
     - A 1/30 common-source replica of 0.78 um2 gives a sigma of 0.24 to 0.37 dB of
       imbalance, so the worst of 20 samples can pass 1 dB at slow_cold. The two PMOS
       outputs feeding the replicas sit at different drain voltages and shift the ratio at
       slow_cold.
     - The common-source replica is 1/4.8 of M_CS, fed 600 uA from three mirror outputs. The
       PMOS mirror is 240 um / 1 um for each 100 uA, which holds the ratio against the drain
       voltage.
     - rows imbalance and phase, 20 mismatch samples at every corner
   * - R4.3
     - serious
     - The gain and noise figure rows are still missed at slow_hot, and the lower R_B adds
       uncancelled noise.
     - Three attempts at each are recorded with the corner record. The rows stay open with
       their best figures, because the per-side gain-bandwidth at slow_hot bounds the gain
       whatever the headroom (see the corner record).
     - rows gain and nf, every corner
   * - R4.4
     - minor
     - M_CAS's drain margin has no rule and falls as the rppd sheet resistance rises.
     - M_CAS's Vds - Vdsat is held against the 0.17 V peak swing by its own row.
     - row cas_drain_margin, every corner
   * - R4.5
     - minor
     - A cascode-gate replica at a higher current density than M_CAS puts X above the rppd
       drop and pushes the cascode gate toward VDD at slow_cold.
     - The replica xmcasb is two 2.7 um fingers of M_CAS's own finger width and length at
       M_CAS's current density, so X equals the rppd drop.
     - rows cascode_headroom, cas_mirror_saturation and cs_drain_margin, every corner
   * - R4.6
     - minor
     - The capacitive tie between the common-gate gate and the cascode gate leaves the joined
       node carrying a difference of two large coupling currents, and it closes a loop
       through both stages.
     - The share of v(RFIN) on the joined gates is printed by the ac testbench at every
       corner, and on the extracted core. The loop is negative and K is held by its row.
     - figure cg_gate_ratio of the ac testbench; rows stability, gain and imbalance, every
       corner
   * - R4.7
     - minor
     - Replica ratios that are not whole fingers give systematic current offsets.
     - Each replica has its device's finger width and length, in whole fingers: 3 of 45 for
       M_CG, 6 of 55 for M_CS, 6 and 2 of 56 for M_CAS.
     - LVS of the drawn core; rows imbalance and cs_drain_margin
   * - R4.8
     - minor
     - An isolbox of 7.4 um x 12.7 um leaves no room for the body tap of a nine-finger
       follower.
     - The followers are seven fingers of 9.3 um in an isolbox of 9 um x 14.2 um, which
       holds the device with its tap ring.
     - rows gain and stability, every corner
   * - M1
     - serious
     - Found by measurement: a fixed bias loses gm at 85 C, so gain and NF miss at tt and ff,
       which no corner ran.
     - None within the 1.08 V stack; three attempts recorded.
     - corner tt_hot_low; make crossings
   * - M2
     - minor
     - Found by measurement: NF at tt 0.02 dB under its row, spread 0.06 dB rms by
       mismatch; 7 of 20 samples over.
     - More CS current, its replica doubled, reference pair enlarged.
     - row nf_mismatch, 20 samples at tt
   * - M3
     - minor
     - Found by measurement: at slow devices NF (ss, 1.2 V, 27 C) and gain (ss, 1.08 V, 0 C)
       miss under mismatch, 41 and 6 of 120 samples.
     - None; three attempts recorded; listed as open.
     - make mismatch

Revision 2, the buffer and the clamp drawn, was reviewed with the power-down mode that follows
it. The review's four findings (R5.1 to R5.4) concern the power-down mode and enter the table
below with it. For the drawing, the well change and the routes moved to the top level it showed no
fault. The extraction of the drawn buffer then showed one, which is kept as a failure note
(coupling plates on the core's outputs) and covered by the imbalance and noise figure rows.

Power-down mode and the drawn bias block
----------------------------------------

The power-down circuit (the inverter, the transmission gate on the reference, the shunt, the
PGATE pull-up and the four line pull-downs, with their sizes and the testbench's reference)
was reviewed before it was built by one more reviewer, who had the specification, the changed
plan and the netlists. The reviewer ran small ngspice decks of its own at the four locked
corners and at ff, 85 C. Its two findings are R5.5 and R5.6. The circuit was built as reviewed,
since neither finding is mended by a change of the switches. R6.1 to R6.5 come from the review
of the whole macro (the wiring leaf, the macro's configuration and the build targets). R6.1 and
R6.5 were mended before the bias block was drawn, and R6.2 to R6.4 as the macro was built.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - id
     - severity
     - failing case
     - fix, or the reason for none
     - covered by
   * - R5.1
     - serious
     - The bias block's PMOS gate line was already a node called PD. A pin PD added to the
       block joins the pin to that line, and with PD held at VSS every PMOS output sees the
       whole supply as gate drive, so every row fails while the standby row can still pass.
     - The gate line is renamed PGATE before the pin is added.
     - figure vdd_pgate_v of the ac testbench (0.38 to 0.47 V); every row, every corner,
       with PD low
   * - R5.2
     - serious
     - A shunt on IREF alone sends the bench's 100 uA to VSS, so the supply still carries
       it in power-down and the 1 uA row fails a hundredfold, or passes when read at the pin
       while the IP burns 108 to 132 uW.
     - A transmission gate opens the IREF pin from the reference diode, and a weak shunt
       holds the diode side at VSS. The testbench's reference gives out as the pin rises to
       VDD, and the standby and power-down rows count the supply and the reference together.
     - rows standby and power_down_time, every corner
   * - R5.3
     - serious
     - A bias line left without its pull-down is not caught: with PGATE at VDD each PMOS
       output leaks a few nA, and a floating line adds 0.03 to 0.3 uA, under 1 uA at every
       corner.
     - The planted fault leaves out the reference path's series switch instead, so that the
       reference still flows in power-down (147 to 162 uA of standby). The line pull-downs
       stay in the design.
     - fault reference_switch, which fails row standby
   * - R5.4
     - serious
     - A continuous 3.5 GHz tone over 3 us needs about two million steps at every corner and
       again under the fault, far past the time that CI aims at.
     - pd_static has no RF. pd_wake is one coarse-step transient with the tone in bursts of
       ten periods every 0.2 us, and the continuous-tone wake-up is a make target whose
       result is recorded.
     - rows standby, pd_threshold, power_down_time and wake_up_time, every corner;
       ``make wake-tone`` and the power-down record
   * - R5.5
     - serious
     - With PD high the whole chip draws 2.04 uA at ff, 85 C, 1.32 V and 1.82 uA at ff,
       85 C, 1.08 V, over the 1 uA row: 0.86 uA leaks through M_CG into R_CG, 0.52 uA through
       the follower sinks, 0.49 uA through the bias block and the IREF pin. At the four
       locked corners the highest figure is 83 nA (slow_hot).
     - None in the bias block. The leakage is that of M_CG and the sinks with their gates at
       VSS, and a switch in their paths would sit on an RF node. The case is run at the
       fast, hot crossings and listed where it misses. The row is not eased.
     - row standby, every corner; pd_static at the crossings (``make crossings``)
   * - R5.6
     - minor
     - The plan's 0.85 us wake-up used R_B,CS C_CS alone. With the filter resistor and the
       CS gate the time constant is (R_B,CS + R_fil)(C_CS + C_gs), about 0.44 us at
       slow_cold, and the wake-up reads 1.2 us there, over the 1 us aim.
     - The budget is corrected. The 2 us row holds with 0.8 us to spare. A faster wake-up
       would keep the CS gate charged in power-down, which costs the standby current.
     - row wake_up_time, every corner; the power-down record
   * - R6.1
     - serious
     - The ac testbench read the PMOS mirror margins from xmp1 and xmp4 of the bias block
       by instance name. An extracted bias block renames its devices, and ngspice stops on
       the unknown instance, so gain and every margin row go unmeasured.
     - The two margins come from one-finger copies driven from VDD, PGATE and their lines,
       as the core's and the sinks' margins are read.
     - rows gcg_mirror_saturation and cas_mirror_saturation, every corner, with the bias
       block extracted
   * - R6.2
     - serious
     - The model testbench took the route capacitances from the cparasitic estimates of the
       top level, which are gone once the wiring is drawn, and its top level instantiates
       ``wiring``, which was not among its cells, so its decks stop and the model row goes
       unmeasured.
     - The model testbench lists ``wiring`` among its cells and takes each route's
       capacitance from the wiring subcircuit of the sign-off's netlist, every capacitor on
       the route taken to ground.
     - row model, every corner, on the five extracted leaves
   * - R6.3
     - serious
     - Drawn routes of 15 to 20 um read 1.0 to 1.4 fF, so a detour three times as long
       (3.1 to 4.1 fF) passes a 5 fF row, and the planted wiring fault is not caught.
     - The row is the drawn budget, 3 fF for each core output's route, and the fault takes
       the CP route the long way round, about 90 um more Metal2.
     - row route_load and fault wiring_detour in signoff/wiring.toml
   * - R6.4
     - serious
     - If ``make layout`` also built the macro and its stand-in LVS, the core's short_load
       fault would stop the build before signoff's lvs judged it, and a crash is no catch.
     - ``make layout`` draws the leaves only, ``make macro`` builds the macro, its joined
       netlist and the stand-in after it, and each leaf's fault redraws its own leaf
       (``make layout-balun_core``, ``make layout-bias``, ``make layout-wiring``).
     - the faults of every configuration in ``signoff run``
   * - R6.5
     - serious
     - The mirror-ratio patch edited ip/bias.sp only, on the old gate-line name. With the
       bias block drawn the chain simulates it from an unpatched GDS, and the fault is no
       longer caught.
     - The patch halves xmp1's fingers in the schematic and in the layout script alike, on
       the PGATE names, and its build redraws the bias block.
     - faults mirror_ratio_balance (caught by imbalance) and mirror_ratio (listed while the
       gain row misses at slow_hot)

Supply network sized for its current
------------------------------------

Revision 4, which sizes the macro's supply for its current and adds the low-power mode and the
behavioural view, was reviewed before it was built by one reviewer who had the specification,
the changed plan, the earlier reviews, the netlists, testbenches, layout scripts and
configurations, the built GDS and LEF and the kit's technology LEF, and who worked by reading
and hand calculation. R7.1 and R7.2 concern the supply and are mended here. R7.3 to R7.5
concern the low-power mode and enter with it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - id
     - severity
     - failing case
     - fix, or the reason for none
     - covered by
   * - R7.1
     - serious
     - A drop counted as wire squares alone leaves out the vias. At 20 ohm a cut on Via1 to
       Via4 (4 ohm on TopVia1, 2.2 ohm on TopVia2), an array sized for 0.4 mA a cut drops 8 mV a
       layer, and every leaf's supply pin landed on its trunk through one cut a layer: about
       4 mA of the buffer's VSS through 80 ohm, some 0.3 V that no row saw.
     - The supply check adds each wire (squares times the sheet resistance) and each via array
       (the LEF's resistance over its cuts) along every path from the macro's pins to the
       devices, leaves included, and fails on density and on a drop over 3 mV. The via fields
       are sized for drop as well as density: 1,000 to 1,300 cuts a layer under the
       followers' drains, 650 under each sink's degeneration.
     - ``make supply`` in CI (worst 2.24 mV on VDD, 1.40 mV on VSS at the budget's current);
       the pytest cases of four layers of ten cuts at 4 mA (32 mV) and of one cut a layer at
       4 mA (fails on both counts); the fault vss_trunk_metal5 in
       signoff/satbalun_macro.toml
   * - R7.2
     - serious
     - Every leaf is extracted capacitance only, so no simulation had supply resistance. At
       slow_cold cascode_headroom read 0.2037 V against 0.2 V and cg_drain_margin 0.1769 V
       against 0.17 V, so a few mV of drop on VDD and VSS together would break both on silicon
       while both passed in CI.
     - The testbench feeds VDD, and VSS from a board node of its own, through each supply's
       resistance from the drawn GDS (benches/supply.sp, written by the check, which fails
       when the layout gives more), so that every device sees the worst path's drop. Every
       row is read net of the drop.
     - every row of signoff/satbalun.toml; the ac testbench prints cascode_headroom and
       cg_drain_margin again with the network shorted (vdd_cas_short_supply_v,
       cg_vds_margin_short_supply_v)

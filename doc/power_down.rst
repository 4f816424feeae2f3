Power-down
==========

The pin PD turns satbalun off between the sensor's bursts. PD is a 1.2 V CMOS input, high for
off, and must be held low for operation. Every switch of the mode sits on a bias line inside
the bias block, so no RF node carries one and the chain's rows see only the switches' few
femtofarads on the bias lines.

Circuit
-------

.. list-table:: Power-down devices of the bias block
   :header-rows: 1
   :widths: 14 22 20 44

   * - device
     - size (W / L, um)
     - gate
     - function
   * - xinvp, xinvn
     - 2 / 0.13, 1 / 0.13
     - PD
     - inverter, makes PDB
   * - xswn, xswp
     - 10 / 0.13, 20 / 0.13
     - PDB, PD
     - transmission gate between the IREF pin and the reference diode (NREF)
   * - xshunt
     - 0.5 / 1
     - PD
     - holds NREF at VSS in power-down
   * - xpup
     - 1 / 0.13
     - PDB
     - pulls the PMOS mirror's gate line PGATE to VDD
   * - xpdcg, xpdcs, xpdcas, xpdbuf
     - 0.5 / 1 each
     - PD
     - hold IBCG, IBCS, IBCAS and IBBUF at VSS

The reference pin is opened rather than shunted, so the reference current stops in
power-down instead of flowing to VSS. A transmission gate is used because the reference
diode sits 0.48 to 0.58 V above VSS, where neither device alone turns on well at 1.08 V. Its
drop is 12 mV at fast_cold and 121 mV at slow_cold, which leaves the pin 0.39 V under VDD at
slow_cold. The shunt and the line pull-downs are weak devices, because they only hold their
nodes against the leakage of the PMOS outputs once PGATE is at VDD. A strong pull-down gated
by PD would start to steal its line's current near the NMOS threshold and move the mode's
threshold away from the inverter's. The threshold is therefore the inverter's, at 0.48 to
0.53 of VDD.

In power-down M_CG, M_CS, the cascode and the follower sinks are turned off through their
replicas. RFIN falls to VSS through R_B, and OUTP and OUTN rise to about one threshold under
VDD through the followers, whose gates stay biased at VDD.

The testbenches hold PD at VSS for every row of the specification. Their reference is a
source of 100 uA from VDD into IREF that gives out as the pin comes within about 60 mV of VDD,
as a bench PMOS mirror would, so that an opened pin is simulated as it behaves. The supply
current i(vdd) therefore carries the supply and the reference together.

Rows
----

.. list-table:: Rows of the mode, at every locked corner
   :header-rows: 1
   :widths: 40 14 16 30

   * - row
     - limit
     - testbench
     - method
   * - ``standby``: supply and reference current with PD high
     - 1 uA max
     - pd_static
     - mean over the last half of a 2 us transient from the power-down operating point
   * - ``pd_threshold``: PD level over VDD where the supply current has fallen to half its
       PD-low value
     - 0.3 to 0.7
     - pd_static
     - DC sweep of PD from 0 to VDD in 5 mV steps
   * - ``power_down_time``: PD rising through half VDD until the current stays under 10 uA
     - 1 us max
     - pd_wake
     - transient of the running chain, sensor quiet
   * - ``wake_up_time``: PD falling through half VDD until the differential output at
       3.5 GHz stays within 1 dB of its settled amplitude
     - 2 us max
     - pd_wake
     - transient from the power-down operating point, with the -40 dBm sensor in bursts

A continuous tone over the 3 us of the wake-up would take about two million time steps at
each corner. pd_wake therefore switches the sensor on in bursts of ten periods every 0.2 us,
from 0.25 us to 3.05 us, and takes steps of up to 10 ns between them. Each burst is a source of
its own whose envelope has a corner at every period, because the simulator stepped over a
whole burst whose envelope had corners only at its ends, or that a repeated source drew. The
output's fundamental is taken over the last seven periods of each burst, and the last burst
is the settled reference. The wake-up time is read at the end of the first burst from which
every burst stays within 1 dB, so it is known to 0.2 us. The testbench also prints each bias
line's level in power-down and the time at which it comes within a tenth of its step after
PD falls, which shows every line coming up from zero at every corner.

The figures of each corner are in the datasheet's mode table, from ``signoff run
signoff/satbalun.toml`` at commit 45f300b. At every locked corner the
standby current is under 0.1 uA and the power-down time under 40 ns. The wake-up takes 0.6 to
1.2 us, the longest at slow_cold, over the 1 us aimed at. It is set by the common-source gate,
which charges the 7.3 pF coupling capacitor through both of its rhigh resistors (about
52 kohm at slow_cold), a time constant of about 0.44 us there. Keeping that gate charged in
power-down would shorten the wake-up, but it needs the replica's current and with it the
standby row.

Continuous tone
---------------

``make wake-tone`` runs the same wake-up with the swinging sensor's continuous tone at
3.5 GHz (testbench pd_tone, about 600,000 steps of at most 5 ps), at tt and slow_cold, outside
CI. Its output is taken in windows of 20 periods every 50 ns.

.. list-table:: Wake-up with the continuous tone against the burst testbench
   :header-rows: 1

   * - corner
     - pd_tone wake-up (us)
     - pd_tone settled output (mV peak)
     - pd_wake wake-up (us)
     - pd_wake settled output (mV peak)
   * - tt
     - 0.75
     - 17.40
     - 0.80
     - 16.78
   * - slow_cold
     - 1.15
     - 18.08
     - 1.20
     - 17.30

The pd_tone figures at tt come from ``signoff sim benches/wake_tone.toml pd_tone --corner tt``
on the circuit of commit 66aaf4d, with the bias block from its schematic because the block was
not drawn yet, and those at slow_cold from the same command at commit 537c964, with the four
blocks extracted. The pd_wake figures are those of ``signoff run signoff/satbalun.toml`` at
commit 45f300b. The continuous tone settles within 0.05 us of the bursts' reading, which is
known only to 0.2 us, and the bursts read the settled output 0.3 to 0.4 dB low, because their coarse
steps resolve the tone less finely. The rows judge the output against its own last burst, so
that offset cancels.

Crossings
---------

pd_static was run at the crossings of the specification's ranges with
``signoff sim benches/crossings.toml pd_static --corner NAME`` (part of ``make crossings``).

.. list-table:: pd_static at the crossings, at commit f0c5b24 with gear integration
   :header-rows: 1

   * - crossing
     - process, supply, temperature
     - standby (uA)
     - threshold over VDD
   * - slow_cold_high
     - ss, 1.32 V, 0 C
     - 0.0014
     - 0.516
   * - fast_hot_low
     - ff, 1.08 V, 85 C
     - **1.82**
     - 0.533
   * - slow_res_low
     - ss, 1.2 V, 27 C
     - 0.0040
     - 0.515
   * - fast_res_high
     - ff, 1.2 V, 27 C
     - 0.18
     - 0.522
   * - fast_cold_low
     - ff, 1.08 V, 0 C
     - 0.046
     - 0.529
   * - fast_hot_high
     - ff, 1.32 V, 85 C
     - **2.04**
     - 0.518

The default integration stopped on a timestep too small in the standby transient at
slow_cold_high, so the standby transient is taken with gear integration, which moved the
locked corners' figures by under 0.1 %.

At fast process and 85 C the standby current misses its row: 1.89 uA at 1.08 V and 2.11 uA
at 1.32 V (1.82 and 2.04 uA before the PMOS mirror was widened to feed the CS replica 600 uA).
It is the leakage of M_CG into R_CG (about 0.9 uA at 1.32 V), of the follower sinks (0.5 uA)
and of the bias block and IREF pin (0.6 uA), each with its gate at VSS. At ff, 1.32 V, 0 C
and at ss, 1.08 V, 27 C the standby transient no longer finishes in ngspice (``make crossings``
at commit 50d30c2), so the standby there is not measured and is listed in signoff/pending. A switch in
those paths would sit on an RF node, so both crossings stay listed in signoff/pending with
their figures.

Planted fault
-------------

The fault reference_switch leaves out the reference path's series switch: the IREF pin is
joined straight to NREF in the schematic and by a Metal3 strap in the layout. In power-down
the reference then flows through the diode and the shunt, and the standby row fails at every
corner (157, 187, 162 and 147 uA at tt, slow_hot, slow_cold and fast_cold in the
faults check of ``signoff run signoff/satbalun.toml`` at commit 45f300b). A missing line
pull-down would not be caught, because PGATE at VDD already holds every PMOS output at a few
nA.

Supply metal on the core's RF nets
==================================

The second drawing of the core's supply, which brought its drops to 1.08 mV on VDD and 0.96 mV
on VSS, put VDD TopMetal1 over M_CG, the CP lane and the load bodies, a VSS field under M_CG,
drain plates over the gate buses and wider CP, CN and IN straps. Against the drawing before
the supply work it added 7.0 fF to CP, 7.9 fF to CN and 5.1 fF to IN, and the chain's noise
figure at tt rose from 5.453 dB to 5.517 dB, over the 5.5 dB row, with the gain at tt down from
14.51 dB to 14.15 dB (``signoff sim signoff/satbalun.toml noise --corner tt`` and ``ac``). On a
copy of the extracted netlist, 7 fF less on CP and 7.5 fF less on CN gave 5.486 dB and 14.35 dB,
while 23.6 fF less on each buffer output left the noise figure where it was, so the cause was
the core's RF nets.

The core's VDD TopMetal1 now stays off M_CG and the CP lane, the VSS field keeps 2 um from the
CP drop, the drain plates are gone (the drain strips cross the gate bus on narrow Metal2), and
the CP and CN lanes lost their Metal3 copies. The core's VDD drop rose to 1.38 mV, still under
the buffer's path, which sets the macro's worst. CP, CN and IN carry 3.1, 4.0 and 2.2 fF more
than before the supply work, and the chain gives 5.48 dB and 14.28 dB at tt.

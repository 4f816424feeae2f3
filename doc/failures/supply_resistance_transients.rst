Supply resistance in the transients
===================================

With the supply network's resistances (0.16 ohm and 0.09 ohm) in the testbench, the standby
transient of pd_static at slow_cold took 466 s against 7 s with the leads shorted, and the
sign-off run of the chain stalled there. Each resistance with the macro's MIM plates and
decoupling forms a pole near 500 GHz, which the integration had to follow. A first version also
put the ip's VSS on a node off ground, shared by every device, which made every transient slow.

The ip's VSS is the simulator's ground and the board's ground is a node of its own, and each
resistance is bridged by 1 nF, which keeps the drop at DC and in every transient slower than a
nanosecond, and leaves the network out of the RF path, as the decoupling does on silicon. The
same transient takes 12 s.

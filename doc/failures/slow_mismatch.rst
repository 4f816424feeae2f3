Noise figure and gain under mismatch with slow devices
======================================================

The row nf_mismatch read the noise figure under mismatch at tt alone, no row read the gain
under mismatch (the balance testbench reads only the imbalance and the phase), and the
crossings run without mismatch. With the kit's mismatch models, 120 samples of the macro with
all five leaves extracted (``make mismatch`` at commit 50c6771) read a noise figure of 5.413 to 5.558 dB at ss, 1.2 V, 27 C with
typical passives, 41 samples over 5.5 dB, and a gain of 13.929 to 14.262 dB at ss, 1.08 V,
0 C with typical passives, 6 samples under 14 dB. Both conditions meet the rows nf and gain
without mismatch (5.494 and 14.095 dB). The rows nf_mismatch_slow and gain_mismatch_slow
(benches/mismatch.toml, ``make mismatch``, outside CI) now read both, 120 samples each.

Cause. At slow devices the nominal margins, 0.006 dB of noise figure and 0.095 dB of gain,
are smaller than the spread that mismatch puts on them, 0.032 and 0.065 dB rms. The CS
replica gives the largest part of it, then the reference pair, M_CS, the buffer's sink
reference and the PMOS diode; without the replica's mismatch the rest still spreads the noise
figure by 0.027 dB rms. The nominal figures at 5 GHz rest on the gain-bandwidth of each core
output and on the CS current, and about 2 % more CS current is all that M_CAS's drain margin at
tt_hot_low and M_CS's at slow_hot leave.

Fix. None is built. Three attempts (corner record, noise figure and gain under mismatch with
slow devices) brought the noise figure to 5.511 dB at best, 3 samples over, and held the gain
over the 120 samples only with 0.5 mV of M_CAS drain margin at tt_hot_low and 0.22 to 0.47 uA
more standby at ff and 85 C, where that figure is already listed. Both rows stay in
signoff/pending, and the datasheet's operating conditions and open items give the share of
samples that miss.

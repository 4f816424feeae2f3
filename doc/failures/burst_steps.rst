Tone bursts stepped over in the wake-up testbench
=================================================

The first pd_wake testbench gated the sensor's tone with a pulse envelope and let the
simulator take steps of up to 10 ns between bursts. Some bursts then held three time points,
and the measurement refused them (fewer than ten points a period). An envelope drawn once and
repeated (a PWL with a repeat) was no better: at tt the simulator stepped over the first 3.5
periods of the twelfth burst, and that burst read 1.56 dB low, which put the wake-up at 2.6 us
instead of 0.8 us.

Each burst is now a source of its own with a corner every tenth of a period, so every burst
holds at least ten points a period, and the levels settle monotonically. A tighter truncation
error (trtol=1) did the same with a corner every period, until it stalled the time step at the
antenna diode on PD when hot (failure note, antenna diode and PD's edges). The continuous-tone
run (make wake-tone) agreed within 0.05 us with the earlier bursts.

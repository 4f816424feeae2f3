Tone bursts stepped over in the wake-up testbench
=================================================

The first pd_wake testbench gated the sensor's tone with a pulse envelope and let the
simulator take steps of up to 10 ns between bursts. Some bursts then held three time points,
and the measurement refused them (fewer than ten points a period). An envelope drawn once and
repeated (a PWL with a repeat) was no better: at tt the simulator stepped over the first 3.5
periods of the twelfth burst, and that burst read 1.56 dB low, which put the wake-up at 2.6 us
instead of 0.8 us.

Each burst is now a source of its own with a corner every period, and the transient runs with
trtol=1. Every burst then holds about 15 points a period, and the levels settle monotonically.
The continuous-tone run (make wake-tone) agrees within 0.05 us.

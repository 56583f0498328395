# TIA rest state at start-up

The first tia_stb run at tt found no operating point: both outputs and both inputs sat near 0.09 V. With the outputs low, R_F pulls the inputs low and turns the input pair off. The CMFB pair then sees its sense node below vcm, so it turns the first-stage loads off as well, and nothing pulls the first-stage outputs down to turn the second stage on. The state is stable.

A fixed 2.5 uA sink on each first-stage output now always turns the second stage on, so the outputs rise until the input pair conducts. The sinks add under 0.1 mV of input offset. A supply ramp of 1 us reaches the vcm operating point within about 1.5 us at tt, ss_cold and ff_hot.

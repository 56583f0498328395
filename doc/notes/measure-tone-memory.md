# Tone fit ran out of memory on a long window

**Seen.** After the second `top` run at tt the measurement took 18 GB and had
to be stopped.

**Cause.** The tone fit resampled each period at eight points per shortest
simulator step; a breakpoint step of a few fs and 1,200 periods of the 804 MHz
pin tone gave some 80 million points with twelve fit columns.

**Fix.** Resampling follows the median step, at 64 to 4,096 points a period and
at most 2 million points a fit. The same run's figures then took 1.6 s and
150 MB.

# The start-up block run stalled at ff_hot with the new ring

**Seen.** `startup` at ff_hot in the clean-clone CI run of cbf2d21: the run of
the blocks after supply ramps, with the ring held off by en low, did not end
within its 40 minutes; at tt the same run takes about a minute. A 1.2 us piece
of it at ff_hot took 230 s of CPU for 1,100 time points: 26 Newton iterations
a point and 223 rejected points, from the end of the supply ramp on. The ring
itself sat still in its held state (p1 low, n1 high, the other stages latched).

**Cause.** Not the circuit: the same piece ended in 10 to 25 s, at 2.7 to 3.0
iterations a point, with any one of the core, the TIA, the rectifier or the
comparator left out, with the ring replaced by sources at its held levels, and
with every block in but Sparse 1.3 in place of KLU as the linear solver. With
the whole set of blocks and the held ring at ff_hot, KLU's factors did not
give Newton a usable step.

**Fix.** The block deck (`benches/startup.sp`) uses Sparse 1.3
(`.options sparse`); the ring run, which is short and oscillates, keeps KLU.

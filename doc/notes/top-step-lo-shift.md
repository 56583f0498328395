# A coarser time step moves the simulated LO

**Seen.** `top` at tt on the extracted core with a largest time step of 40 ps
(to save CPU): the LO ran at 796.8 MHz where the 20 ps tuning had set 799.06
MHz, the tone landed 4.40 MHz from it, and the bench failed, since a 200 ns
reading then holds no whole IF period.

**Cause.** The ring's simulated frequency depends on the time step much more
at 40 ps than between 10 and 20 ps (0.3 % against 0.06 %), and the short
in-circuit LO run that places the tone had settled to a third frequency.

**Fix.** Every run of a bench that tunes, measures or uses the LO takes the
same largest step (`Bench.max_step`): 20 ps in `chain` and `compress`,
and 30 ps in `top` and `top_lsb`, whose tuning, placing run and
readings then agree (`ci-extraction-cost.md`, attempt 5).

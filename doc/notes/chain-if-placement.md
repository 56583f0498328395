# Tones placed from an LO that had not settled

**Seen.** In the clean-clone CI run of ce63aba the wanted tone of `chain`
landed at an IF of 5.66 MHz at tt, 5.06 at ss_cold and 6.76 at ff_hot, and
at 9.35 MHz at the ff_rc_high crossing. A rerun of the same bench (extracted
core, other blocks from their schematics) gave the IFs below.

| corner | LO, placing run | LO, wanted run | wanted IF | blocker IF | `cg` |
|---|---|---|---|---|---|
| tt | 798.968 MHz | 798.746 MHz | 5.666 MHz | 5.217 MHz | 25.23 dB |
| ff_hot | 798.903 MHz | 797.336 MHz | 9.702 MHz | 6.569 MHz | 22.34 dB |
| ff_rc_high | 798.978 MHz | 797.411 MHz | 9.702 MHz | 6.567 MHz | 20.84 dB |

**Cause.** The ring in the whole circuit settles from en for about 150 ns. It
starts above 900 MHz, still reads 1.57 MHz high at 60 to 100 ns at ff_hot
(0.22 MHz at tt), and stays within 6 kHz of its final value from 130 ns on.
The placing run read the LO at 60 to 100 ns, and the tone runs read the IF
over the last IF period before 360 ns. The wanted tone sits at the third
harmonic, so its IF moved three times as far as the LO. The decks themselves
were not the cause. The wanted run's own LO over 60 to 100 ns agreed with the
placing run within 8 kHz at every corner, although that run had the balun
and pads where the placing run held the RF pins by 200 ohm. At ff_hot the
IF of 9.70 MHz cost 1.2 dB of `cg`.

**Fix.** For `chain` and `compress`, the placing run is now the tone runs'
deck without a tone, running to 180 ns and reading the LO at 140 to 180 ns
(`LO_SETTLED`). Each tone run reads its own LO over 150 to 360 ns, which
holds the IF's reading window. A run whose IF lands more than 1 % from 5 MHz
gets its tone placed again from that LO and is run once more, with at most
two runs per tone. The blocker is placed from the LO of the wanted run, and
the large tone of `compress` from the LO of the small one. `top` and
`model_cg` keep the 100 ns placing run, now on the same deck. The reruns below needed
no second placement.

| corner | LO, placing run | LO, wanted run | wanted IF | blocker IF | `cg` | `fund_rej` | CPU |
|---|---|---|---|---|---|---|---|
| tt | 798.755 MHz | 798.748 MHz | 5.020 MHz | 4.998 MHz | 25.36 dB | 63.9 dB | 5.9 min |
| ss_cold | 799.056 MHz | 799.055 MHz | 5.004 MHz | 5.000 MHz | 26.42 dB | 60.4 dB | 7.6 min |
| ff_hot | 797.340 MHz | 797.336 MHz | 5.013 MHz | 5.002 MHz | 23.55 dB | 66.3 dB | 6.4 min |
| ff_rc_high | 797.420 MHz | 797.411 MHz | 5.027 MHz | 5.000 MHz | 23.52 dB | 65.8 dB | 6.3 min |

`compress` at ss_cold placed its small tone at an IF of 5.004 MHz and its
large one at 5.000 MHz, and read a gain change of 0.004 dB in 5.7 CPU-min.
A deliberate placement from the 100 ns run at tt, outside signoff, put the
wanted at 5.457 MHz, and the second run landed at 4.999 MHz.

The longer placing run adds 80 ns of the whole circuit to the 820 ns of a
`chain` corner, which is about 0.6 CPU-min at the rate of these runs. Before
the change `chain` printed 6.4, 5.6 and 6.0 CPU-min at tt, ff_hot and
ff_rc_high on the same shared machine. The CPU that a run prints moves by
some 20 % with the load from other jobs, so that difference is within the
spread. A second placement would cost one more tone run (360 ns, about
2.5 CPU-min).

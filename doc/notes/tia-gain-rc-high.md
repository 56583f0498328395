# TIA loss at ff with high passives

**Seen.** `make crossings` at commit b121d14: `tia_stb` at the ff_rc_high
crossing (ff, 1.98 V, 85 C, high res and cap) read `tia_gain` 2.60 dB against
at most 2.5 dB, where the three corners read 1.06 to 1.23 dB.

**Cause.** The bias generator's current falls with a high poly resistor, and
at 85 C the weak-inversion input pair's gm per current is lowest, while the
high MIM corner raises Cc; the loop gain left at 5 MHz, gm1/(2 pi f Cc), is
then at its least, and with the core's noise gain near 13 the closed loop
loses the most there.

**Fix.** Cc from 0.66 to 0.52 pF (16 um by 16 um MIM). Runs of `tia_stb` on
the extracted core with 0.59 pF gave 2.33 dB at ff_rc_high, and with 0.52 pF
2.08 dB there and 0.86 to 1.00 dB at the three corners; `tia_pm` at least
71.6 deg (ss_rc_low) and `tia_cm_pm` at least 66.5 deg (ff_hot_lv).

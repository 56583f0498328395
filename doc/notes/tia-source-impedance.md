# TIA bench hid 4 dB of loss behind a capacitive source

**Seen.** `tia_stb` with a 1 pF source read a transimpedance loss of 0.1 dB at
5 MHz. With the core itself as the source it reads 4.1 dB at tt (11.9 kohm
against 20 kohm), and the differential loop crosses at 5.8 MHz instead of
16 MHz.

**Cause.** The Gm outputs are not a current source at 5 MHz: the L 0.25 and
0.35 um inverters at about 52 uA a side leave 1.2 to 2 kohm a side. Against
R_F of 20 kohm that is a noise gain near 13, which the two-stage amplifier's
loop gain at 5 MHz cannot carry.

**Fix.** The differential loop was widened in the TIA, with the Gm left as it
was: the input pair runs at 40 uA a side, Cc is 0.66 pF and C_F 0.3 pF, with
the loads and the CMFB scaled to match (`doc/notes/tia-cmfb-sense-lag.md`).
`tia_stb` on the extracted core reads a loss of 1.06 dB at tt, 1.17 dB at
ss_cold and 1.22 dB at ff_hot.

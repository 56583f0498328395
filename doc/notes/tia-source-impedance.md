# TIA bench hid 4 dB of loss behind a capacitive source

**Seen.** `tia_stb` with a 1 pF source read a transimpedance loss of 0.1 dB at
5 MHz. With the core itself as the source it reads 4.1 dB at tt (11.9 kohm
against 20 kohm), and the differential loop crosses at 5.8 MHz instead of
16 MHz.

**Cause.** The Gm outputs are not a current source at 5 MHz: the L 0.25 and
0.35 um inverters at about 52 uA a side leave 1.2 to 2 kohm a side. Against
R_F of 20 kohm that is a noise gain near 13, which the two-stage amplifier's
loop gain at 5 MHz cannot carry.

**Fix.** Not yet. The bench now drives the TIA from the core, so `tia_gain`
reads the real loss and stands in the pending list. Longer Gm devices (with a
larger Cac to keep the gate divider) or more amplifier bandwidth would take it
back; conversion gain still meets its row at every corner with the loss
included (`chain`).

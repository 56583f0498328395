# Quads load the RF pins far below 400 ohm

**Seen.** First whole-chain run at tt (`chain`, W 10 um switches): the wanted
tone at -50 dBm gave 0.78 mV at the differential pins, where the lattice balun
into 400 ohm gives about 2.4 mV, and cg_db read 19.6 dB against the 20 dB row.

**Cause.** Each quad's IF side holds charge: Cac (4 pF) in series with the Gm
gates (about 2 pF) keeps the IF voltage nearly constant over an LO period. At
any frequency but an LO harmonic that the IF sees, the RF current through a quad
is the pin voltage over two switch resistances, so three quads of 45 ohm
switches present about 30 ohm differential in parallel with R_T. The plan's
gain budget took the pins as 400 ohm.

**Fix.** Switches of W 5 um (about 90 ohm): a study of the core with the balun
fixture and ideal LO edges gave pin amplitudes of 0.75, 1.02 and 1.46 mV and IF
currents of 0.98, 1.23 and 1.68 uA for W 10, 5 and 2.5 um. W 5 um takes 2 dB
back and halves the LO's gate load; smaller switches add more Ron noise and
mismatch for each further dB.

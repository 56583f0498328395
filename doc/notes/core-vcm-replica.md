# Core: vcm from a Vgs replica left the footers without margin

The first trip-point replica was a header on vbp, a diode-connected inverter and a footer whose gate sat on vcm, so vcm was the Vgs of that footer. In the gm bench at tt it gave vcm = 0.66 V: the main footers had 0.08 V of Vds - Vdsat and the headers 0.62 V, and the replica footer itself was in triode. The window that keeps both sources saturated is centred near vdd/2 + (Vgs_n - Vsg_p)/2, which follows the supply, while a Vgs does not.

The replica is now the inverter at the segments' density, gate tied to drain, between two equal res_high_po resistors that stand for the header and footer drops. vcm is 0.99 V at tt, 0.84 V at ss_cold and 1.14 V at ff_hot, and the margins are 0.35/0.37 V (header/footer) at tt, 0.16/0.18 V at ss_cold and 0.52/0.55 V at ff_hot.

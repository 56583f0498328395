# LO duty cycle off with the ring's swing center

lo_start at tt read 41 % duty at l1p. At low codes the starved ring swings from about 0.05 V to 1.49 V, so its
edges are centered near 0.77 V while the first buffer inverter trips near 0.9 V. A weak latch (W 0.42/0.84)
across each pair of first buffer inverters makes the outputs switch where p and n cross, and the duty is now
47 to 51 % over tt, ss_cold and ff_hot.

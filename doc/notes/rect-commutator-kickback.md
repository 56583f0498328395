# Rectifier commutator kickback

In the first rectifier the commutator switches sat directly on the pair's drains. At each sign change the drains stepped by about 0.2 V, and the pair's gate-drain capacitance carried that step onto the AC-coupled gates, which have only the coupling capacitors to hold them. In a 5 mV sweep at tt the gate difference showed glitches at every transition, the limiter switched about 20 ns after the zero crossings, and repeated readings of one amplitude differed by up to 3 mV.

Cascodes now hold the pair's drains, and the limiter's first stage has cascodes too, both biased one Vgs above the gate bias replica. The gate glitches are gone, and the limiter delay is down to about 7 ns after its load resistors were also reduced to 75 kohm.

# Rectifier gain against range

The rectified current of one weak-inversion pair rises linearly up to about 70 mV and then compresses as a tanh. For the 10 % step to reach 1.5 mV at 5 mV, the reading at 5 mV must be at least 15 mV, while the reading at 330 mV must stay inside the integrator's 0.45 V swing at ss_cold. The first version gave 1.0 mV at 5 mV at tt. Its gates lost a third of the signal: the pair (W 16, L 4) and the limiter input (W 20, L 2) loaded the 0.5 pF coupling capacitors, and the limiter switched about 20 ns late, which costs the cosine of 36 degrees.

The pair is now W 8, L 1, the limiter input W 6, L 1, the coupling capacitors 0.6 pF, the limiter about 7 ns, and the tail 1.7 uA. In a sweep of steady readings (a source through 5 kohm, reltol 1e-4) the step at 5 mV is 1.9 mV at tt, 2.0 mV at ss_cold and 1.5 mV at ff_hot, where weak-inversion gm per current is 16 % lower at 85 C; at 300 mV it is 4 to 10 mV. The bench bias is a fixed 5 uA; a PTAT bias from the bias block would restore margin at ff_hot.

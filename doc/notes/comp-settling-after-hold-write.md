# Comparator settling after a hold write

One version sampled the signal at the end of the hold cycle, when az rises, and shorted the inputs during az. In detect at tt two of six decisions were wrong, both after a hold write of more than 0.3 V. The write lands on inn during the hold cycle, and the first stage, loaded by the interstage capacitors, had not settled by the sampling edge, so the residue of the write step reached the latch during az.

Now both preamp inputs see inn outside clk, so a write is common mode to the preamp. During az the preamp's offset is stored on the interstage and output capacitors; at clk the inp side moves to inp, and the latch fires about 9 ns later from an RC-delayed copy of clk. Incomplete settling then only lowers the gain, with the sign kept.

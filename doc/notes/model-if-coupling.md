# The model read 1 dB low until the IF sides coupled

**Seen.** First `model_cg` at tt on the extracted core: the model gave
24.20 dB against the chain's 25.24 dB (error 1.04 dB, limit 1), with the pin
voltage within 1 % (0.979 against 0.969 mV). A tone run of the chain with
the IF and gate nodes saved showed the quad conversion right (IF side per pin
0.218, model 0.221) and the transfer from the IF sides to the output 15 %
above the model's: 28.8 per path in the chain against 25.0.

**Cause.** The model took each path's transfer from an injection into that
path's IF side alone, and each IF side's admittance on its own. The three
paths couple at the IF through the Gm's Miller capacitance and the TIA's
virtual ground, which is not a perfect ground at 5 MHz: an injection into path
1 leaves about 8 % of its voltage on the IF sides of paths 2 and 3. With all
three paths driven, as they are by the wanted tone, each path's output is then
larger than its single-path transfer says.

**Fix.** The network bench keeps the IF sides' full 3 x 3 impedance, column k
from the injection into path k, and the model takes the admittance matrix
2 Z^-1 into the sideband system and the output as t . v with t = out . Z^-1.
`model_cg` then read 0.04, 0.02 and 0.04 dB at tt, ss_cold and ff_hot.

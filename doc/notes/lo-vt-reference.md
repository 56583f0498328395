# Threshold-referenced LO unit current lost headroom at ss_cold

To cut the corner spread of the unit current, (vdd - Vgs)/R was replaced by a Vgs/R loop (source follower onto
the resistor, pfet mirror). In lo_ref at ss_cold and -40 C the follower's drain sat 65 mV above its source, the
loop ran at 0.23 uA a unit instead of about 0.75 uA, and the ring fell to 431 MHz at code 15. The spread between
ss and ff also grew, because the threshold term did not offset the resistor corner. The resistor from vdd was
restored and the coarse range widened instead.

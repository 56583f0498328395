# Comparator input followers

To keep the auto-zero switching off the hold caps, one version put a pfet source follower on each input and switched only the followers' outputs. The nominal offset was a few microvolts, but comp_offset under mismatch at tt gave offsets of 2 to 8 mV in twelve samples: the two followers' Vgs mismatch is outside the auto-zero, because the zero phase uses only the inn follower.

The followers were removed. The preamp's inp-side gate is now switched between inp and inn, with its offset stored, and the cost, a small charge moved between the hold caps at each comparison, is reported by detect as kickback_mv.

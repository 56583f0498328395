# Comparator offset and simulator tolerance

comp_offset first reported a nominal offset of -0.88 mV at one input level and +0.82 mV at the other, and the values changed when the other comparator copy was removed from the deck. The storage nodes float during the decision, and at the project's reltol of 1e-3 their charge is only kept to about 1 mV of their 1.2 V level, which is 0.1 mV to 1 mV at the input.

comp_offset now runs with reltol 1e-5, where the nominal offset is below 10 uV, and detect with reltol 1e-4 and gmin 1e-15. The default gmin of 1e-12 S across every junction alone drains about 6 mV from a 0.5 pF hold cap in 4 us.

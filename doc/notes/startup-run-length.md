# Start-up run too short at ss_cold

**Seen.** `startup` failed at ss_cold in the whole sign-off run: "still moving
0 ns before the end of the run", with no name of the block. The fast-ramp run
(1 us ramp, ring held off) read the TIA's supply current at 52 uA 1 us after the
ramp and 164 uA at the run's end, 3.5 us, still rising towards about 180 uA.
The slow-ramp run (50 us) settled within its ramp at ss_cold.

**Cause.** The fast run was sized on the tt figure (TIA settled 1.8 us after
the ramp); at ss_cold, 1.62 V and -40 C, the TIA takes longer to reach its
operating point, and the last 0.5 us that give the final value still moved.

**Fix.** The fast run lasts 8 us at a 2 ns step, and `benches/startup.py` names
the block whose settling could not be read. With it, `signoff sim signoff/harmix.toml startup
--corner ss_cold` (schematic) gave settle_us 2.25, the TIA after the fast ramp.

# ----------------------------------------------------------------------------
# startup.py    settling of every block and the ring after supply ramps
# ----------------------------------------------------------------------------

import numpy as np

from harmix.bench import ROOT, figure, main, say
from harmix.measure import MeasurementError, read_wrdata
from harmix.settle import first_lasting, settle_time, slowest

BLOCKS = {"bias": "v(sibia)", "core": "v(sicor)", "tia": "v(sitia)", "rect": "v(sirec)"}
RAMPS = {"fast": 1e-6, "slow": 50e-6}
RING_RAMP = 1e-6

# The ring runs alone with its load: its start does not depend on the other
# blocks, which would only slow the run to the ring's time step.
RING = """
vsup  vsup 0 pwl(0 0 {ramp:g} {{vdd}})
vmlo  vsup vdd 0
ven   en_s 0 pwl(0 0 {ramp:g} {{vdd}})
ren   en_s en 100
rctl  vdd vctrl 20k
rctg  vctrl 0 20k
rc0   0 c0 100
rc1   0 c1 100
rc2   0 c2 100
rc3   vdd c3 100
xlo   vdd 0 en vctrl c0 c1 c2 c3 l1p l1n l2p l2n l3p l3n lo_vco
xload l1p l1n l2p l2n l3p l3n lo_load

* smoothed supply current, and the mean squares of the ring's differential
* and common-mode voltages (squares, not abs(), which would put a corner in
* the equations at every LO edge)
bilo  ilo 0 v = i(vmlo) * 1k
bdm   dm  0 v = (v(l1p) - v(l1n)) * (v(l1p) - v(l1n))
bcm   cm  0 v = (v(l1p) + v(l1n) - v(vsup)) * (v(l1p) + v(l1n) - v(vsup))
.subckt smooth in out
r1 in  mid 1k
c1 mid 0   20p
r2 mid out 1k
c2 out 0   20p
.ends smooth
xs1 ilo silo smooth
xs2 dm  sdm  smooth
xs3 cm  scm  smooth

.options klu
.control
set wr_singlescale
set wr_vecnames
save v(vsup) v(silo) v(sdm) v(scm)
tran 1n 1.8u 0 1n uic
linearize
wrdata startup_ring.txt v(vsup) v(silo) v(sdm) v(scm)
.endc
"""


def named(name, measure, *args):
    """A measurement whose failure names the block it was taken on."""
    try:
        return measure(*args)
    except MeasurementError as error:
        raise MeasurementError(f"{name}: {error}") from error


def block_deck():
    """The ramps of benches/startup.sp without its title line and end."""
    lines = (ROOT / "benches" / "startup.sp").read_text().splitlines()[1:]
    return "\n".join(line for line in lines if line.strip().lower() != ".end")


def startup(bench):
    bench.run("startup_ring", "ring after a fast supply ramp, en with the supply",
              RING.format(ramp=RING_RAMP), top=False, simulated=1.8e-6)
    bench.run("startup_blocks", "block currents after supply ramps, ring held off",
              block_deck(), top=False)

    settles = {}
    for ramp, ramp_end in RAMPS.items():
        wave = read_wrdata(bench.folder / f"startup_{ramp}.txt")
        for block, column in BLOCKS.items():
            settles[f"{block}_{ramp}"] = named(f"{block}_{ramp}", settle_time, wave["time"], wave[column], ramp_end)

    # ring: rms differential swing near the rails, little common mode
    wave = read_wrdata(bench.folder / "startup_ring.txt")
    time = wave["time"]
    settles["lo_fast"] = named("lo_fast", settle_time, time, wave["v(silo)"], RING_RAMP)
    differential, common = np.sqrt(np.abs(wave["v(sdm)"])), np.sqrt(np.abs(wave["v(scm)"]))
    running = (differential > 0.5 * bench.vdd) & (common < 0.3 * differential)
    settles["ring_fast"] = named("ring_fast", first_lasting, time, running, RING_RAMP)
    figure("ring_dm_v", differential[-1])
    figure("ring_cm_dm", common[-1] / differential[-1])

    for name, seconds in settles.items():
        figure(f"settle_{name}_us", seconds * 1e6)
    name, seconds = slowest(settles)
    figure("settle_us", seconds * 1e6)
    say(f"slowest: {name}")


if __name__ == "__main__":
    main(startup)

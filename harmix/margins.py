# ----------------------------------------------------------------------------
# margins.py    Vds - Vdsat of the whole circuit's current sources
# ----------------------------------------------------------------------------

import re

from .measure import MeasurementError

NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"

# label, instance path below the harmix instance, device; the drawn cell's
# devices are renumbered by its extraction and have no entry
SOURCES = [
    ("core_bias_mirror", "xcore.xbias_mirror", NFET),
    ("core_foot_source", "xcore.xfoot_source", PFET),
    ("core_foot_trim", "xcore.xfoot_trim", NFET),
    ("core_cm_tail", "xcore.xcm_tail", PFET),
    ("tia_tail", "xtia.xamplifier.xmt", NFET),
    ("tia_load", "xtia.xamplifier.xm3", PFET),
    ("tia_sink", "xtia.xamplifier.xm7", NFET),
    ("tia_cmfb_tail", "xtia.xamplifier.xmct", NFET),
    ("rect_tail", "xrect.xmt", NFET),
    ("rect_mirror", "xrect.xmo", PFET),
    ("rect_follower", "xrect.xmfs", NFET),
    ("rect_limiter1", "xrect.xl1t", NFET),
    ("rect_limiter2", "xrect.xl2t", NFET),
    ("rect_limiter3", "xrect.xl3t", NFET),
    ("comp_tail1", "xcomp.xm1t", PFET),
    ("comp_tail2", "xcomp.xm2t", PFET),
    ("bias_mirror", "xbias.xp_m", PFET),
    ("bias_output", "xbias.xo_gm", PFET),
]

LINE = re.compile(r"^margin_(\w+) = (\S+)\s*$")


def control(instance="xdut"):
    """ngspice control lines that print every margin after an operating point."""
    lines = []
    for label, path, device in SOURCES:
        probe = f"@m.{instance}.{path}.m{device}"
        lines.append(f"let m_{label} = abs({probe}[vds]) - abs({probe}[vdsat])")
        lines.append(f'echo "margin_{label} = $&m_{label}"')
    return "\n".join(lines)


def read(log_text):
    """Margins by label from a log; every source must be there once, as a number."""
    found = {}
    for line in log_text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise MeasurementError(f"margin_{match[1]}: '{match[2]}' is not a number") from None
    missing = [label for label, _, _ in SOURCES if label not in found]
    if missing:
        raise MeasurementError(f"margins missing from the log: {', '.join(missing)}")
    return found

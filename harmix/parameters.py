# ----------------------------------------------------------------------------
# parameters.py    block benches that give the model its parameters
# ----------------------------------------------------------------------------

import re

import numpy as np

from .bench import ROOT, SimulationError
from .measure import MeasurementError
from .model import CODES, MID_CODE, PATHS, ORDER, Network, Quad, Response, SwitchCurve, one_period

DRIVES = ("l1", "l2", "l3")

# LO code and control voltage of lo_phase.sp, which put the LO near 799 MHz
# with nominal devices at each process corner
LO_SETTING = {"ss": (5, 1.11), "tt": (1, 1.566), "ff": (0, 1.457)}

# the ring's phases settle within 0.05 deg by 80 ns after en (ff_hot)
RING_START = 80e-9
RING_STOP = 95e-9


# ----------------------------------------------------------------------------
# LO drives at the quad gates
# ----------------------------------------------------------------------------

def ring_drives(bench, code, vctrl, name="ring"):
    """The ring with the core's gate load: LO frequency and one period of each
    quad drive, lkp and lkn, sampled from t = 0."""
    wave = bench.lo_alone(name, f"LO drives at code {code}, vctrl {vctrl:.4f} V", code, vctrl, DRIVES, RING_STOP)
    frequency = bench.ring_frequency(wave, "l1", RING_START)
    drives = {}
    for drive in DRIVES:
        for side in "pn":
            drives[drive + side] = one_period(wave["time"], wave[f"v({drive}{side})"], frequency,
                                              start=RING_START)
    return frequency, drives


def quads(curve, drives):
    return [Quad.from_drives(curve, drives[f"{drive}p"], drives[f"{drive}n"]) for drive in DRIVES]


# ----------------------------------------------------------------------------
# the network around the quads
# ----------------------------------------------------------------------------

def probe_core():
    """core.spice with its quads' IF sides brought out as ports, for the
    injections of the network bench (written into the run folder)."""
    text = (ROOT / "circuits" / "core.spice").read_text()
    header = re.search(r"^\.subckt core (.*\n(?:\+.*\n)*)", text, re.MULTILINE)
    if not header or ".ends core" not in text:
        raise SimulationError("circuits/core.spice: no subcircuit core to probe")
    ports = header.group(0) + "+ if1p if1n if2p if2n if3p if3n\n"
    text = text.replace(header.group(0), ports.replace(".subckt core ", ".subckt core_probe ", 1), 1)
    return text.replace(".ends core", ".ends core_probe")


def trim_levels(vdd, code):
    return [vdd * (code >> bit & 1) for bit in range(5)]


# The TIA output's DC at each code, read after each code's AC run from two
# probes that are off: a device's Vds keeps the operating point's value.
PROBE = "@m.xprobe_{side}.msky130_fd_pr__nfet_01v8[vds]"

# excitations of the network bench: source EMF, differential pin current,
# differential current into each path's IF side
EXCITATIONS = ("vsrc", "ipin", "iif1", "iif2", "iif3")


def network(bench, lo, intermediate, codes, name="network"):
    """The linear network around the quads, with the quads open (every LO line
    held low), at the sidebands |intermediate + m lo|, m = -ORDER..ORDER; the
    transfers of paths 2 and 3 at each of `codes`, path 1 at mid code. Returns
    the Network and the differential DC at the TIA output at each code of
    paths 2 and 3."""
    upper = f"ac lin {ORDER + 1} {intermediate:.9g} {intermediate + ORDER * lo:.9g}"
    lower = f"ac lin {ORDER} {lo - intermediate:.9g} {ORDER * lo - intermediate:.9g}"
    nodes = {"pins": "v(rfp)-v(rfn)", "out": "v(ifp)-v(ifn)"}
    for path in range(1, PATHS + 1):
        nodes[f"if{path}"] = f"v(if{path}p)-v(if{path}n)"

    control = ["set wr_singlescale", "set wr_vecnames"]
    for excitation in EXCITATIONS:
        for other in EXCITATIONS:
            control.append(f"alter {other} acmag = {1 if other == excitation else 0}")
        for span, sweep in (("upper", upper), ("lower", lower)):
            control.append(sweep)
            columns = []
            for node, expression in nodes.items():
                control.append(f"let {node}_re = real({expression})")
                control.append(f"let {node}_im = imag({expression})")
                columns += [f"{node}_re", f"{node}_im"]
            control.append(f"wrdata {name}_{excitation}_{span}.txt {' '.join(columns)}")
    for other in EXCITATIONS:
        control.append(f"alter {other} acmag = 0")
    control += code_control(bench, intermediate, codes)
    log = run_network(bench, name, "network around the quads, quads open", control)
    return read_network(bench, name, log, codes)


def read_network(bench, name, log, codes):
    transfer, dc = read_codes(name, log, codes)
    frequency, source = read_spans(bench, name, "vsrc")
    _, pins = read_spans(bench, name, "ipin")

    # Half-circuit admittances are 2 / Z_diff and the source is half the pin
    # voltage. The IF sides couple by about a tenth at the IF, so their
    # impedance is a matrix, column k from the injection into path k, and
    # the output is t . v with t = out . Z^-1, each code scaling its path.
    impedance = np.zeros((len(frequency), PATHS, PATHS), dtype=complex)
    output = np.zeros(PATHS, dtype=complex)
    for path in range(PATHS):
        _, injected = read_spans(bench, name, f"iif{path + 1}")
        for other in range(PATHS):
            impedance[:, other, path] = injected[f"if{other + 1}"]
        output[path] = injected["out"][0]
    ifs = Response(frequency, 2 * np.linalg.inv(impedance))
    held = output @ np.linalg.inv(impedance[0])
    transfer = [np.full(CODES, held[0])] + [held[path] * values / values[MID_CODE]
                                            for path, values in zip((1, 2), transfer)]

    circuit = Network(Response(frequency, 2 / pins["pins"]), Response(frequency, source["pins"] / 2), ifs, transfer)
    return circuit, dc


def switch_curve(bench, name="switch"):
    """Channel conductance of one quad switch against its gate voltage, 1 mV
    across it, source and body at 0 V; the off conductance is taken out,
    since the network holds the open quads."""
    body = f"""
vsw_g sw_g 0 0
vsw_d sw_d 0 1e-3
xsw   sw_d 0 sw_g 0 sw_i1 sw_i2 0 mixer_quad
vsw_1 sw_i1 0 0
vsw_2 sw_i2 0 0
.control
dc vsw_g 0 {bench.vdd:g} 0.02
let g_switch = -i(vsw_d) / 1e-3
set wr_singlescale
set wr_vecnames
wrdata {name}.txt g_switch
.endc"""
    bench.run(name, "quad switch conductance", body, top=False)
    switch = bench.waves(name)
    conductance = np.maximum(switch["g_switch"] - switch["g_switch"][0], 0.0)
    return SwitchCurve(switch["v-sweep"], conductance)


def code_transfers(bench, intermediate, codes, name="codes"):
    """Transfers and TIA output DC of paths 2 and 3 at each of `codes` alone."""
    log = run_network(bench, name, "transfers of paths 2 and 3 at their codes",
                      code_control(bench, intermediate, codes))
    return read_codes(name, log, codes)


def code_control(bench, intermediate, codes):
    """At the IF alone, each code of path 2, then of path 3, with the other at
    mid code: the transfer from the path's IF side to the TIA output, and the
    TIA output's DC."""
    control = []
    for path in (2, 3):
        control.append(f"alter iif{path} acmag = 1")
        for code in codes:
            for bit, level in enumerate(trim_levels(bench.vdd, code)):
                control.append(f"alter vt{path}_{bit} dc = {level:g}")
            control.append(f"ac lin 1 {intermediate:.9g} {intermediate:.9g}")
            control.append(f"let dc_out = {PROBE.format(side='p')} - {PROBE.format(side='n')}")
            control.append(f"let tr = (v(ifp) - v(ifn)) / (v(if{path}p) - v(if{path}n))")
            control.append("let tr_re = real(tr)")
            control.append("let tr_im = imag(tr)")
            control.append(f"echo \"code {path} {code} $&tr_re $&tr_im $&dc_out\"")
        for bit, level in enumerate(trim_levels(bench.vdd, MID_CODE)):
            control.append(f"alter vt{path}_{bit} dc = {level:g}")
        control.append(f"alter iif{path} acmag = 0")
    return control


def chain_noise(bench, intermediate, impedances, name="chain_noise"):
    """Output noise of the IF chain alone (V^2/Hz at the TIA output) with each
    path's IF side held by the real part of the impedance that the quads and
    pins present to it, noiseless; KLU is left out, since it breaks .noise."""
    holds = "\n".join(f"rhold{path} if{path}p if{path}n {max(impedance.real, 1.0):.6g} noisy=0"
                      for path, impedance in enumerate(impedances, start=1))
    control = ["alter iif1 acmag = 1", f"noise v(ifp, ifn) iif1 lin 1 {intermediate:.9g} {intermediate:.9g} 1",
               "setplot noise1",
               "let density = onoise_spectrum * onoise_spectrum", 'echo "chain_noise $&density"']
    log = run_network(bench, name, "IF chain noise", control, extra=holds, solver="")
    found = re.search(rf"^chain_noise ({NUMBER})\s*$", log, re.MULTILINE)
    if not found:
        raise MeasurementError(f"{name}: no output noise in the log")
    return float(found.group(1))


def run_network(bench, name, title, control, extra="", solver=".options klu"):
    trims = []
    for path in (2, 3):
        for bit, level in enumerate(trim_levels(bench.vdd, MID_CODE)):
            trims.append(f"vt{path}_{bit} t{path}_{bit}_s 0 {level:g}\n"
                         f"rt{path}_{bit} t{path}_{bit}_s t{path}_{bit} 100")
    lines = " ".join(f"l{path}{side}" for path in range(1, PATHS + 1) for side in "pn")
    (bench.folder / "core_probe.spice").write_text(probe_core())
    body = f"""
.include "core_probe.spice"
vsup  vdd 0 {{vdd}}

* port, balun and pads; the differential pin injection
vsrc  port_s 0 dc 0 ac 0
rport port_s port 50
xbalun port rfp rfn balun
xpads rfp rfn rf_pads
ipin  rfn rfp dc 0 ac 0

* LO lines held low through the ring buffers' output resistance
vlo   lo_low 0 0
{chr(10).join(f"rlo_{line} lo_low {line} 100" for line in lines.split())}

{chr(10).join(trims)}
vtie_l tie_low 0 0
vtie_h tie_high 0 {{vdd}}

xcore vdd 0 rfp rfn {lines} t2_0 t2_1 t2_2 t2_3 t2_4 t3_0 t3_1 t3_2 t3_3 t3_4
+ ib_gm sump sumn vcm if1p if1n if2p if2n if3p if3n core_probe
iif1  if1n if1p dc 0 ac 0
iif2  if2n if2p dc 0 ac 0
iif3  if3n if3p dc 0 ac 0

* IF chain as harmix.spice wires it, detector idle
xtia  vdd 0 sump sumn vcm ib_tia ifp ifn tia
xrect vdd 0 ifp ifn ib_rect tie_low tie_high tie_low tie_low ha hb rect
xcomp vdd 0 ha hb ib_comp tie_low tie_low q comp
xbias vdd 0 ib_gm ib_tia ib_rect ib_comp bias
cw_sump sump 0 20f
cw_sumn sumn 0 20f
cw_ifp  ifp  0 20f
cw_ifn  ifn  0 20f
xprobe_p ifp 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xprobe_n ifn 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
{extra}

{solver}
.control
{chr(10).join(control)}
.endc"""
    return bench.run(name, title, body, top=False).read_text(errors="replace")


def read_spans(bench, name, excitation):
    """Frequencies and complex node responses of one excitation, both spans."""
    data = {}
    for span in ("upper", "lower"):
        wave = bench.waves(f"{name}_{excitation}_{span}")
        for key, values in wave.items():
            data.setdefault(key, []).append(values)
    merged = {key: np.concatenate(values) for key, values in data.items()}
    order = np.argsort(merged["frequency"])
    frequency = merged["frequency"][order]
    responses = {}
    for key in merged:
        if key.endswith("_re"):
            node = key[:-3]
            responses[node] = merged[key][order] + 1j * merged[f"{node}_im"][order]
    return frequency, responses


NUMBER = r"[-+0-9.eE]+"
CODE_LINE = re.compile(rf"^code (\d) (\d+) ({NUMBER}) ({NUMBER}) ({NUMBER})\s*$", re.MULTILINE)


def read_codes(name, log, codes):
    """Transfers and DC of paths 2 and 3 at all 32 codes from the log's code
    lines; every code run must have printed its line."""
    found = {(int(path), int(code)): (complex(float(real), float(imaginary)), float(dc))
             for path, code, real, imaginary, dc in CODE_LINE.findall(log)}
    transfer, levels = [], []
    for path in (2, 3):
        missing = [code for code in codes if (path, code) not in found]
        if missing:
            raise MeasurementError(f"{name}: no transfer of path {path} at codes {missing} in the log")
        transfer.append(code_table(codes, {code: found[(path, code)][0] for code in codes}))
        levels.append(code_table(codes, {code: found[(path, code)][1] for code in codes}))
    return transfer, levels


ONE_HOT = (0, 1, 2, 4, 8, 16)


def code_table(codes, values):
    """A figure at all 32 codes: as measured where every code was run, else
    from code 0 and each segment alone (the segments add); from mid code alone,
    the other codes are not a number."""
    codes = sorted(codes)
    if codes == list(range(CODES)):
        return np.array([values[code] for code in codes])
    if codes == [MID_CODE]:
        return np.array([values[MID_CODE] if code == MID_CODE else np.nan for code in range(CODES)])
    if not set(ONE_HOT) <= set(codes):
        raise MeasurementError(f"codes {codes} hold neither every code nor each segment alone")
    base = values[0]
    steps = {bit: values[1 << bit] - base for bit in range(5)}
    return np.array([base + sum(steps[bit] for bit in range(5) if code >> bit & 1) for code in range(CODES)])

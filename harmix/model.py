# ----------------------------------------------------------------------------
# model.py    phasor model of the three-path front end
# ----------------------------------------------------------------------------

import math

import numpy as np

PATHS = 3
MID_CODE = 16
CODES = 32
BOLTZMANN = 1.380649e-23
T0 = 290.0
SOURCE_OHMS = 50.0

# LO harmonic of the wanted tone
WANTED = 3

# sidebands f0 + m f_LO kept on each side of the IF; the pads short the pins
# above a few GHz, and 8, 10 and 12 give cg within 0.03 dB of one another
ORDER = 12

# points of one LO period at which the switch conductance is sampled
POINTS = 512


class ModelError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# linear parts, sampled over frequency
# ----------------------------------------------------------------------------

class Response:
    """A linear network's complex response sampled at rising frequencies from 0
    up, one value or one matrix a frequency, read between samples by linear
    interpolation and at a negative frequency as the conjugate of the positive
    one."""

    def __init__(self, frequencies, values):
        frequencies = np.asarray(frequencies, dtype=float)
        values = np.asarray(values, dtype=complex)
        if frequencies.ndim != 1 or len(frequencies) < 1 or values.shape[:1] != frequencies.shape:
            raise ModelError("a response needs one value a frequency")
        if np.any(np.diff(frequencies) <= 0) or frequencies[0] < 0:
            raise ModelError("a response's frequencies must rise from 0 or above")
        if not np.all(np.isfinite(values)):
            raise ModelError("a response holds a value that is not finite")
        self.frequencies = frequencies
        self.values = values

    def __call__(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        magnitude = np.abs(frequency)
        low, high = self.frequencies[0], self.frequencies[-1]
        if np.any(magnitude < low * (1 - 1e-9)) or np.any(magnitude > high * (1 + 1e-9)):
            raise ModelError(f"frequency outside the sampled {low:.4g} to {high:.4g} Hz")
        shape = self.values.shape[1:]
        flat = self.values.reshape(len(self.frequencies), -1)
        points = magnitude.reshape(-1)
        real = np.stack([np.interp(points, self.frequencies, column) for column in flat.real.T], axis=-1)
        imaginary = np.stack([np.interp(points, self.frequencies, column) for column in flat.imag.T], axis=-1)
        imaginary = np.where((frequency.reshape(-1) < 0)[:, None], -imaginary, imaginary)
        return (real + 1j * imaginary).reshape(frequency.shape + shape)


# ----------------------------------------------------------------------------
# switch quads
# ----------------------------------------------------------------------------

def fourier(samples, order):
    """Coefficients c_p, p = -order..order, of x(t) = sum c_p exp(j p w t) from
    one period sampled at equal steps from t = 0."""
    samples = np.asarray(samples, dtype=float)
    if len(samples) <= 2 * order:
        raise ModelError(f"{len(samples)} samples a period cannot give {order} harmonics")
    spectrum = np.fft.fft(samples) / len(samples)
    return spectrum[np.arange(-order, order + 1) % len(samples)]


def one_period(time, values, frequency, start=None, points=POINTS):
    """The whole periods of a waveform at `frequency` after `start`, folded
    onto one period and averaged, at `points` equal steps; the periods are
    counted from t = 0, so the phase stays referred to it."""
    time = np.asarray(time, dtype=float)
    period = 1.0 / frequency
    start = time[0] if start is None else max(start, time[0])
    first = math.ceil(start / period - 1e-9)
    count = math.floor(time[-1] / period + 1e-9) - first
    if count < 1:
        raise ModelError("the waveform holds no whole LO period to sample")
    grid = (first + np.arange(count)[:, None] + np.arange(points)[None, :] / points) * period
    return np.interp(grid, time, np.asarray(values, dtype=float)).mean(axis=0)


class SwitchCurve:
    """Channel conductance of one quad switch against its gate voltage, at
    zero drain-source voltage with the source at the quads' 0 V."""

    def __init__(self, gate, conductance):
        gate = np.asarray(gate, dtype=float)
        conductance = np.asarray(conductance, dtype=float)
        if len(gate) < 2 or gate.shape != conductance.shape or np.any(np.diff(gate) <= 0):
            raise ModelError("a switch curve needs rising gate voltages, one conductance each")
        if np.any(conductance < 0) or not np.all(np.isfinite(conductance)):
            raise ModelError("a switch conductance is negative or not finite")
        self.gate = gate
        self.conductance = conductance

    def __call__(self, voltage):
        return np.interp(voltage, self.gate, self.conductance)

    def on_resistance(self, gate):
        return 1.0 / float(self(gate))


class Quad:
    """One double-balanced quad as its difference and sum conductances
    s(t) = gA(t) - gB(t) and sigma(t) = gA(t) + gB(t), where gA switches on
    with the positive drive (rfp to ifp, rfn to ifn) and gB with the
    negative one (rfp to ifn, rfn to ifp). In the differential half circuit,
    with u half the pin voltage and w half the IF voltage,
        current into the IF side   i_if = s u - sigma w
        current out of the pins    i_rf = sigma u - s w."""

    def __init__(self, conductance_a, conductance_b, order=2 * ORDER):
        self.difference = fourier(np.asarray(conductance_a) - np.asarray(conductance_b), order)
        self.sum = fourier(np.asarray(conductance_a) + np.asarray(conductance_b), order)
        self.order = order

    @classmethod
    def from_drives(cls, curve, drive_p, drive_n, order=2 * ORDER):
        return cls(curve(drive_p), curve(drive_n), order)

    def coefficient(self, which, harmonic):
        return which[harmonic + self.order]

    def drive_phase(self, harmonic=1):
        """Phase in degrees of the difference conductance's harmonic, which
        follows the fundamental of the differential drive."""
        return math.degrees(np.angle(self.coefficient(self.difference, harmonic)))


# ----------------------------------------------------------------------------
# conversion: the switching network solved over its sidebands
# ----------------------------------------------------------------------------

class Network:
    """The time-invariant parts around the quads, as the differential half
    circuit sees them.
      pins       admittance at the pins with the quads open (balun, pads,
                 termination and the switches' static load), 2 / Z_diff
      source     half the pin voltage per volt of source EMF with the quads open
      ifs        admittance of the quads' IF sides, 2 / Z_diff: one response
                 a path, or one 3 x 3 response where the paths couple (through
                 the Gm's Miller capacitance and the TIA's virtual ground)
      transfer   per path and code, differential IF output per differential
                 volt at that path's IF side, the others held, at the IF only"""

    def __init__(self, pins, source, ifs, transfer):
        if len(transfer) != PATHS or (isinstance(ifs, (list, tuple)) and len(ifs) != PATHS):
            raise ModelError(f"a network needs {PATHS} IF sides and transfers")
        self.pins = pins
        self.source = source
        self.ifs = ifs
        self.transfer = [np.asarray(path, dtype=complex) for path in transfer]
        for path in self.transfer:
            if path.shape != (CODES,) or not np.isfinite(path[MID_CODE]):
                raise ModelError(f"a path's transfer needs {CODES} codes, mid code among them")

    def if_admittance(self, frequencies):
        """The IF sides' admittance matrix at each frequency."""
        if isinstance(self.ifs, (list, tuple)):
            matrix = np.zeros((len(frequencies), PATHS, PATHS), dtype=complex)
            for path, response in enumerate(self.ifs):
                matrix[:, path, path] = response(frequencies)
            return matrix
        matrix = self.ifs(frequencies)
        if matrix.shape != (len(frequencies), PATHS, PATHS):
            raise ModelError(f"the IF sides' admittance must be {PATHS} x {PATHS}")
        return matrix

    def norton(self, frequency):
        """Pin current of the source per volt of EMF, in the half circuit."""
        return self.source(frequency) * self.pins(frequency)


def sideband_matrix(lo, intermediate, network, quads, order=ORDER):
    """Nodal matrix of the half circuit over sidebands f_m = intermediate + m lo,
    m = -order..order. Unknowns: the pin voltage u_m, then w_k,m for each path."""
    count = 2 * order + 1
    frequencies = intermediate + np.arange(-order, order + 1) * lo
    size = (PATHS + 1) * count
    matrix = np.zeros((size, size), dtype=complex)
    offsets = np.arange(count)[:, None] - np.arange(count)[None, :]

    pins = slice(0, count)
    sides = [slice((path + 1) * count, (path + 2) * count) for path in range(PATHS)]
    matrix[pins, pins] += np.diag(network.pins(frequencies))
    admittance = network.if_admittance(frequencies)
    for path, side in enumerate(sides):
        for other, across in enumerate(sides):
            matrix[side, across] += np.diag(admittance[:, path, other])

    for quad, side in zip(quads, sides):
        if quad.order < 2 * order:
            raise ModelError("a quad's conductance holds too few harmonics for the sidebands")
        difference = quad.difference[offsets + quad.order]
        total = quad.sum[offsets + quad.order]
        matrix[pins, pins] += total
        matrix[pins, side] -= difference
        matrix[side, side] += total
        matrix[side, pins] -= difference
    return matrix, frequencies


class Conversion:
    """A tone at harmonic * lo + intermediate carried to the quads' IF sides."""

    def __init__(self, lo, harmonic, intermediate, network, quads, order=ORDER):
        if abs(harmonic) > order:
            raise ModelError(f"harmonic {harmonic} lies outside the {order} sidebands kept")
        matrix, frequencies = sideband_matrix(lo, intermediate, network, quads, order)
        count = 2 * order + 1
        tone = order + harmonic
        excitation = np.zeros(len(matrix), dtype=complex)
        excitation[tone] = network.norton(frequencies[tone])
        solution = np.linalg.solve(matrix, excitation)

        self.matrix = matrix
        self.frequencies = frequencies
        self.order = order
        self.lo = lo
        self.harmonic = harmonic
        self.intermediate = intermediate
        self.tone = frequencies[tone]
        self.network = network
        # per volt of source EMF, differential: pins at the tone, IF sides at the IF
        self.pins = 2 * solution[tone]
        self.ifs = np.array([2 * solution[(path + 1) * count + order] for path in range(PATHS)])

    def per_pin(self):
        """Each path's IF side voltage per volt at the pins."""
        return self.ifs / self.pins


def transfers(conversion, network):
    """Each path's transfer at every code, at the conversion's IF: sampled at
    the IF's magnitude, and so the conjugate below a harmonic."""
    return [np.conj(path) if conversion.intermediate < 0 else path for path in network.transfer]


def path_phasors(conversion, network, codes):
    """IF output phasor of each path per volt at the pins, at the given trim
    codes of paths 1, 2 and 3: transfer at the code times the quad's conversion."""
    transfer = np.array([path[code] for path, code in zip(transfers(conversion, network), codes)])
    return transfer * conversion.per_pin()


def output(conversion, network, codes=(MID_CODE, MID_CODE, MID_CODE)):
    """Differential IF output per volt of source EMF."""
    return complex(np.sum(path_phasors(conversion, network, codes)) * conversion.pins)


def conversion_gain_db(conversion, network, codes=(MID_CODE, MID_CODE, MID_CODE)):
    """Differential IF amplitude over half the source EMF."""
    return 20 * math.log10(abs(output(conversion, network, codes)) / 0.5)


def rejection_db(wanted, unwanted, network, codes=(MID_CODE, MID_CODE, MID_CODE)):
    """IF output per pin volt of the wanted tone against the unwanted one."""
    return 20 * math.log10(abs(np.sum(path_phasors(wanted, network, codes))) /
                           abs(np.sum(path_phasors(unwanted, network, codes))))


# ----------------------------------------------------------------------------
# noise
# ----------------------------------------------------------------------------

def source_impedance(conversion, path):
    """Differential impedance that the quads and the pins present to one path's
    IF side at the IF, its own IF-side load taken out."""
    count = 2 * conversion.order + 1
    node = (path + 1) * count + conversion.order
    probe = np.zeros(len(conversion.matrix), dtype=complex)
    probe[node] = 1.0
    loaded = np.linalg.solve(conversion.matrix, probe)[node]
    admittance = 1 / loaded - conversion.network.if_admittance([conversion.intermediate])[0, path, path]
    return 2 / admittance


def noise_figure(conversion, quads, temperature, chain_noise, codes=(MID_CODE, MID_CODE, MID_CODE)):
    """DSB noise figure of the wanted conversion, an estimate: the switching
    network's noise through the sidebands, where every unknown of the half
    circuit reaches the output through h = A^-T c, and the IF chain's own
    output noise (V^2/Hz, from .noise with the IF sides held at their source
    impedance). A switch of conductance g(t) makes white noise whose sideband
    correlation is 4kT G_(m-l); each quad's pair of gA switches reaches the half
    circuit as one source of half that between the pin and the IF side, the
    gB pair as one into both. The 50 ohm source at T0 is the reference, at
    the wanted tone and its image; the rest of the pin network (balun loss,
    termination) makes 4kT Re(Y_pins)/2 less the source's share."""
    network = conversion.network
    count = 2 * conversion.order + 1
    centre = conversion.order
    transfer = [path[code] for path, code in zip(transfers(conversion, network), codes)]
    selector = np.zeros(len(conversion.matrix), dtype=complex)
    for path in range(PATHS):
        selector[(path + 1) * count + centre] = 2 * transfer[path]
    reach = np.linalg.solve(conversion.matrix.T, selector)

    frequencies = conversion.frequencies
    thermal = 4 * BOLTZMANN * temperature
    pin = reach[:count]
    norton = network.norton(frequencies)
    source = np.abs(pin * norton) ** 2 * 4 * BOLTZMANN * T0 * SOURCE_OHMS
    reference = source[centre + conversion.harmonic] + source[centre - conversion.harmonic]
    pins_own = np.abs(pin) ** 2 * np.maximum(
        thermal * network.pins(frequencies).real / 2 - np.abs(norton) ** 2 * thermal * SOURCE_OHMS, 0.0)

    offsets = np.arange(count)[:, None] - np.arange(count)[None, :]
    switches = 0.0
    for path, quad in enumerate(quads):
        side = reach[(path + 1) * count:(path + 2) * count]
        for pair, sign in ((quad.sum + quad.difference, -1), (quad.sum - quad.difference, 1)):
            # gA = (sum + difference) / 2 from pin to IF side, gB = (sum - difference) / 2 into both
            correlation = thermal / 2 * (pair / 2)[offsets + quad.order]
            weights = pin + sign * side
            switches += float(np.real(weights @ correlation @ np.conj(weights)))
    parts = {"source": float(np.sum(source)), "pins": float(np.sum(pins_own)),
             "switches": switches, "chain": float(chain_noise)}
    return 10 * math.log10(sum(parts.values()) / reference), parts


# ----------------------------------------------------------------------------
# trim
# ----------------------------------------------------------------------------

def residual_table(conversion, network):
    """|sum of the path phasors| at every (code 2, code 3), path 1 at mid code,
    per volt at the pins."""
    transfer = transfers(conversion, network)
    per_pin = conversion.per_pin()
    first = transfer[0][MID_CODE] * per_pin[0]
    second = transfer[1] * per_pin[1]
    third = transfer[2] * per_pin[2]
    return np.abs(first + second[:, None] + third[None, :])


def best_code(table):
    """The (code 2, code 3) of the smallest entry; the lowest codes win a tie."""
    index = int(np.argmin(table))
    return divmod(index, table.shape[1])


def worst(values, lowest=True):
    """Index and value of the worst entry: the lowest, or else the highest."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ModelError("no finite figures to pick the worst from")
    index = int(np.argmin(values) if lowest else np.argmax(values))
    return index, float(values[index])

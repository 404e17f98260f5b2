import math
from dataclasses import dataclass

import numpy as np
from scipy.signal import convolve2d

from kowda.spectrum import TwoTone

ORDER = 5
R_LOAD = 50.0

# node voltages of one half against the chip's own ground, and the output
NODES = ("cs_gate", "cs_drain", "cg_gate", "cg_drain", "rfout")


def node_vector(**weights):
    vector = np.zeros(len(NODES), dtype=np.result_type(float, *weights.values()))
    for name, weight in weights.items():
        vector[NODES.index(name)] = weight
    return vector


@dataclass(frozen=True)
class Polynomial:
    """Drain current against two control voltages about the bias point, the sum of c[a, b] u^a w^b."""

    coefficients: dict

    def __call__(self, u, w):
        return sum(c * np.power(u, a) * np.power(w, b) for (a, b), c in self.coefficients.items())

    def __getitem__(self, powers):
        return self.coefficients.get(powers, 0.0)

    def nonlinear(self):
        return {powers: c for powers, c in self.coefficients.items() if sum(powers) >= 2}


@dataclass(frozen=True)
class Device:
    """A drain current drawn from its port, controlled by u and w, each a weighting of the node voltages."""

    port: str
    current: Polynomial
    u: np.ndarray
    w: np.ndarray


def cs_device(current):
    return Device("cs", current, node_vector(cs_gate=1), node_vector(cs_drain=1))


def cg_device(current):
    return Device("cg", current, node_vector(cg_gate=1, cs_drain=-1), node_vector(cg_drain=1, cs_drain=-1))


def monomials(degree, drain_degree):
    return [(a, b) for b in range(drain_degree + 1) for a in range(degree + 1) if 2 <= a + b <= degree]


def fit_swing(u, w, current, degree=5, drain_degree=2, local=40):
    """Polynomial through the bias point (u = w = 0) with its small-signal slopes, fitted over the swing above that.

    The constant and the slopes come from a cubic over the local points nearest the bias,
    so that the linear part agrees with the small-signal network. Every term of degree 2 and up is then
    fitted to the rest by least squares over the whole sweep.
    """
    u, w, current = (np.asarray(x, dtype=float).ravel() for x in (u, w, current))
    if not (u.size == w.size == current.size) or u.size == 0:
        raise ValueError("sweep vectors differ in length or are empty")
    if not (np.all(np.isfinite(current)) and np.all(np.isfinite(u)) and np.all(np.isfinite(w))):
        raise ValueError("sweep holds nan or inf")

    scale_u = np.abs(u).max()
    scale_w = np.abs(w).max()
    if scale_u <= 0 or scale_w <= 0:
        raise ValueError("sweep does not move both control voltages")
    x, y = u / scale_u, w / scale_w

    # bias point and slopes
    cubic = [(a, b) for a in range(4) for b in range(4 - a)]
    if x.size < max(local, 2 * len(cubic)):
        raise ValueError(f"{x.size} sweep points are too few to find the slopes at the bias point")
    near = np.argsort(x**2 + y**2)[:local]
    basis = np.column_stack([x[near] ** a * y[near] ** b for a, b in cubic])
    c0, cy, cx = np.linalg.lstsq(basis, current[near], rcond=None)[0][[0, 1, 4]]

    # the rest over the swing
    terms = monomials(degree, drain_degree)
    basis = np.column_stack([x**a * y**b for a, b in terms])
    rest = current - c0 - cx * x - cy * y
    if len(rest) < 2 * len(terms):
        raise ValueError(f"{len(rest)} sweep points are too few for {len(terms)} terms")
    fitted = np.linalg.lstsq(basis, rest, rcond=None)[0]

    coefficients = {(0, 0): c0, (1, 0): cx / scale_u, (0, 1): cy / scale_w}
    for (a, b), c in zip(terms, fitted):
        coefficients[(a, b)] = c / scale_u**a / scale_w**b
    return Polynomial(coefficients)


class TableNetwork:
    """Node voltages for a unit source from .ac runs, each table keyed by (source, mode) and frequency in Hz."""

    def __init__(self, tables, resolution=1.0):
        self.tables = {}
        self.resolution = resolution
        for key, table in tables.items():
            self.tables[key] = {round(f / resolution): np.asarray(v, dtype=complex) for f, v in table.items()}

    def response(self, source, mode, frequency):
        table = self.tables.get((source, mode))
        if table is None:
            raise KeyError(f"no {mode}-mode response to {source}")
        key = round(frequency / self.resolution)
        if key not in table:
            raise KeyError(f"no {mode}-mode response to {source} at {frequency / 1e6:.6g} MHz")
        return table[key]


def products(order):
    """Mixing indices (k1, k2) of k1 f_low + k2 f_high up to order, zero frequency included."""
    return [(k1, k2) for k1 in range(-order, order + 1) for k2 in range(-order, order + 1)
            if 0 < abs(k1) + abs(k2) <= order or (k1, k2) == (0, 0)]


def frequencies(f_low, f_high, order=ORDER):
    """Every (mode, frequency >= 0) that a solve at these tones reads from the network."""
    needed = {("odd", f_low), ("odd", f_high)}
    for k1, k2 in products(order):
        if abs(k1) + abs(k2) >= 2 or (k1, k2) == (0, 0):
            mode = "odd" if (k1 + k2) % 2 else "even"
            needed.add((mode, abs(k1 * f_low + k2 * f_high)))
    return needed


def generator_amplitude(p_tone_dbm, r_source=R_LOAD):
    """Open-circuit peak volts of a source that makes p_tone_dbm available into a matched load."""
    return 2 * math.sqrt(2 * r_source * 1e-3 * 10 ** (p_tone_dbm / 10))


def _multiply(p, q, order):
    """Product of two spectra series graded by order, truncated at order."""
    result = [np.zeros_like(p[0]) for _ in range(order + 1)]
    for i in range(order + 1):
        for j in range(order + 1 - i):
            if p[i].any() and q[j].any():
                result[i + j] += convolve2d(p[i], q[j], mode="same")
    return result


def _nonlinear_current(device, voltages, order, n):
    """Order n of the device current's terms of degree 2 and up, from node voltages of orders below n."""
    size = voltages[1].shape[1:]
    zero = np.zeros(size, dtype=complex)
    unit = zero.copy()
    unit[size[0] // 2, size[1] // 2] = 1.0
    u = [zero] + [np.tensordot(device.u, voltages[m], axes=1) for m in range(1, n)] + [zero] * (order + 1 - n)
    w = [zero] + [np.tensordot(device.w, voltages[m], axes=1) for m in range(1, n)] + [zero] * (order + 1 - n)

    terms = device.current.nonlinear()
    top_u = max((a for a, _ in terms), default=0)
    top_w = max((b for _, b in terms), default=0)
    powers_u = [[unit] + [zero] * order]
    for _ in range(top_u):
        powers_u.append(_multiply(powers_u[-1], u, n))
    powers_w = [[unit] + [zero] * order]
    for _ in range(top_w):
        powers_w.append(_multiply(powers_w[-1], w, n))

    current = zero.copy()
    for (a, b), c in terms.items():
        if a + b <= n:
            current += c * _multiply(powers_u[a], powers_w[b], n)[n]
    return current


def solve(network, devices, f_low, f_high, amplitude, order=ORDER):
    """Nonlinear-current solution of a two-tone drive, open-circuit amplitude of each tone at the generator.

    Returns the node spectra summed over orders, indexed [node, k1 + order, k2 + order].
    """
    size = 2 * order + 1
    voltages = [np.zeros((len(NODES), size, size), dtype=complex) for _ in range(order + 1)]

    # first order from the generator
    for (k1, k2), frequency in (((1, 0), f_low), ((0, 1), f_high)):
        response = network.response("drive", "odd", frequency) * amplitude / 2
        voltages[1][:, order + k1, order + k2] = response
        voltages[1][:, order - k1, order - k2] = np.conj(response)

    # higher orders from the nonlinear currents
    for n in range(2, order + 1):
        mode = "odd" if n % 2 else "even"
        currents = [(device.port, _nonlinear_current(device, voltages, order, n)) for device in devices]
        for k1, k2 in products(n):
            if (abs(k1) + abs(k2)) % 2 != n % 2:
                continue
            frequency = k1 * f_low + k2 * f_high
            for port, current in currents:
                value = current[order + k1, order + k2]
                if value == 0:
                    continue
                response = network.response(port, mode, abs(frequency))
                if frequency < 0:
                    response = np.conj(response)
                voltages[n][:, order + k1, order + k2] += response * value
    return sum(voltages[1:])


def dbm(phasor, r_load=R_LOAD):
    """Power of a two-sided phasor into r_load."""
    with np.errstate(divide="ignore"):
        return float(10 * np.log10((2 * abs(phasor)) ** 2 / (2 * r_load) / 1e-3))


def two_tone(network, devices, f_low, f_high, p_tone_dbm, order=ORDER, node="rfout"):
    """Tones and IMD3 at one node, in the form of the transistor two-tone's reading."""
    spectra = solve(network, devices, f_low, f_high, generator_amplitude(p_tone_dbm), order)
    output = spectra[NODES.index(node)]
    tone_lower = dbm(output[order + 1, order])
    tone_upper = dbm(output[order, order + 1])
    imd3_lower = dbm(output[order + 2, order - 1])
    imd3_upper = dbm(output[order - 1, order + 2])
    lower_dbc = imd3_lower - tone_lower
    upper_dbc = imd3_upper - tone_upper
    return TwoTone(
        tone_lower_dbm=tone_lower,
        tone_upper_dbm=tone_upper,
        imd3_lower_dbm=imd3_lower,
        imd3_upper_dbm=imd3_upper,
        imd3_lower_dbc=lower_dbc,
        imd3_upper_dbc=upper_dbc,
        total_dbm=10 * math.log10(10 ** (tone_lower / 10) + 10 ** (tone_upper / 10)),
        asym_db=upper_dbc - lower_dbc,
        imd3_worst_dbc=max(lower_dbc, upper_dbc),
    )


def at_output(network, devices, f_low, f_high, target_dbm, p_start_dbm, order=ORDER, tolerance_db=0.01, steps=20):
    """Tone power whose total two-tone output is target_dbm, and the two-tone reading there."""
    p_tone = p_start_dbm
    for _ in range(steps):
        result = two_tone(network, devices, f_low, f_high, p_tone, order)
        miss = target_dbm - result.total_dbm
        if not math.isfinite(miss):
            break
        if abs(miss) <= tolerance_db:
            return p_tone, result
        p_tone += miss
    raise RuntimeError(f"the model reaches no total output of {target_dbm:.2f} dBm from {p_start_dbm:.2f} dBm of tone")

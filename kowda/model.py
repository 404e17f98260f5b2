import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import RectBivariateSpline
from scipy.signal import convolve2d

from kowda.spectrum import TwoTone

ORDER = 5
R_LOAD = 50.0

# harmonic balance: phase samples of each tone, newton steps and step halvings
SAMPLES = 32
ITERATIONS = 40
TOLERANCE = 1e-4
HALVINGS = 6
RAMP_STEPS = 8
RAMP_HALVINGS = 6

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

    def excess(self, u, w):
        """The current less its value and slopes at the bias point."""
        return sum(c * np.power(u, a) * np.power(w, b) for (a, b), c in self.nonlinear().items()) + 0 * u

    def gradient(self, u, w):
        """Partial derivatives of excess in u and w."""
        terms = self.nonlinear().items()
        return (sum(a * c * np.power(u, a - 1) * np.power(w, b) for (a, b), c in terms if a) + 0 * u,
                sum(b * c * np.power(u, a) * np.power(w, b - 1) for (a, b), c in terms if b) + 0 * u)


class SweepTable:
    """A drain current or a charge interpolated over a rectangular grid of two swept voltages (x, y).

    The sweep voltages follow the control voltages as (x, y) = origin + mapping (u, w). Outside the
    grid the value is carried on along the slope at its edge.
    """

    def __init__(self, x, y, current, origin, mapping):
        x, y, current = (np.asarray(value, dtype=float) for value in (x, y, current))
        if current.shape != (x.size, y.size) or x.size < 4 or y.size < 4:
            raise ValueError(f"a {current.shape} table does not fit a {x.size} by {y.size} grid of at least 4 by 4")
        if not np.all(np.isfinite(current)):
            raise ValueError("sweep table holds nan or inf")
        self.spline = RectBivariateSpline(x, y, current, kx=3, ky=3, s=0)
        self.low = np.array([x[0], y[0]])
        self.high = np.array([x[-1], y[-1]])
        self.origin = np.asarray(origin, dtype=float)
        self.mapping = np.asarray(mapping, dtype=float)
        if np.any(self.origin < self.low) or np.any(self.origin > self.high):
            raise ValueError("the bias point lies outside the sweep")
        self.bias = float(self(0.0, 0.0))
        gradient = np.array([self.spline.ev(*self.origin, dx=1), self.spline.ev(*self.origin, dy=1)])
        self.slope_u, self.slope_w = gradient @ self.mapping

    def _sweep(self, u, w):
        x = self.origin[0] + self.mapping[0, 0] * u + self.mapping[0, 1] * w
        y = self.origin[1] + self.mapping[1, 0] * u + self.mapping[1, 1] * w
        return x, y, np.clip(x, self.low[0], self.high[0]), np.clip(y, self.low[1], self.high[1])

    def __call__(self, u, w):
        x, y, inside_x, inside_y = self._sweep(u, w)
        return (self.spline.ev(inside_x, inside_y)
                + self.spline.ev(inside_x, inside_y, dx=1) * (x - inside_x)
                + self.spline.ev(inside_x, inside_y, dy=1) * (y - inside_y))

    def gradient(self, u, w):
        """Partial derivatives of excess in u and w."""
        _, _, inside_x, inside_y = self._sweep(u, w)
        slope_x = self.spline.ev(inside_x, inside_y, dx=1)
        slope_y = self.spline.ev(inside_x, inside_y, dy=1)
        return (slope_x * self.mapping[0, 0] + slope_y * self.mapping[1, 0] - self.slope_u,
                slope_x * self.mapping[0, 1] + slope_y * self.mapping[1, 1] - self.slope_w)

    def excess(self, u, w):
        """The value less its value and slopes at the bias point."""
        return self(u, w) - self.bias - self.slope_u * u - self.slope_w * w


@dataclass(frozen=True)
class Charge:
    """A terminal charge against the device's (u, w), whose current is drawn through a weighting of the ports."""

    ports: dict
    charge: object


@dataclass(frozen=True)
class Device:
    """A drain current drawn from its port, controlled by u and w, each a weighting of the node voltages.

    The harmonic-balance solve takes the table in place of the polynomial when there is one, and adds the charges.
    """

    port: str
    current: Polynomial
    u: np.ndarray
    w: np.ndarray
    table: SweepTable = None
    charges: tuple = ()


def cs_device(current, table=None):
    return Device("cs", current, node_vector(cs_gate=1), node_vector(cs_drain=1), table)


def cg_device(current, table=None, gate=None, drain=None, source=None):
    """The cg device, with the charges that it draws from its gate, its drain and the cs drain.

    The cgg port draws from the cg gate into the cs drain, cg from the cg drain into the cs drain and cs
    from the cs drain into ground, so every terminal's charge current returns through the body to ground.
    """
    charges = []
    for ports, charge in (({"cgg": 1, "cs": 1}, gate), ({"cg": 1, "cs": 1}, drain), ({"cs": 1}, source)):
        if charge is not None:
            charges.append(Charge(ports, charge))
    return Device("cg", current, node_vector(cg_gate=1, cs_drain=-1), node_vector(cg_drain=1, cs_drain=-1), table,
                  tuple(charges))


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


def integrate_charge(u_values, w_values, du, dw):
    """Charge over a (u, w) grid whose partial derivatives fit the sampled capacitances du and dw, both [u, w].

    Least squares over the grid's edges, since measured capacitances need not be exactly conservative.
    """
    u_values, w_values = np.asarray(u_values, dtype=float), np.asarray(w_values, dtype=float)
    du, dw = np.asarray(du, dtype=float), np.asarray(dw, dtype=float)
    shape = (u_values.size, w_values.size)
    if du.shape != shape or dw.shape != shape:
        raise ValueError(f"capacitances shaped {du.shape} and {dw.shape} do not fit a {shape} grid")
    if not (np.all(np.isfinite(du)) and np.all(np.isfinite(dw))):
        raise ValueError("capacitances hold nan or inf")
    index = np.arange(du.size).reshape(shape)
    rows, values = [], []
    for i in range(shape[0] - 1):
        for j in range(shape[1]):
            rows.append((index[i + 1, j], index[i, j]))
            values.append((du[i, j] + du[i + 1, j]) / 2 * (u_values[i + 1] - u_values[i]))
    for i in range(shape[0]):
        for j in range(shape[1] - 1):
            rows.append((index[i, j + 1], index[i, j]))
            values.append((dw[i, j] + dw[i, j + 1]) / 2 * (w_values[j + 1] - w_values[j]))
    matrix = np.zeros((len(rows) + 1, du.size))
    for row, (plus, minus) in enumerate(rows):
        matrix[row, plus], matrix[row, minus] = 1, -1
    matrix[-1, 0] = 1
    charge = np.linalg.lstsq(matrix, np.append(values, 0.0), rcond=None)[0]
    return charge.reshape(shape)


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


def _embed(spectrum, samples):
    """A [k1 + order, k2 + order] spectrum placed on the bins of a samples by samples 2-D FFT."""
    order = spectrum.shape[-1] // 2
    grid = np.zeros(spectrum.shape[:-2] + (samples, samples), dtype=complex)
    k = np.arange(-order, order + 1) % samples
    grid[..., k[:, None], k[None, :]] = spectrum
    return grid


def solve_large(network, devices, f_low, f_high, amplitude, order=ORDER, samples=SAMPLES,
                iterations=ITERATIONS, tolerance=TOLERANCE, state=None):
    """Harmonic-balance solution of a two-tone drive by Newton's method, in the form that solve returns.

    Each device's current and charges less their linear parts are evaluated over a grid of the two
    tones' phases, so every order of mixing is kept up to the 2-D FFT's own aliasing, and the spectrum
    is truncated to |k1| + |k2| <= order.

    A state dict carries the last solution of the same tones from one call to the next, so that a
    search over drive starts each solve from the drive before it.
    """
    size = 2 * order + 1
    k1, k2 = np.meshgrid(np.arange(-order, order + 1), np.arange(-order, order + 1), indexing="ij")
    kept = np.abs(k1) + np.abs(k2) <= order
    first, second = k1[kept], k2[kept]
    count = first.size
    omega = 2j * np.pi * (first * f_low + second * f_high)

    def column(source, mode, frequency):
        response = network.response(source, mode, abs(frequency))
        return np.conj(response) if frequency < 0 else response

    # linear drive and each port's responses on the kept products
    drive = np.zeros((len(NODES), size, size), dtype=complex)
    for (a, b), frequency in (((1, 0), f_low), ((0, 1), f_high)):
        response = column("drive", "odd", frequency) * amplitude / 2
        drive[:, order + a, order + b] = response
        drive[:, order - a, order - b] = np.conj(response)
    if not devices:
        return drive
    ports = {device.port for device in devices}
    ports.update(port for device in devices for charge in device.charges for port in charge.ports)
    responses = {port: np.array([column(port, "odd" if (a + b) % 2 else "even", a * f_low + b * f_high)
                                 for a, b in zip(first, second)]).T for port in ports}

    linear = drive[:, kept]
    shift = ((first[:, None] - first[None, :]) % samples, (second[:, None] - second[None, :]) % samples)
    bins = (first % samples, second % samples)

    def spread(values):
        grid = np.zeros((len(NODES), size, size), dtype=complex)
        grid[:, kept] = values
        return grid

    def residual(values, jacobian):
        times = np.real(np.fft.ifft2(_embed(spread(values), samples))) * samples**2
        result = linear - values
        matrix = -np.eye(len(NODES) * count, dtype=complex) if jacobian else None
        for device in devices:
            u = np.tensordot(device.u, times, axes=1)
            w = np.tensordot(device.w, times, axes=1)
            laws = [(device.current if device.table is None else device.table, {device.port: 1}, 1)]
            laws += [(charge.charge, charge.ports, omega) for charge in device.charges]
            for law, weights, factor in laws:
                flow = factor * np.fft.fft2(law.excess(u, w))[bins] / samples**2
                if jacobian:
                    # conversion matrices of the small-signal slopes along the trajectory
                    slope_u, slope_w = (np.fft.fft2(slope)[shift] / samples**2 for slope in law.gradient(u, w))
                    change = np.concatenate([slope_u * device.u[n] + slope_w * device.w[n] for n in range(len(NODES))], axis=1)
                    change = np.reshape(factor, (-1, 1)) * change
                for port, weight in weights.items():
                    result += weight * responses[port] * flow
                    if jacobian:
                        matrix += weight * (responses[port][:, :, None] * change[None]).reshape(len(NODES) * count, -1)
        return result, matrix

    # newton steps, halved while they make the residual grow
    output = NODES.index("rfout")
    sidebands = [np.flatnonzero((first == a) & (second == b))[0] for a, b in ((2, -1), (-1, 2))]
    floor = 1e-9 * np.abs(linear[output]).max()

    def newton(start):
        values = start
        error, matrix = residual(values, True)
        for _ in range(iterations):
            scale = max(min(abs(values[output, index]) for index in sidebands), floor)
            if np.abs(error[output]).max() <= tolerance * scale:
                return values + error
            step = np.linalg.solve(matrix, -error.ravel()).reshape(values.shape)
            size_now = np.abs(error).max()
            for _ in range(HALVINGS):
                trial = values + step
                trial_error, _ = residual(trial, False)
                if np.abs(trial_error).max() < size_now:
                    break
                step = step / 2
            values = trial
            error, matrix = residual(values, True)
        return None

    def settled(values):
        if state is not None:
            state.update(amplitude=amplitude, values=values, tones=(f_low, f_high))
        return spread(values)

    # from the last solution of the same tones, or else from the linear response
    reached, values = 0.0, None
    if state and state.get("tones") == (f_low, f_high) and state["amplitude"] > 0:
        reached, values = state["amplitude"] / amplitude, state["values"]
    solved = newton(linear.copy() if values is None else values + linear * (1 - reached))
    if solved is not None:
        return settled(solved)

    # near compression the drive is raised in steps, each solve starting from the one below, and a step
    # that fails is halved up to RAMP_HALVINGS times
    full = linear
    if reached >= 1.0:
        reached, values = 0.0, None
    step = 1.0 / max(RAMP_STEPS, 1)
    halvings = 0
    while RAMP_STEPS and reached < 1.0:
        fraction = min(1.0, reached + step)
        linear = full * fraction
        start = linear.copy() if values is None else values + full * (fraction - reached)
        solved = newton(start)
        if solved is None:
            halvings += 1
            if halvings > RAMP_HALVINGS:
                break
            step /= 2
            continue
        values, reached = solved, fraction
    if values is not None and reached >= 1.0:
        return settled(values)
    raise RuntimeError(f"the large-signal solve did not settle in {iterations} iterations")


def dbm(phasor, r_load=R_LOAD):
    """Power of a two-sided phasor into r_load."""
    with np.errstate(divide="ignore"):
        return float(10 * np.log10((2 * abs(phasor)) ** 2 / (2 * r_load) / 1e-3))


def two_tone(network, devices, f_low, f_high, p_tone_dbm, order=ORDER, node="rfout", solver=solve, state=None):
    """Tones and IMD3 at one node, in the form of the transistor two-tone's reading."""
    extra = {} if state is None else {"state": state}
    spectra = solver(network, devices, f_low, f_high, generator_amplitude(p_tone_dbm), order, **extra)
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


def at_output(network, devices, f_low, f_high, target_dbm, p_start_dbm, order=ORDER, tolerance_db=0.01, steps=20,
              solver=solve):
    """Tone power whose total two-tone output is target_dbm, and the two-tone reading there."""
    p_tone = p_start_dbm
    state = {} if solver is solve_large else None
    for _ in range(steps):
        result = two_tone(network, devices, f_low, f_high, p_tone, order, solver=solver, state=state)
        miss = target_dbm - result.total_dbm
        if not math.isfinite(miss):
            break
        if abs(miss) <= tolerance_db:
            return p_tone, result
        p_tone += miss
    raise RuntimeError(f"the model reaches no total output of {target_dbm:.2f} dBm from {p_start_dbm:.2f} dBm of tone")

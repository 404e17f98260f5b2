import cmath
import math
from pathlib import Path

import numpy as np
import pytest

from benches import model as bench
from kowda import model

CASES = Path(__file__).parent / "cases"
F_LOW = 1.825e9
F_HIGH = 1.875e9


class Network:
    """A network given by functions of frequency, for known answers."""

    def __init__(self, drive, odd, even):
        self.drive, self.odd, self.even = drive, odd, even

    def response(self, source, mode, frequency):
        if source == "drive":
            return self.drive(frequency)
        return (self.odd if mode == "odd" else self.even)(frequency)


def nodes(**weights):
    return model.node_vector(**weights).astype(complex)


def db(ratio):
    return 20 * math.log10(abs(ratio))


# memoryless cubic

def cubic_case(a1=0.1, a3=-0.02, load=50.0):
    network = Network(lambda f: nodes(cs_gate=1, rfout=load * a1), lambda f: nodes(rfout=load), lambda f: nodes(rfout=load))
    device = model.cs_device(model.Polynomial({(1, 0): a1, (3, 0): a3}))
    return network, [device]


@pytest.mark.parametrize("amplitude", [0.01, 0.03])
def test_cubic_gives_textbook_imd3(amplitude):
    a1, a3 = 0.1, -0.02
    network, devices = cubic_case(a1, a3)
    spectra = model.solve(network, devices, F_LOW, F_HIGH, amplitude)
    out = spectra[model.NODES.index("rfout")]
    o = model.ORDER

    textbook = 0.75 * abs(a3) * amplitude**2 / a1
    assert abs(out[o + 2, o - 1]) / abs(out[o + 1, o]) == pytest.approx(textbook, rel=0.005)
    assert abs(out[o - 1, o + 2]) / abs(out[o, o + 1]) == pytest.approx(textbook, rel=0.005)


def test_cubic_sidebands_are_equal_and_scale_with_drive():
    network, devices = cubic_case()
    low = model.two_tone(network, devices, F_LOW, F_HIGH, -30.0)
    high = model.two_tone(network, devices, F_LOW, F_HIGH, -20.0)

    assert low.asym_db == pytest.approx(0.0, abs=1e-9)
    assert high.asym_db == pytest.approx(0.0, abs=1e-9)
    # 2 dB of IMD3 for each dB of drive at third order
    assert high.imd3_lower_dbc - low.imd3_lower_dbc == pytest.approx(20.0, abs=0.1)


def test_fifth_order_term_reaches_imd3():
    a1, a5, amplitude = 0.1, 0.05, 0.02
    network = Network(lambda f: nodes(cs_gate=1, rfout=a1), lambda f: nodes(rfout=1), lambda f: nodes(rfout=1))
    device = model.cs_device(model.Polynomial({(1, 0): a1, (5, 0): a5}))
    out = model.solve(network, [device], F_LOW, F_HIGH, amplitude)[model.NODES.index("rfout")]
    o = model.ORDER

    # a^5 (cos x + cos y)^5 puts 50/16 a^5 on 2x - y
    assert abs(out[o + 2, o - 1]) == pytest.approx(a5 * amplitude**5 * 50 / 16 / 2, rel=1e-6)
    assert abs(model.solve(network, [device], F_LOW, F_HIGH, amplitude, order=3)[4][3 + 2, 3 - 1]) == 0


# envelope memory, equations (2) and (3) of the reference

GM2, GMD, GM3 = 0.5, 0.2, -0.4


def memory_case(z_envelope, z_second):
    """A cs device with no first-order drain swing, whose drain sees z_envelope near dc and z_second near 2f0.

    Z_L of the reference enters as the drain voltage per unit of the current that the device draws.
    """
    def even(frequency):
        if frequency == 0:
            return nodes()
        z = z_envelope if frequency < 1e9 else z_second
        return nodes(cs_drain=z, rfout=z)

    network = Network(lambda f: nodes(cs_gate=1, rfout=1), lambda f: nodes(cs_drain=-10, rfout=-10), even)
    device = model.cs_device(model.Polynomial({(2, 0): GM2, (1, 1): GMD, (3, 0): GM3}))
    return network, [device]


def paper_bracket(z_difference, z_second):
    """The bracket of equations (2) and (3), with the paper's load Z_L at the difference frequency and at 2f0."""
    return 0.5 * GM2 * GMD * z_difference + 0.25 * GM2 * GMD * z_second + 0.75 * GM3


@pytest.mark.parametrize("phase_degrees", [60.0, -60.0, 25.0])
def test_envelope_phase_matches_equations_2_and_3(phase_degrees):
    z_envelope = 8 * cmath.exp(1j * math.radians(phase_degrees))
    z_second = 3 * cmath.exp(1j * math.radians(30))
    network, devices = memory_case(z_envelope, z_second)
    result = model.two_tone(network, devices, F_LOW, F_HIGH, -40.0, order=3)

    upper = paper_bracket(z_envelope, z_second)
    lower = paper_bracket(z_envelope.conjugate(), z_second)
    assert result.asym_db == pytest.approx(db(upper / lower), abs=1e-3)


def test_envelope_phase_sign_and_size():
    z_second = 3 * cmath.exp(1j * math.radians(30))
    leading = model.two_tone(*memory_case(8 * cmath.exp(1j * math.pi / 3), z_second), F_LOW, F_HIGH, -40.0)
    lagging = model.two_tone(*memory_case(8 * cmath.exp(-1j * math.pi / 3), z_second), F_LOW, F_HIGH, -40.0)
    real = model.two_tone(*memory_case(8.0, z_second), F_LOW, F_HIGH, -40.0)

    # |-0.035 + 0.3839j| over |-0.035 - 0.3089j|, worked by hand from the bracket
    assert leading.asym_db == pytest.approx(1.87, abs=0.01)
    assert leading.imd3_upper_dbc > leading.imd3_lower_dbc
    assert lagging.asym_db == pytest.approx(-1.87, abs=0.01)
    assert real.asym_db == pytest.approx(0.0, abs=1e-6)


def test_swapped_tones_swap_the_sidebands():
    network, devices = memory_case(8 * cmath.exp(1j * math.pi / 3), 3.0)
    normal = model.two_tone(network, devices, F_LOW, F_HIGH, -40.0)
    swapped = model.two_tone(network, devices, F_HIGH, F_LOW, -40.0)

    assert swapped.asym_db == pytest.approx(-normal.asym_db, abs=1e-6)
    assert swapped.imd3_lower_dbc == pytest.approx(normal.imd3_upper_dbc, abs=1e-6)


# fit over the swing

def test_fit_recovers_a_known_polynomial():
    truth = model.Polynomial({(0, 0): 0.03, (1, 0): 0.13, (0, 1): 0.009, (2, 0): 0.08, (3, 0): -0.19,
                              (5, 0): 0.3, (1, 1): 0.02, (3, 1): -0.03, (0, 2): -0.002})
    u, w = np.meshgrid(np.linspace(-0.4, 0.4, 41), np.linspace(-0.3, 0.3, 21))
    fitted = model.fit_swing(u, w, truth(u, w), degree=5, drain_degree=2)

    for powers in truth.coefficients:
        assert fitted[powers] == pytest.approx(truth[powers], rel=5e-3, abs=1e-4)
    assert fitted[(4, 0)] == pytest.approx(0.0, abs=1e-3)


def test_fit_rejects_nan_and_a_flat_sweep():
    u, w = np.meshgrid(np.linspace(-0.4, 0.4, 11), np.linspace(-0.3, 0.3, 11))
    current = 0.1 * u
    current[3, 4] = np.nan
    with pytest.raises(ValueError):
        model.fit_swing(u, w, current)
    with pytest.raises(ValueError):
        model.fit_swing(u, np.zeros_like(u), 0.1 * u)


# network tables and the frequency plan

def test_plan_covers_imd3_and_envelope():
    needed = model.frequencies(F_LOW, F_HIGH)
    assert ("odd", 2 * F_LOW - F_HIGH) in needed
    assert ("odd", 2 * F_HIGH - F_LOW) in needed
    assert ("even", F_HIGH - F_LOW) in needed
    assert ("even", F_LOW + F_HIGH) in needed
    assert ("even", 0.0) in needed
    assert all(mode == "odd" for mode, f in needed if abs(f - 3 * F_LOW) < 1)


def test_network_without_a_frequency_fails():
    network = model.TableNetwork({("cs", "odd"): {F_LOW: np.ones(5)}})
    assert network.response("cs", "odd", F_LOW)[0] == 1
    with pytest.raises(KeyError):
        network.response("cs", "odd", F_HIGH)
    with pytest.raises(KeyError):
        network.response("cs", "even", F_LOW)


def test_mode_table_without_a_frequency_fails():
    raw = {F_LOW: np.arange(9, dtype=complex)}
    table = bench.mode_table(raw, "odd", {F_LOW})
    assert table[F_LOW][0] == pytest.approx((0 - 4) / 2)
    assert table[F_LOW][4] == pytest.approx(8)
    with pytest.raises(ValueError, match="lacks"):
        bench.mode_table(raw, "odd", {F_LOW, F_HIGH})


# garbled and missing simulation output

@pytest.mark.parametrize("case", ["model_ac_garbled.txt", "model_ac_short.txt", "model_ac_nan.txt", "model_ac_missing.txt"])
def test_bad_ac_record_fails(case):
    with pytest.raises(ValueError):
        bench.read_ac(CASES / case, len(bench.AC_VECTORS))


@pytest.mark.parametrize("case", ["model_sweep_garbled.txt", "model_sweep_missing.txt", "model_ac_short.txt"])
def test_bad_sweep_record_fails(case):
    with pytest.raises(ValueError):
        bench.read_sweep(CASES / case, 3)


@pytest.mark.parametrize("case", ["model_noise_no_poly.log", "model_noise_nan.log", "model_noise_klu.log", "model_noise_missing.log"])
def test_bad_noise_run_fails(case):
    with pytest.raises(ValueError):
        bench.read_noise(CASES / case)


def test_noise_run_reads_the_poly_share():
    density, share = bench.read_noise(CASES / "model_noise.log")
    assert density == pytest.approx(4e-9)
    assert share == pytest.approx(2 / 16)


def test_sweep_spans_stop_at_zero_drain_source_voltage():
    bias = {"cs_gate": 1.0, "cs_drain": 1.1, "cg_gate": 2.3, "cg_drain": 3.15}
    swing = np.sin(np.linspace(0, 2 * np.pi, 201))
    cs, cg = bench.spans([(0.3 * swing, 0.2 * swing), (0.2 * swing, 3.0 * swing)], bias)

    assert cs[0] == pytest.approx((-0.45, 0.45), rel=1e-3)
    assert cs[1] == pytest.approx((-0.2, 0.2), rel=1e-3)
    assert cg[1][0] == pytest.approx(-2.05)
    assert cg[1][1] == pytest.approx(3.0, rel=1e-3)

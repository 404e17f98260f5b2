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


# large-signal solve

@pytest.mark.parametrize("amplitude", [0.01, 0.03])
def test_large_signal_cubic_gives_textbook_imd3(amplitude):
    a1, a3 = 0.1, -0.02
    network, devices = cubic_case(a1, a3)
    out = model.solve_large(network, devices, F_LOW, F_HIGH, amplitude)[model.NODES.index("rfout")]
    o = model.ORDER

    textbook = 0.75 * abs(a3) * amplitude**2 / a1
    lower = abs(out[o + 2, o - 1]) / abs(out[o + 1, o])
    upper = abs(out[o - 1, o + 2]) / abs(out[o, o + 1])
    assert lower == pytest.approx(textbook, rel=0.005)
    assert upper == pytest.approx(lower, rel=1e-9)


def test_large_signal_linear_device_gives_no_imd3():
    network = Network(lambda f: nodes(cs_gate=1, rfout=5), lambda f: nodes(cs_drain=-10, rfout=-10),
                      lambda f: nodes(cs_drain=-10, rfout=-10))
    device = model.cs_device(model.Polynomial({(1, 0): 0.1, (0, 1): 0.01}))
    out = model.solve_large(network, [device], F_LOW, F_HIGH, 0.5)[model.NODES.index("rfout")]
    o = model.ORDER

    assert abs(out[o + 1, o]) == pytest.approx(2.5 / 2)
    assert abs(out[o + 2, o - 1]) < 1e-15
    assert abs(out[o - 1, o + 2]) < 1e-15


def feedback_case():
    """A cs device whose own drain voltage feeds back through its cross and drain terms, with envelope memory."""
    network, _ = memory_case(8 * cmath.exp(1j * math.pi / 3), 3 * cmath.exp(1j * math.pi / 6))
    device = model.cs_device(model.Polynomial({(2, 0): GM2, (1, 1): GMD, (3, 0): GM3, (0, 2): 0.01, (2, 1): 0.05}))
    return network, [device]


def test_large_signal_matches_the_order_by_order_solve_at_small_drive():
    network, devices = feedback_case()
    small = model.two_tone(network, devices, F_LOW, F_HIGH, -40.0)
    large = model.two_tone(network, devices, F_LOW, F_HIGH, -40.0, solver=model.solve_large)

    assert small.asym_db != pytest.approx(0.0, abs=0.1)
    assert large.asym_db == pytest.approx(small.asym_db, abs=1e-3)
    assert large.imd3_lower_dbc == pytest.approx(small.imd3_lower_dbc, abs=1e-3)


def test_large_signal_solve_that_does_not_settle_fails():
    network, devices = feedback_case()
    with pytest.raises(RuntimeError, match="did not settle"):
        model.solve_large(network, devices, F_LOW, F_HIGH, 0.05, iterations=1)


def test_large_signal_solve_raises_the_drive_in_steps_where_one_newton_run_fails(monkeypatch):
    network, devices = feedback_case()
    settled = model.solve_large(network, devices, F_LOW, F_HIGH, 0.5)[model.NODES.index("rfout")]

    # three steps are too few from the linear guess at this drive
    monkeypatch.setattr(model, "RAMP_STEPS", 0)
    with pytest.raises(RuntimeError, match="did not settle"):
        model.solve_large(network, devices, F_LOW, F_HIGH, 0.5, iterations=3)
    monkeypatch.setattr(model, "RAMP_STEPS", 8)
    ramped = model.solve_large(network, devices, F_LOW, F_HIGH, 0.5, iterations=3)[model.NODES.index("rfout")]

    order = model.ORDER
    for bin_ in ((order + 2, order - 1), (order - 1, order + 2), (order + 1, order)):
        assert abs(ramped[bin_]) == pytest.approx(abs(settled[bin_]), rel=1e-3)


def test_large_signal_solve_from_the_last_drive_gives_the_fresh_answer():
    network, devices = feedback_case()
    fresh = model.solve_large(network, devices, F_LOW, F_HIGH, 0.3)[model.NODES.index("rfout")]
    state = {}
    model.solve_large(network, devices, F_LOW, F_HIGH, 0.2, state=state)
    assert state["amplitude"] == 0.2
    warm = model.solve_large(network, devices, F_LOW, F_HIGH, 0.3, state=state)[model.NODES.index("rfout")]
    assert state["amplitude"] == 0.3

    order = model.ORDER
    for bin_ in ((order + 2, order - 1), (order - 1, order + 2), (order + 1, order)):
        assert abs(warm[bin_]) == pytest.approx(abs(fresh[bin_]), rel=1e-3)


def test_state_of_other_tones_is_not_used():
    network, devices = feedback_case()
    state = {}
    model.solve_large(network, devices, F_LOW, F_HIGH, 0.2, state=state)
    shifted = model.solve_large(network, devices, F_LOW + 5e6, F_HIGH + 5e6, 0.2, state=state)
    fresh = model.solve_large(network, devices, F_LOW + 5e6, F_HIGH + 5e6, 0.2)
    assert np.allclose(shifted, fresh, rtol=1e-3, atol=1e-9)
    assert state["tones"] == (F_LOW + 5e6, F_HIGH + 5e6)


def test_sweep_table_follows_a_sheared_sweep_and_carries_on_past_its_edge():
    truth = model.Polynomial({(0, 0): 0.2, (1, 0): 0.5, (0, 1): 0.02, (2, 0): 0.3, (1, 1): 0.04, (3, 0): -0.2})
    source = np.linspace(0.5, 1.5, 41)
    drain = np.linspace(1.0, 5.0, 81)
    grid_source, grid_drain = np.meshgrid(source, drain, indexing="ij")
    # u = 1.1 - source and w = drain - source - 2, as in the cg sweep
    u, w = 1.1 - grid_source, grid_drain - grid_source - 2.0
    table = model.SweepTable(source, drain, truth(u, w), (1.1, 3.1), [[-1, 0], [-1, 1]])

    assert table(0.1, -0.3) == pytest.approx(truth(0.1, -0.3), rel=1e-5)
    assert table.bias == pytest.approx(0.2, rel=1e-6)
    assert (table.slope_u, table.slope_w) == pytest.approx((0.5, 0.02), rel=1e-4)
    assert table.excess(0.0, 0.0) == pytest.approx(0.0, abs=1e-12)


def test_sweep_table_carries_on_past_its_edge():
    truth = model.Polynomial({(1, 0): 0.5, (2, 0): 0.3, (3, 0): -0.2, (1, 1): 0.04})
    u_values, w_values = np.linspace(-0.5, 0.5, 41), np.linspace(-1.0, 1.0, 21)
    u, w = np.meshgrid(u_values, w_values, indexing="ij")
    table = model.SweepTable(u_values, w_values, truth(u, w), (0, 0), [[1, 0], [0, 1]])

    slope = 0.5 + 2 * 0.3 * 0.5 + 3 * -0.2 * 0.5**2
    assert table(0.7, 0.0) == pytest.approx(truth(0.5, 0.0) + 0.2 * slope, rel=1e-4)


def test_large_signal_charge_current_is_its_time_derivative():
    a2, amplitude, load = 2e-12, 0.1, 10.0
    network = Network(lambda f: nodes(cs_gate=1), lambda f: nodes(rfout=load), lambda f: nodes(rfout=load))
    charge = model.Charge({"cs": 1}, model.Polynomial({(2, 0): a2}))
    device = model.Device("cs", model.Polynomial({}), nodes(cs_gate=1).real, nodes(cs_drain=1).real, None, (charge,))
    out = model.solve_large(network, [device], F_LOW, F_HIGH, amplitude)[model.NODES.index("rfout")]
    o = model.ORDER

    # q = a2 u^2 puts a2 (A/2)^2 on 2 f_low and twice that on f_high - f_low
    second = 2j * math.pi * 2 * F_LOW * a2 * (amplitude / 2) ** 2
    envelope = 2j * math.pi * (F_HIGH - F_LOW) * 2 * a2 * (amplitude / 2) ** 2
    assert out[o + 2, o] == pytest.approx(load * second, rel=1e-9)
    assert out[o - 1, o + 1] == pytest.approx(load * envelope, rel=1e-9)
    assert abs(out[o + 2, o - 1]) < 1e-15


def test_charge_from_capacitances():
    u_values, w_values = np.linspace(-0.3, 0.6, 13), np.linspace(-2.0, 3.0, 9)
    u, w = np.meshgrid(u_values, w_values, indexing="ij")
    # q = u^3 / 3 + 0.2 u w + 0.1 w^2
    charge = model.integrate_charge(u_values, w_values, u**2 + 0.2 * w, 0.2 * u + 0.2 * w)
    truth = u**3 / 3 + 0.2 * u * w + 0.1 * w**2

    assert charge - charge[0, 0] == pytest.approx(truth - truth[0, 0], abs=2e-3)
    with pytest.raises(ValueError):
        model.integrate_charge(u_values, w_values, np.full(u.shape, np.nan), u)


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


def test_bad_charge_record_fails(tmp_path):
    log = tmp_path / "model_charge.log"
    log.write_text("charge_source 0 1e-4 -5e-5 -1e-4\ncharge_drain 0 5e-5 -1e-4 2e-6\ncharge_source 1 1e-4 -5e-5 -1e-4\n")
    with pytest.raises(ValueError, match="lack a drain run"):
        bench.read_charges(log, 2)
    with pytest.raises(ValueError, match="outside the grid"):
        bench.read_charges(log, 1)


def test_sweep_grid_with_a_hole_fails():
    x, y = np.meshgrid(np.linspace(0, 1, 5), np.linspace(0, 2, 6), indexing="ij")
    sweep = np.array([x.ravel(), y.ravel(), (x * y).ravel()])
    axis_x, axis_y, table = bench.grid_of(sweep)
    assert table[2, 3] == pytest.approx(0.5 * 1.2)
    with pytest.raises(ValueError):
        bench.grid_of(sweep[:, 1:])


def test_sweep_spans_stop_at_zero_drain_source_voltage():
    bias = {"cs_gate": 1.0, "cs_drain": 1.1, "cg_gate": 2.3, "cg_drain": 3.15}
    swing = np.sin(np.linspace(0, 2 * np.pi, 201))
    cs, cg = bench.spans([(0.3 * swing, 0.2 * swing), (0.2 * swing, 3.0 * swing)], bias)

    assert cs[0] == pytest.approx((-0.45, 0.45), rel=1e-3)
    assert cs[1] == pytest.approx((-0.2, 0.2), rel=1e-3)
    assert cg[1][0] == pytest.approx(-2.05)
    assert cg[1][1] == pytest.approx(3.0, rel=1e-3)

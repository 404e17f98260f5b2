import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from kowda.stability import figures, main, read_s2p, rollett

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

FREQUENCIES_GHZ = [0.1, 0.5, 1.0, 1.4, 1.7, 2.0, 3.0, 5.0, 6.0, 7.0]

# S11, S21, S12 and S22 of a stable amplifier with K = 4.618 and |delta| = 0.06
GOOD = (0.2, 2.0, 0.05, 0.2)


def write_s2p(path, points, frequencies_ghz=FREQUENCIES_GHZ, z0=50):
    lines = ["!2-port S-parameter file", f"# Hz S RI R {z0}"]
    for frequency, parameters in zip(frequencies_ghz, points):
        fields = " ".join(f"{complex(s).real:.6e} {complex(s).imag:.6e}" for s in parameters)
        lines.append(f"{frequency * 1e9:.6e} {fields}")
    path.write_text("\n".join(lines) + "\n")
    return path


def sweep(changes):
    """GOOD at every frequency except the given {frequency in GHz: (S11, S21, S12, S22)}."""
    return [changes.get(frequency, GOOD) for frequency in FREQUENCIES_GHZ]


def figures_of(tmp_path, changes):
    return figures(read_s2p(write_s2p(tmp_path / "case.s2p", sweep(changes))))


# known answers

def test_pi_attenuator_from_ngspice():
    result = figures(read_s2p(CASES / "pi_attenuator.s2p"))
    assert result["k_min"] == pytest.approx(2.75, abs=1e-4)
    assert result["delta_max"] == pytest.approx(5 / 28, abs=1e-5)
    assert result["gain_min_db"] == pytest.approx(20 * math.log10(3 / 7), abs=0.01)
    assert result["s11_max_db"] == pytest.approx(20 * math.log10(1 / 7), abs=0.01)


def test_flat_amplifier(tmp_path):
    result = figures_of(tmp_path, {})
    assert result["k_min"] == pytest.approx(4.618, abs=1e-4)
    assert result["delta_max"] == pytest.approx(0.06, abs=1e-5)
    assert result["gain_min_db"] == pytest.approx(6.0206, abs=0.01)
    assert result["s11_max_db"] == pytest.approx(-13.979, abs=0.01)


def test_unstable_two_port(tmp_path):
    # delta = 0.81 - 0.3 = 0.51 and K = (1 - 1.62 + 0.2601) / 0.6
    result = figures_of(tmp_path, {3.0: (0.9, 3.0, 0.1, 0.9)})
    assert result["k_min"] == pytest.approx(-0.59983, abs=1e-4)
    assert result["delta_max"] == pytest.approx(0.51, abs=1e-5)


def test_k_agrees_with_formula_on_complex_data(tmp_path):
    points = [(0.3 + 0.4j, 1.5 - 2.0j, 0.1 + 0.05j, -0.2 + 0.6j)] * len(FREQUENCIES_GHZ)
    k, delta = rollett(read_s2p(write_s2p(tmp_path / "complex.s2p", points)))

    # delta = -0.55 + 0.225j and 2 |S12 S21| = 0.5590
    assert delta[0] == pytest.approx(-0.55 + 0.225j, abs=1e-5)
    assert k[0] == pytest.approx((1 - 0.25 - 0.4 + 0.353125) / 0.559017, abs=1e-5)


def test_disagreeing_k_raises(tmp_path, monkeypatch):
    network = read_s2p(write_s2p(tmp_path / "case.s2p", sweep({})))
    monkeypatch.setattr(skrf.Network, "stability", property(lambda self: np.ones(len(self.f))))
    with pytest.raises(RuntimeError, match="Rollett formula"):
        rollett(network)


# worst picks, both orders, with worse points outside the bands

@pytest.mark.parametrize("first, second", [(0.6, 0.8), (0.8, 0.6)])
def test_k_min_both_orders(tmp_path, first, second):
    # S11 of 0.6 gives K = 3.002 and 0.8 gives K = 1.618, and 0.99 at 7 GHz is out of band
    result = figures_of(tmp_path, {
        0.5: (first, 2.0, 0.05, 0.2),
        5.0: (second, 2.0, 0.05, 0.2),
        7.0: (0.99, 2.0, 0.05, 0.2),
    })
    assert result["k_min"] == pytest.approx(1.618, abs=1e-4)


@pytest.mark.parametrize("first, second", [(0.3, 0.6), (0.6, 0.3)])
def test_delta_max_both_orders(tmp_path, first, second):
    # delta = 0.04 - 2 S12, so S12 of 0.6 gives 1.16, and 1.96 at 7 GHz is out of band
    result = figures_of(tmp_path, {
        0.1: (0.2, 2.0, first, 0.2),
        6.0: (0.2, 2.0, second, 0.2),
        7.0: (0.2, 2.0, 1.0, 0.2),
    })
    assert result["delta_max"] == pytest.approx(1.16, abs=1e-5)


@pytest.mark.parametrize("first, second", [(1.5, 1.2), (1.2, 1.5)])
def test_gain_min_both_orders(tmp_path, first, second):
    result = figures_of(tmp_path, {
        1.0: (0.2, 0.5, 0.05, 0.2),
        1.4: (0.2, first, 0.05, 0.2),
        2.0: (0.2, second, 0.05, 0.2),
    })
    assert result["gain_min_db"] == pytest.approx(20 * math.log10(1.2), abs=0.01)


@pytest.mark.parametrize("first, second", [(0.5, 0.7), (0.7, 0.5)])
def test_s11_max_both_orders(tmp_path, first, second):
    result = figures_of(tmp_path, {
        1.0: (0.95, 2.0, 0.05, 0.2),
        1.4: (first, 2.0, 0.05, 0.2),
        2.0: (second, 2.0, 0.05, 0.2),
    })
    assert result["s11_max_db"] == pytest.approx(20 * math.log10(0.7), abs=0.01)


# input errors

def test_missing_file_raises(tmp_path):
    with pytest.raises(ValueError, match="not found"):
        read_s2p(tmp_path / "absent.s2p")


@pytest.mark.parametrize("text", [
    "",
    "hello world\n",
    "# Hz S RI R 50\n1.0e9 0.1 abc 0.2 0.3 0.4 0.5 0.6 0.7\n",
    "# Hz S RI R 50\n1.0e9 0.1 0.0 0.2 0.3 0.4 0.5 0.6 0.7\n2.0e9 0.1 0.2 0.3\n",
])
def test_garbled_file_raises(tmp_path, text):
    path = tmp_path / "garbled.s2p"
    path.write_text(text)
    with pytest.raises(ValueError, match="not a readable Touchstone file"):
        read_s2p(path)


def test_header_without_data_raises(tmp_path):
    path = tmp_path / "header.s2p"
    path.write_text("!2-port S-parameter file\n# Hz S RI R 50\n")
    with pytest.raises(ValueError, match="no frequency points"):
        read_s2p(path)


def test_wrong_reference_impedance_raises(tmp_path):
    with pytest.raises(ValueError, match="reference impedance 75"):
        read_s2p(write_s2p(tmp_path / "z75.s2p", sweep({}), z0=75))


@pytest.mark.parametrize("frequencies_ghz", [
    [0.2, 1.0, 1.4, 2.0, 6.0],
    [0.1, 1.0, 1.4, 2.0, 5.0],
    [0.1, 1.4, 1.9],
])
def test_short_sweep_raises(tmp_path, frequencies_ghz):
    path = write_s2p(tmp_path / "short.s2p", [GOOD] * len(frequencies_ghz), frequencies_ghz)
    with pytest.raises(ValueError, match="does not cover"):
        figures(read_s2p(path))


# command line

def run(arguments, environment=None):
    return subprocess.run(
        [sys.executable, "-m", "kowda.stability", *arguments],
        cwd=ROOT, env=environment, capture_output=True, text=True, check=False,
    )


def test_command_prints_figures():
    result = run([str(CASES / "pi_attenuator.s2p")])
    assert result.returncode == 0
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(printed) == ["gain_min_db", "k_min", "delta_max", "s11_max_db"]
    assert float(printed["k_min"]) == pytest.approx(2.75, abs=1e-4)


def test_command_reads_signoff_dir(tmp_path, monkeypatch, capsys):
    write_s2p(tmp_path / "sparam.s2p", sweep({}))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main([]) == 0
    assert "k_min = 4.618" in capsys.readouterr().out


def test_command_fails_without_input(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main([]) != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main([]) != 0
    assert "not found" in capsys.readouterr().err


def test_command_fails_on_garbled_file(tmp_path):
    path = tmp_path / "garbled.s2p"
    path.write_text("hello world\n")
    result = run([str(path)])
    assert result.returncode != 0
    assert "not a readable Touchstone file" in result.stderr
    assert result.stdout == ""

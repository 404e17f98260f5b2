import os
import sys
from pathlib import Path

import numpy as np
import skrf

STABILITY_BAND = (0.1e9, 6.0e9)
GAIN_BAND = (1.4e9, 2.0e9)
Z0 = 50.0

# wrs2p prints seven significant digits, so band edges match to this fraction
EDGE_TOLERANCE = 1e-6


def read_s2p(path):
    """Read a 50 ohm two-port Touchstone file into an skrf.Network."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: Touchstone file not found")

    # scikit-rf fails on a bad file with many exception types, empty files included
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise ValueError(f"{path}: not a readable Touchstone file ({type(error).__name__}: {error})") from None

    if network.nports != 2:
        raise ValueError(f"{path}: {network.nports} ports, expected 2")
    if len(network.f) == 0:
        raise ValueError(f"{path}: no frequency points")
    if not np.all(np.isfinite(network.s)):
        raise ValueError(f"{path}: S-parameters hold nan or inf")
    if not np.allclose(network.z0, Z0):
        raise ValueError(f"{path}: reference impedance {network.z0[0, 0].real:g} ohm, expected {Z0:g} ohm")
    return network


def rollett(network):
    """Rollett K from scikit-rf and the determinant delta, both against frequency."""
    s11 = network.s[:, 0, 0]
    s12 = network.s[:, 0, 1]
    s21 = network.s[:, 1, 0]
    s22 = network.s[:, 1, 1]
    delta = s11 * s22 - s12 * s21

    numerator = 1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2
    denominator = 2 * abs(s12 * s21)
    formula = np.divide(numerator, denominator, out=np.full(numerator.shape, np.inf), where=denominator != 0)

    k = network.stability
    if not np.allclose(k, formula, rtol=1e-9, atol=1e-12):
        worst = int(np.nanargmax(np.abs(k - formula)))
        raise RuntimeError(
            f"scikit-rf gives K = {k[worst]:.6g} at {network.f[worst] / 1e9:.6g} GHz "
            f"where the Rollett formula gives {formula[worst]:.6g}"
        )
    return k, delta


def figures(network, stability_band=STABILITY_BAND, gain_band=GAIN_BAND):
    """Minimum gain, minimum K, maximum |delta| and maximum S11, as a dict of floats."""
    wide = _band(network.f, stability_band, "stability")
    narrow = _band(network.f, gain_band, "gain")
    k, delta = rollett(network)

    return {
        "gain_min_db": float(network.s_db[narrow, 1, 0].min()),
        "k_min": float(k[wide].min()),
        "delta_max": float(np.abs(delta[wide]).max()),
        "s11_max_db": float(network.s_db[narrow, 0, 0].max()),
    }


def _band(frequencies, band, name):
    low, high = band
    if frequencies[0] > low * (1 + EDGE_TOLERANCE) or frequencies[-1] < high * (1 - EDGE_TOLERANCE):
        raise ValueError(
            f"sweep from {frequencies[0] / 1e9:.6g} to {frequencies[-1] / 1e9:.6g} GHz does not "
            f"cover the {name} band from {low / 1e9:.6g} to {high / 1e9:.6g} GHz"
        )
    inside = (frequencies >= low * (1 - EDGE_TOLERANCE)) & (frequencies <= high * (1 + EDGE_TOLERANCE))
    if not inside.any():
        raise ValueError(f"no frequency point in the {name} band from {low / 1e9:.6g} to {high / 1e9:.6g} GHz")
    return inside


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else list(argv)
    try:
        if len(arguments) > 1:
            raise ValueError("usage: python3 -m kowda.stability [FILE]")
        if arguments:
            path = Path(arguments[0])
        elif os.environ.get("SIGNOFF_DIR"):
            path = Path(os.environ["SIGNOFF_DIR"]) / "sparam.s2p"
        else:
            raise ValueError("no FILE given and SIGNOFF_DIR is not set")
        results = figures(read_s2p(path))
    except (ValueError, RuntimeError) as error:
        print(f"kowda.stability: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

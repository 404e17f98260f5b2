import sys

import numpy as np

from benches import twotone
from kowda import envelope
from kowda.spectrum import read_wrdata

GATES = ("xb.xdut.cgp", "xb.xdut.cgn")
BACKOFF_DB = 3

# 108 samples a carrier period, so the carrier mean and both spacings fall on whole samples
SAMPLES_PER_CARRIER = 108
STEP = 1 / (twotone.F_CW * SAMPLES_PER_CARRIER)

# settling time and whole spacing periods measured after it
SPACINGS = {10e6: (40e-9, 1), 50e6: (40e-9, 2)}
LEAD = 2e-9


def tag(spacing):
    return f"{round(spacing / 1e6)}mhz"


def read_records(rfout_record, probe_record):
    """Time, rfout and the mean of the two cg gates, from one run's records."""
    t, outputs = read_wrdata(rfout_record)
    if len(outputs) != 1:
        raise ValueError(f"{rfout_record}: holds {len(outputs)} vectors, expected rfout alone")
    t_gates, gates = read_wrdata(probe_record)
    if len(gates) != len(GATES):
        raise ValueError(f"{probe_record}: holds {len(gates)} vectors, expected {len(GATES)} cg gates")
    if not np.array_equal(t, t_gates):
        raise ValueError(f"{probe_record}: its time points differ from those of {rfout_record}")
    return t, outputs[0], gates.mean(axis=0)


def measure(rfout_record, probe_record, spacing, start, periods):
    t, rfout, gate = read_records(rfout_record, probe_record)
    return envelope.transfer(t, rfout, gate, twotone.F_CW, spacing, start, periods)


def spacing_figures(spacing, result):
    name = tag(spacing)
    return {
        f"env_out_{name}_v": result.envelope_v,
        f"env_gate_{name}_v": result.gate_v,
        f"env_gain_{name}": result.gain,
        f"env_phase_{name}_deg": result.phase_deg,
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        raise SystemExit(f"unknown arguments: {' '.join(argv)}")

    bench = twotone.Bench(adapt=True)
    _, op1db_in, op1db_out = twotone.find_op1db(bench)
    p_tone, result = twotone.at_backoff(bench, op1db_out, op1db_in, BACKOFF_DB)
    if result is None:
        print(f"note: no input within {twotone.BACKOFF_TOLERANCE_DB} dB of {BACKOFF_DB} dB back-off", file=sys.stderr)
        return 1
    print(f"op1db_in_dbm = {op1db_in:.3f}")
    print(f"op1db_out_dbm = {op1db_out:.3f}")
    print(f"p_tone_in_dbm = {p_tone:.3f}")
    print(f"total_out_dbm = {result.total_dbm:.3f}")

    bench.probes = GATES
    gains = {}
    for spacing, (settle, periods) in SPACINGS.items():
        t_stop = settle + periods / spacing + 1 / twotone.F_CW
        rfout_record, probe_record = bench.record(2, p_tone, settle - LEAD, t_stop, STEP, spacing=spacing)
        found = measure(rfout_record, probe_record, spacing, settle, periods)
        for name, value in spacing_figures(spacing, found).items():
            print(f"{name} = {value:.4f}")
        gains[spacing] = found.gain

    print(f"env_gain_ratio = {gains[50e6] / gains[10e6]:.4f}")
    print(f"runs = {bench.runs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

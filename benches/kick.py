import sys

from benches import twotone
from kowda import envelope
from kowda.spectrum import read_wrdata

RAIL = "xb.xdut.vcg_rail"
OVERDRIVE_DB = 3

SAMPLES_PER_CARRIER = 108
STEP = 1 / (twotone.F_CW * SAMPLES_PER_CARRIER)

# kick timing
KICK_START = 80e-9
KICK_CURRENT = 5e-3
KICK_WIDTH = 1e-9
REST = 10e-9
FIRST = 10e-9
LATE = 30e-9
AFTER = 110e-9
LEAD = 2e-9

KICK_SOURCE = (
    f"ikick 0 {RAIL} pulse(0 {KICK_CURRENT:.6e} {KICK_START:.6e} 50p 50p {KICK_WIDTH - 50e-12:.6e} 1)\n"
)


def measure(rail_record):
    t, vectors = read_wrdata(rail_record)
    if len(vectors) != 1:
        raise ValueError(f"{rail_record}: holds {len(vectors)} vectors, expected the cg rail alone")
    return envelope.kick(t, vectors[0], twotone.F_CW, KICK_START, REST, FIRST, LATE, AFTER)


def kick_figures(prefix, p_in, result):
    return {
        f"{prefix}_p_in_dbm": p_in,
        f"{prefix}_rail_v": result.level_v,
        f"{prefix}_drift_mv": result.drift_v * 1e3,
        f"{prefix}_first_peak_mv": result.first_peak_v * 1e3,
        f"{prefix}_late_peak_mv": result.late_peak_v * 1e3,
        f"{prefix}_ring_ratio": result.ring_ratio,
        f"{prefix}_settle_ns": result.settle_s * 1e9,
    }


def kicked(bench, adapt):
    """Kick the rail under a cw tone past this mode's own compression point."""
    bench.adapt = adapt
    bench.probes = ()
    _, op1db_in, _ = twotone.find_op1db(bench)
    p_in = op1db_in + OVERDRIVE_DB

    bench.probes = (RAIL,)
    _, rail_record = bench.record(1, p_in, KICK_START - REST - LEAD, KICK_START + AFTER, STEP, lines=KICK_SOURCE)
    return p_in, measure(rail_record)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        raise SystemExit(f"unknown arguments: {' '.join(argv)}")

    bench = twotone.Bench()
    for prefix, adapt in (("kick", True), ("kick_fixed", False)):
        p_in, result = kicked(bench, adapt)
        for name, value in kick_figures(prefix, p_in, result).items():
            print(f"{name} = {value:.4f}")
    print(f"runs = {bench.runs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

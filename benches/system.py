import sys

from benches import runlog
from kowda import replica, spectrum

F0 = 1.85e9
GRID = 25e6
WINDOW = 40e-9
SETTLE = 20e-9


def figures(t, v_out, deck):
    """Output power and gain of the tone from READY, after it settles."""
    start = deck["tone_start_ns"] * 1e-9 + SETTLE
    p_out = spectrum.single_tone((t, v_out), start, WINDOW, F0, grid=GRID)
    return {"pout_dbm": p_out, "gain_db": p_out - deck["pin_dbm"]}


def bias_figures(deck):
    """Array current read through the replica, against the array's own current."""
    inferred = replica.array_current_ma(deck["rep_v"])
    error = replica.error_pct(deck["rep_v"], deck["array_ma"])
    return {"array_rep_ma": inferred, "rep_error_signed_pct": error, "rep_error_pct": abs(error)}


def main():
    run = runlog.folder()
    deck = runlog.figures(["tone_start_ns", "pin_dbm", "rep_v", "array_ma"])
    t, (v_out,) = spectrum.read_wrdata(run / "system_rfout.txt")
    for name, value in figures(t, v_out, deck).items():
        print(f"{name} = {value:.3f}")
    for name, value in bias_figures(deck).items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

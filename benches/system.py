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
    """Sense string trimmed from the forced current, and the array current read through the replica against its own."""
    sense = replica.sense_ohm(deck["rep_trim_v"], deck["rep_trim_ua"])
    inferred = replica.array_current_ma(deck["rep_v"], sense)
    error = replica.error_pct(deck["rep_v"], sense, deck["array_ma"])
    return {"rep_trim_kohm": sense / 1e3, "array_rep_ma": inferred, "rep_error_signed_pct": error, "rep_error_pct": abs(error)}


def main():
    run = runlog.folder()
    deck = runlog.figures(["tone_start_ns", "pin_dbm", "rep_v", "rep_trim_v", "rep_trim_ua", "array_ma"])
    t, (v_out,) = spectrum.read_wrdata(run / "system_rfout.txt")
    for name, value in figures(t, v_out, deck).items():
        print(f"{name} = {value:.3f}")
    bias = bias_figures(deck)
    print(f"replica law trimmed to a sense string of {bias['rep_trim_kohm']:.3f} kohm, "
          f"from {deck['rep_trim_v']:.4f} V at {deck['rep_trim_ua']:.1f} uA forced into TEST", file=sys.stderr)
    for name, value in bias.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

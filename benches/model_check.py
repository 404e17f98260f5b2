import sys

from benches import model, twotone


def main():
    simulator = model.Simulator()
    bench = twotone.Bench()
    figures = model.run_model(simulator, bench)

    # the transistors at the same corner, from the same cw search
    p_tone, result = twotone.at_backoff(bench, figures["op1db_out_dbm"], figures["op1db_in_dbm"], int(model.BACKOFF_DB))
    if result is None:
        print(f"note: no input within {twotone.BACKOFF_TOLERANCE_DB} dB of {model.BACKOFF_DB:g} dB back-off", file=sys.stderr)
        return 1

    error = figures["asym_signed_db"] - result.asym_db
    found = {
        "model_asym_signed_db": figures["asym_signed_db"],
        "model_imd3_lower_dbc": figures["imd3_lower_dbc"],
        "model_imd3_upper_dbc": figures["imd3_upper_dbc"],
        "model_p_tone_in_dbm": figures["p_tone_in_dbm"],
        "twotone_asym_signed_db": result.asym_db,
        "twotone_imd3_lower_dbc": result.imd3_lower_dbc,
        "twotone_imd3_upper_dbc": result.imd3_upper_dbc,
        "twotone_p_tone_in_dbm": p_tone,
        "asym_error_signed_db": error,
        "asym_error_db": abs(error),
    }
    for name, value in found.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

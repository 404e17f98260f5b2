import csv
import sys

from benches import twotone

# total two-tone output below OP1dB, from deep back-off into compression
BACKOFFS_DB = (12, 10, 8, 6, 5, 4, 3, 2, 1, 0)
COLUMNS = ("backoff_db", "p_tone_in_dbm", "total_out_dbm", "tone_low_dbm", "tone_high_dbm",
           "imd3_lower_dbc", "imd3_upper_dbc", "asym_signed_db")


def main():
    bench = twotone.Bench()
    gain_ss, op1db_in, op1db_out = twotone.find_op1db(bench)
    print(f"gain_ss_db = {gain_ss:.3f}")
    print(f"op1db_in_dbm = {op1db_in:.3f}")
    print(f"op1db_out_dbm = {op1db_out:.3f}")

    rows = []
    for backoff in BACKOFFS_DB:
        p_tone = op1db_in - backoff - 3.0
        result = bench.two_tone(p_tone)
        rows.append((backoff, p_tone, result.total_dbm, result.tone_lower_dbm, result.tone_upper_dbm,
                     result.imd3_lower_dbc, result.imd3_upper_dbc, result.asym_db))
        print(f"imd3_lower_{backoff}db_dbc = {result.imd3_lower_dbc:.3f}")
        print(f"imd3_upper_{backoff}db_dbc = {result.imd3_upper_dbc:.3f}")
        print(f"total_out_{backoff}db_dbm = {result.total_dbm:.3f}")

    with (bench.folder / "imd3_sweep.csv").open("w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        writer.writerows([[f"{value:.4f}" for value in row] for row in rows])
    print(f"runs = {bench.runs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

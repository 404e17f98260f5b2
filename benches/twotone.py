import math
import os
import re
import subprocess
import sys
from pathlib import Path

from benches import runlog
from kowda import spectrum

F_CW = 1.85e9

# make sweep moves the spacing through KOWDA_SPACING_HZ. the grid is the tones' common divisor
# with 25 MHz, and the window grows from 40 ns to hold a whole number of its periods.
SPACING = float(os.environ.get("KOWDA_SPACING_HZ", "50e6"))
F_LOW = F_CW - SPACING / 2
F_HIGH = F_CW + SPACING / 2
GRID = float(math.gcd(round(F_LOW), round(F_HIGH), 25_000_000))

# 37 periods (20 ns) is the shortest cw window that holds a whole number
# of 5 ps samples
RECORD_STEP = 5e-12
CW_PERIODS = 37
CW_SETTLE = 12e-9
SMALL_SIGNAL_DBM = -20.0
BISECTION_STEPS = 7

TWO_TONE_SETTLE = 20e-9
TWO_TONE_WINDOW = 40e-9 * round(25e6 / GRID)
BACKOFF_TOLERANCE_DB = 0.1
SEARCH_STEPS = 6

# ngspice keeps the first of two subcircuits of one name and only warns, so a schematic
# included by the deck could shadow the cell that signoff supplies
SHADOWED = re.compile(r"redefinition of \.subckt (\S+?),? ignored", re.IGNORECASE)


def check_log(log):
    """Raise on an error line in an ngspice log, or on any subcircuit defined twice."""
    text = Path(log).read_text(errors="replace")
    for line in text.splitlines():
        if line.strip().lower().startswith("error"):
            raise RuntimeError(f"ngspice failed in {log}: {line.strip()}")

    names = sorted({match.group(1).lower() for match in SHADOWED.finditer(text)})
    if names:
        raise RuntimeError(f"{log}: ngspice kept the first of several definitions of .subckt {', '.join(names)}")


def run_deck(folder, name, text, root):
    """Write one deck into the run folder, run ngspice on it, and return its log, raising on any failure."""
    deck = folder / f"{name}.spice"
    deck.write_text(text)
    log = folder / f"{name}.log"
    environment = dict(os.environ, ROOT=str(root))
    with open(log, "w") as stream:
        result = subprocess.run(
            ["ngspice", "-b", deck.name], cwd=folder, env=environment,
            stdout=stream, stderr=subprocess.STDOUT, timeout=1200,
        )
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed in {log}")
    check_log(log)
    return log


class Bench:
    def __init__(self, adapt=False, probes=()):
        self.root = Path.cwd()
        self.adapt = adapt
        self.probes = tuple(probes)
        self.folder = runlog.folder()
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.runs = 0

    def run(self, tones, p_tone, t_start, t_stop, t_step):
        return self.record(tones, p_tone, t_start, t_stop, t_step)[0]

    def record(self, tones, p_tone, t_start, t_stop, t_step, spacing=SPACING, lines=""):
        """Run one tone deck and return its rfout record, and the probes' record when the bench has probes.

        lines are extra deck lines, such as a bench source.
        """
        self.runs += 1
        name = f"tone_{self.runs:02d}"
        record = self.folder / "tone_rfout.txt"
        probe_record = self.folder / "tone_probes.txt"
        record.unlink(missing_ok=True)
        probe_record.unlink(missing_ok=True)
        log = run_deck(
            self.folder, name,
            f"kowda tone run {self.runs}\n"
            f".include {self.header}\n"
            f".include {self.netlist}\n"
            f".param p_tone = {p_tone:.4f}\n"
            f".param tones = {tones}\n"
            f".param t_start = {t_start:.6e}\n"
            f".param t_stop = {t_stop:.6e}\n"
            f".param t_step = {t_step:.6e}\n"
            f".param adapt = {int(self.adapt)}\n"
            f"{self.tone_deck(spacing)}"
            f"{lines}"
            f"{self.probe_deck()}"
            ".end\n",
            self.root,
        )
        if not record.exists():
            raise RuntimeError(f"ngspice wrote no record in {log}")
        kept = self.folder / f"{name}_rfout.txt"
        record.replace(kept)
        if not self.probes:
            return kept, None

        if not probe_record.exists():
            raise RuntimeError(f"ngspice wrote no probe record in {log}")
        kept_probes = self.folder / f"{name}_probes.txt"
        probe_record.replace(kept_probes)
        return kept, kept_probes

    def probe_deck(self):
        """Save and write the probes on the record's own time points, after the tone deck's own control block."""
        if not self.probes:
            return ""
        vectors = " ".join(f"v({node})" for node in self.probes)
        return (
            f".save {vectors}\n"
            ".control\n"
            "setplot tran1\n"
            f"linearize {vectors}\n"
            f"wrdata tone_probes.txt {vectors}\n"
            ".endc\n"
        )

    def tone_deck(self, spacing=SPACING):
        """The deck's include of the drive, or at another spacing a copy with its own tone frequencies."""
        deck = self.root / "benches" / "twotone.spice"
        if spacing == 50e6:
            return f".include {deck}\n"
        text = deck.read_text()
        for name, frequency in (("f_low", F_CW - spacing / 2), ("f_high", F_CW + spacing / 2)):
            text, count = re.subn(rf"^\.param {name} = \S+$", f".param {name} = {frequency:.6e}", text, flags=re.MULTILINE)
            if count != 1:
                raise RuntimeError(f"{deck} holds {count} lines that set {name}")
        return text + "\n"

    def cw_gain(self, p_in):
        window = CW_PERIODS / F_CW
        t_stop = CW_SETTLE + window
        record = self.run(1, p_in, 0.0, t_stop, RECORD_STEP)
        p_out = spectrum.single_tone(record, start=t_stop - window, window=window, frequency=F_CW, grid=F_CW / CW_PERIODS)
        return p_out - p_in, p_out

    def two_tone(self, p_tone):
        t_stop = TWO_TONE_SETTLE + TWO_TONE_WINDOW
        record = self.run(2, p_tone, TWO_TONE_SETTLE / 2, t_stop, RECORD_STEP)
        return spectrum.two_tone(record, start=t_stop - TWO_TONE_WINDOW, window=TWO_TONE_WINDOW,
                                 f_low=F_LOW, f_high=F_HIGH, grid=GRID)


def find_op1db(bench):
    gain_ss, _ = bench.cw_gain(SMALL_SIGNAL_DBM)
    low, high = -10.0, 12.0
    compression = {}
    for p in (low, high):
        gain, p_out = bench.cw_gain(p)
        compression[p] = (gain_ss - gain, p_out)
    if compression[low][0] >= 1.0 or compression[high][0] <= 1.0:
        raise RuntimeError(f"1 dB compression is not between {low} and {high} dBm of input")
    for _ in range(BISECTION_STEPS):
        middle = (low + high) / 2
        gain, p_out = bench.cw_gain(middle)
        compression[middle] = (gain_ss - gain, p_out)
        if compression[middle][0] < 1.0:
            low = middle
        else:
            high = middle
    c_low, out_low = compression[low]
    c_high, out_high = compression[high]
    share = (1.0 - c_low) / (c_high - c_low)
    p_in = low + share * (high - low)
    p_out = out_low + share * (out_high - out_low)
    return gain_ss, p_in, p_out


def at_backoff(bench, op1db_out, op1db_in, backoff):
    target = op1db_out - backoff
    p_tone = op1db_in - backoff - 3.0
    for _ in range(SEARCH_STEPS):
        result = bench.two_tone(p_tone)
        miss = target - result.total_dbm
        if abs(miss) <= BACKOFF_TOLERANCE_DB:
            return p_tone, result
        p_tone += miss
    return None, None


def backoff_figures(backoff, p_tone, result):
    """Figures of the two-tone run at one back-off; the 3 dB one gives asym_db and the 6 dB one imd3_6db_dbc."""
    tag = f"{backoff}db"
    found = {
        f"p_tone_in_{tag}_dbm": p_tone,
        f"total_out_{tag}_dbm": result.total_dbm,
        f"tone_low_{tag}_dbm": result.tone_lower_dbm,
        f"tone_high_{tag}_dbm": result.tone_upper_dbm,
        f"imd3_lower_{tag}_dbc": result.imd3_lower_dbc,
        f"imd3_upper_{tag}_dbc": result.imd3_upper_dbc,
        f"asym_signed_{tag}_db": result.asym_db,
    }
    if backoff == 3:
        found["asym_db"] = abs(result.asym_db)
    else:
        found["imd3_6db_dbc"] = result.imd3_worst_dbc
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    unknown = [argument for argument in argv if argument != "--adapt"]
    if unknown:
        raise SystemExit(f"unknown arguments: {' '.join(unknown)}")
    bench = Bench(adapt="--adapt" in argv)
    gain_ss, op1db_in, op1db_out = find_op1db(bench)
    print(f"gain_ss_db = {gain_ss:.3f}")
    print(f"op1db_in_dbm = {op1db_in:.3f}")
    print(f"op1db_out_dbm = {op1db_out:.3f}")

    failed = False
    for backoff in (3, 6):
        p_tone, result = at_backoff(bench, op1db_out, op1db_in, backoff)
        if result is None:
            print(f"note: no input within {BACKOFF_TOLERANCE_DB} dB of {backoff} dB back-off", file=sys.stderr)
            failed = True
            continue
        for name, value in backoff_figures(backoff, p_tone, result).items():
            print(f"{name} = {value:.3f}")
    print(f"runs = {bench.runs}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

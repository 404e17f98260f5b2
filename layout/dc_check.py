"""Operating point of the per-finger and the merged core netlists under one bias; exits 1 when they differ.

Both netlists run on the same simple stand-in models, whose current scales exactly with width. The kit's own
models give a 40-finger device of w=80 about 19% more current than forty single 2 um fingers at the same bias,
so with them the two forms differ by the kit's multi-finger fit and not by any fault of the merge.
"""

import re
import subprocess
import sys
import tempfile
from pathlib import Path

VOLTAGE_TOLERANCE = 1e-6
CURRENT_TOLERANCE = 1e-6
CURRENT_FLOOR = 1e-12

# two input levels, so that the halves sit at different currents
BIAS = """
vinp inp 0 0.85
vinn inn 0 0.75
voutp outp 0 3.3
voutn outn 0 3.3
vcgp cgp 0 2.31
vcgn cgn 0 2.31
vvss vss 0 0
"""

SOURCES = ["vinp", "vinn", "voutp", "voutn", "vcgp", "vcgn", "vvss"]
RESULT = re.compile(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$")
PARAMETER = re.compile(r"(\w+)=")


def stand_ins(*texts):
    """Subcircuits in place of the kit's devices, with every parameter that the instances pass."""
    models = {}
    for text in texts:
        for line in text.splitlines():
            fields = line.split()
            if not fields or not fields[0].upper().startswith("X"):
                continue
            pins = [f for f in fields[1:] if "=" not in f]
            model = pins.pop()
            names = models.setdefault(model, (len(pins), set()))[1]
            names.update(PARAMETER.findall(" ".join(fields[1:])))
    lines = [".model stand_in_n nmos level=1 vto=0.45 kp=200u lambda=0.05",
             ".model stand_in_hv nmos level=1 vto=0.7 kp=50u lambda=0.02"]
    for model, (count, names) in sorted(models.items()):
        params = " ".join(f"{name}=1" for name in sorted(names))
        pins = " ".join(f"p{i}" for i in range(count))
        lines.append(f".subckt {model} {pins} {params}")
        if "fet" in model:
            kind = "stand_in_hv" if "g5v0d10v5" in model else "stand_in_n"
            lines.append(f"m1 p0 p1 p2 p3 {kind} w={{w*1e-6}} l={{l*1e-6}}")
        elif "res" in model:
            lines.append("r1 p0 p1 {320*l}")
        elif "cap" in model:
            lines.append("c1 p0 p1 {2e-15*w*l}")
        else:
            raise RuntimeError(f"no stand-in for the model {model}")
        lines.append(".ends")
    return "\n".join(lines)


def deck(netlist, probes, models):
    traps = "".join(f"vtrap{i} trap{i} 0 0\n" for i in range(8))
    saves = " ".join([f"v({probe})" for probe in probes] + [f"i({source})" for source in SOURCES])
    return f"""pa_array operating point
{models}
.include {netlist}
.temp 27
x1 inp inn outp outn cgp cgn trap0 trap1 trap2 trap3 trap4 trap5 trap6 trap7 vss pa_array
{BIAS}{traps}
.control
set num_threads=1
set numdgt=12
op
print {saves}
.endc
.end
"""


def operating_point(netlist, probes, models, folder):
    path = Path(folder) / (Path(netlist).stem + ".op.spice")
    path.write_text(deck(Path(netlist).resolve(), probes, models))
    run = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True)
    if run.returncode != 0:
        raise RuntimeError(f"ngspice failed on {netlist}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    values = {}
    for line in run.stdout.splitlines():
        match = RESULT.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    expected = [f"v({probe})" for probe in probes] + [f"i({source})" for source in SOURCES]
    missing = [name for name in expected if name not in values]
    if missing:
        raise RuntimeError(f"ngspice printed no value for {', '.join(missing)} on {netlist}")
    return {name: values[name] for name in expected}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 layout/dc_check.py EXTRACTED MERGED", file=sys.stderr)
        return 2
    fingers, merged = argv
    probes = [f"x1.xcell{i}_mid" for i in range(8)]
    with tempfile.TemporaryDirectory(dir="build") as folder:
        try:
            models = stand_ins(Path(fingers).read_text(), Path(merged).read_text())
            reference = operating_point(fingers, probes, models, folder)
            result = operating_point(merged, probes, models, folder)
        except (OSError, RuntimeError) as error:
            print(f"dc check: {error}", file=sys.stderr)
            return 1

    failures = 0
    for name, expected in reference.items():
        value = result[name]
        if name.startswith("v("):
            good = abs(value - expected) <= VOLTAGE_TOLERANCE
        else:
            good = abs(value - expected) <= max(CURRENT_TOLERANCE * abs(expected), CURRENT_FLOOR)
        failures += not good
        print(f"{'ok  ' if good else 'FAIL'} {name:20s} fingers {expected: .6e}  merged {value: .6e}")
    if failures:
        print(f"dc check: {failures} values differ beyond 1 uV or 1 ppm", file=sys.stderr)
        return 1
    print("dc check: merged and per-finger netlists agree within 1 uV and 1 ppm")
    return 0


if __name__ == "__main__":
    sys.exit(main())

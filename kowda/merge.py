"""Merge the per-finger MOSFETs of a flat Magic extraction back into multi-finger devices."""

import re
import sys
from pathlib import Path

MOS_MODEL = re.compile(r"_[np]fet_")
SUMMED = ("w", "ad", "as", "pd", "ps")


class MergeError(ValueError):
    pass


def _logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise MergeError(f"line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def _parameters(number, fields):
    params = {}
    for field in fields:
        key, sep, value = field.partition("=")
        if not sep or not key or not value:
            raise MergeError(f"line {number}: '{field}' is not a key=value parameter")
        try:
            params[key.lower()] = float(value)
        except ValueError:
            raise MergeError(f"line {number}: '{field}' has no numeric value") from None
    return params


def _number(value):
    return f"{value:.6g}"


def _device_name(drain, gate, source, taken):
    """X followed by the device's drain, gate and source nets, so that a bench can probe it by name."""
    base = "X" + "_".join(re.sub(r"[^A-Za-z0-9]", "_", net) for net in (drain, gate, source))
    name = base
    count = 1
    while name.lower() in taken:
        count += 1
        name = f"{base}_{count}"
    taken.add(name.lower())
    return name


def merge(text):
    """Return the netlist with parallel fingers merged, and the count of fingers and devices."""
    lines = _logical_lines(text)
    if not any(line.lower().startswith(".subckt") for _, line in lines):
        raise MergeError("no .subckt line")
    if not any(line.lower().startswith(".ends") for _, line in lines):
        raise MergeError("no .ends line")

    output = []
    groups = {}
    fingers = 0
    for number, line in lines:
        fields = line.split()
        if not fields or line.startswith("*") or line.startswith("."):
            output.append(line)
            continue
        kind = fields[0][0].upper()
        if kind not in "XCRD":
            raise MergeError(f"line {number}: unexpected element '{fields[0]}'")
        if kind != "X" or len(fields) < 6 or not MOS_MODEL.search(fields[5]):
            if kind == "X" and len(fields) < 3:
                raise MergeError(f"line {number}: '{line}' has too few fields")
            output.append(line)
            continue

        # one finger
        drain, gate, source, bulk, model = fields[1:6]
        params = _parameters(number, fields[6:])
        for key in ("w", "l"):
            if key not in params:
                raise MergeError(f"line {number}: {fields[0]} has no {key}")
        nf = params.pop("nf", 1.0)
        fixed = tuple(sorted((k, v) for k, v in params.items() if k not in SUMMED))
        key = (model, gate, bulk, frozenset((drain, source)), fixed)
        group = groups.get(key)
        if group is None:
            group = {"model": model, "gate": gate, "bulk": bulk, "order": (drain, source),
                     "fixed": dict(fixed), "w": 0.0, "nf": 0.0, "area": {}, "perimeter": {}}
            groups[key] = group
            output.append(group)
        group["w"] += params["w"]
        group["nf"] += nf
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][net] = group["area"].get(net, 0.0) + params.get(area, 0.0)
            group["perimeter"][net] = group["perimeter"].get(net, 0.0) + params.get(perimeter, 0.0)
        fingers += 1

    text_out = []
    taken = set()
    for item in output:
        if isinstance(item, str):
            text_out.append(item)
            continue

        # the drain is the side with less junction, as in a finger layout with sources at both ends
        first, second = item["order"]
        if item["area"].get(second, 0.0) < item["area"].get(first, 0.0):
            first, second = second, first
        drain_area = item["area"].get(first, 0.0)
        drain_perimeter = item["perimeter"].get(first, 0.0)
        if first == second:
            source_area, source_perimeter = 0.0, 0.0
        else:
            source_area, source_perimeter = item["area"][second], item["perimeter"][second]
        params = [f"w={_number(item['w'])}", f"nf={int(round(item['nf']))}"]
        params += [f"{k}={_number(v)}" for k, v in item["fixed"].items()]
        params += [f"ad={_number(drain_area)}", f"as={_number(source_area)}",
                   f"pd={_number(drain_perimeter)}", f"ps={_number(source_perimeter)}"]
        name = _device_name(first, item["gate"], second, taken)
        text_out.append(" ".join([name, first, item["gate"], second, item["bulk"], item["model"]] + params))
    return "\n".join(text_out) + "\n", fingers, len(groups)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m kowda.merge EXTRACTED MERGED", file=sys.stderr)
        return 2
    source, target = Path(argv[0]), Path(argv[1])
    try:
        text = source.read_text()
    except OSError as error:
        print(f"merge: cannot read {source}: {error.strerror}", file=sys.stderr)
        return 1
    try:
        merged, fingers, devices = merge(text)
    except MergeError as error:
        print(f"merge: {source}: {error}", file=sys.stderr)
        return 1
    if fingers == 0:
        print(f"merge: {source} holds no MOSFET", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* generated by kowda.merge from {source}, do not edit\n" + merged)
    print(f"merge: {fingers} fingers into {devices} devices, written to {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

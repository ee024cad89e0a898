import re
import sys
from pathlib import Path

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?", text.lower())
    if not match:
        raise NetlistError(f"{text} is not a number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def transistor(line):
    """(name, drain, gate, source, bulk, model, parameters) of a kit MOS instance, else None."""
    words = line.split()
    if len(words) < 6 or words[0][0] not in "xX" or not re.search(r"__[np]fet_", words[5]):
        return None
    parameters = {}
    for word in words[6:]:
        key, sign, value = word.partition("=")
        if not sign:
            raise NetlistError(f"unreadable parameter {word!r} in: {line}")
        parameters[key.lower()] = number(value)
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"no {key} in: {line}")
    return words[0], *words[1:6], parameters


def merge(text):
    out, groups = [], {}
    order = []

    def flush():
        for key in order:
            name, drain, gate, source, bulk, model, fingers = groups[key]
            total = {side: 0.0 for side in ("ad", "as", "pd", "ps")}
            for flipped, parameters in fingers:
                for area, other in (("ad", "as"), ("pd", "ps")):
                    total[area] += parameters.get(other if flipped else area, 0.0)
                    total[other] += parameters.get(area if flipped else other, 0.0)
            width = sum(parameters["w"] for _, parameters in fingers)
            length = fingers[0][1]["l"]
            out.append(f"{name} {drain} {gate} {source} {bulk} {model} ad={total['ad']:.6g} pd={total['pd']:.6g} "
                       f"as={total['as']:.6g} ps={total['ps']:.6g} w={width:.6g} l={length:.6g} nf={len(fingers)}")
        groups.clear()
        order.clear()

    subcircuits = 0
    for line in logical_lines(text):
        lower = line.strip().lower()
        if lower.startswith(".subckt"):
            subcircuits += 1
        if lower.startswith(".ends"):
            flush()
        found = transistor(line)
        if found is None:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, parameters = found
        if parameters.get("nf", 1) != 1 or parameters.get("m", 1) != 1 or parameters.get("mult", 1) != 1:
            raise NetlistError(f"a device is already multiplied: {line}")
        key = (model, gate, bulk, frozenset((drain, source)), parameters["l"], parameters["w"])
        if key not in groups:
            groups[key] = (name, drain, gate, source, bulk, model, [])
            order.append(key)
        groups[key][6].append((drain != groups[key][1], parameters))
    if subcircuits == 0:
        raise NetlistError("no .subckt in the netlist")
    flush()
    return "\n".join(out) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: merge_fingers.py EXTRACTED MERGED", file=sys.stderr)
        return 2
    source, target = map(Path, argv)
    try:
        if not source.is_file():
            raise NetlistError(f"{source}: no such file")
        merged = merge(source.read_text())
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(merged)
    return 0


if __name__ == "__main__":
    sys.exit(main())

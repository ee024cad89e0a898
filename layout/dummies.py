import re
import sys
from collections import Counter
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from merge_fingers import NetlistError, logical_lines, number  # noqa: E402


def parameters(text):
    """key=value pairs; quoted expressions are kept as text."""
    found = {}
    for key, value in re.findall(r"(\w+)\s*=\s*('[^']*'|\"[^\"]*\"|\S+)", text):
        found[key.lower()] = value
    return found


# lvs drops shorted dummies, so their count is compared here: a mos with drain, gate and
# source on one net, or a capacitor with both plates on one, counted in fingers
def dummies(text):
    """Counter of dummy fingers: (kind, model, net, bulk, l, w a finger) -> fingers."""
    count = Counter()
    subcircuits = 0
    for line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            subcircuits += 1
        if words[0][0] not in "xX":
            continue
        kind = None
        if len(words) >= 6 and re.search(r"__[np]fet_", words[5]):
            kind, nets, model, rest = "mos", words[1:5], words[5], " ".join(words[6:])
            shorted = nets[0] == nets[1] == nets[2]
        elif len(words) >= 4 and "__cap_mim" in words[3]:
            kind, nets, model, rest = "cap", words[1:3], words[3], " ".join(words[4:])
            shorted = nets[0] == nets[1]
        if kind is None or not shorted:
            continue
        p = parameters(rest)
        for key in ("w", "l"):
            if key not in p:
                raise NetlistError(f"no {key} in: {line}")
        fingers = 1.0
        for key in ("nf", "m", "mult"):
            if key in p:
                fingers *= number(p[key])
        nf = number(p["nf"]) if "nf" in p else 1.0
        width = number(p["w"]) / (nf if kind == "mos" else 1.0)
        bulk = nets[3] if kind == "mos" else ""
        count[(kind, model, nets[0], bulk, round(number(p["l"]), 4), round(width, 4))] += round(fingers)
    if subcircuits == 0:
        raise NetlistError("no .subckt in the netlist")
    return count


def compare(schematic, extracted):
    """Lines naming each group whose count differs; none when they agree."""
    a, b = dummies(schematic), dummies(extracted)
    out = []
    for key in sorted(set(a) | set(b)):
        if a[key] != b[key]:
            kind, model, net, bulk, length, width = key
            out.append(f"{model} on {net} (bulk {bulk or '-'}, l {length}, w {width}): "
                       f"{a[key]} in the schematic, {b[key]} drawn")
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: dummies.py SCHEMATIC EXTRACTED", file=sys.stderr)
        return 2
    try:
        texts = []
        for path in map(Path, argv):
            if not path.is_file():
                raise NetlistError(f"{path}: no such file")
            texts.append(path.read_text())
        differ = compare(*texts)
        total = sum(dummies(texts[1]).values())
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for line in differ:
        print(f"dummies differ: {line}", file=sys.stderr)
    if differ:
        return 1
    print(f"{argv[1]}: {total} dummies, as in the schematic")
    return 0


if __name__ == "__main__":
    sys.exit(main())

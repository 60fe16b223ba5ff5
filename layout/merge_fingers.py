import re
import sys
from collections import OrderedDict

# Magic writes one MOS for every finger of a PCell, which makes the extracted core four times slower
# in a transient. Fingers that share model, length, gate, bulk and both diffusion nets become one
# device again, with their widths, areas and perimeters summed.

UNITS = {"p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
MOS = re.compile(r"^(x\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_\w+)\s+(.*)$", re.I)


def value(text):
    return float(text[:-1]) * UNITS[text[-1]] if text[-1] in UNITS else float(text)


def merge(lines):
    groups = OrderedDict()
    kept = []
    for line in lines:
        match = MOS.match(line)
        if not match:
            kept.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        parameters = dict(word.split("=", 1) for word in rest.split())
        key = (model, gate, bulk, frozenset((drain, source)), parameters["l"])
        groups.setdefault(key, []).append((drain, source, parameters))

    devices = []
    for index, ((model, gate, bulk, _, length), fingers) in enumerate(groups.items()):
        drain, source = fingers[0][0], fingers[0][1]
        total = dict.fromkeys(("w", "ad", "as", "pd", "ps"), 0.0)
        for finger_drain, _, parameters in fingers:
            same = finger_drain == drain
            total["w"] += value(parameters["w"])
            total["ad" if same else "as"] += value(parameters["ad"])
            total["as" if same else "ad"] += value(parameters["as"])
            total["pd" if same else "ps"] += value(parameters["pd"])
            total["ps" if same else "pd"] += value(parameters["ps"])
        others = " ".join(f"{k}={v}" for k, v in fingers[0][2].items() if k not in total and k not in ("l", "ng"))
        devices.append(f"XM{index} {drain} {gate} {source} {bulk} {model} w={total['w'] * 1e6:.6g}u l={length} "
                       f"ng={len(fingers)} ad={total['ad'] * 1e12:.6g}p as={total['as'] * 1e12:.6g}p "
                       f"pd={total['pd'] * 1e6:.6g}u ps={total['ps'] * 1e6:.6g}u {others}".rstrip())
    header = next(i for i, line in enumerate(kept) if line.lower().startswith(".subckt"))
    return kept[:header + 1] + devices + kept[header + 1:]


def main(source, target):
    with open(source) as handle:
        lines = handle.read().splitlines()
    with open(target, "w") as handle:
        handle.write("\n".join(merge(lines)) + "\n")


if __name__ == "__main__":
    main(*sys.argv[1:3])

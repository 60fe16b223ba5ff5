import re
import sys
from collections import OrderedDict

# RF NETS AND BUDGETS (fF)
RF_NETS = OrderedDict([
    ("CP", ("CP", 8.0)),
    ("CN", ("CN", 8.0)),
    ("E", ("xdiv_e", 10.0)),
    ("INJ", ("inj", 8.0)),
    ("DUM", ("dum", 8.0)),
    ("xcp", ("xinj_cp", 8.0)),
    ("xcn", ("xinj_cn", 8.0)),
    ("SP", ("SP", None)),
    ("SN", ("SN", None)),
    ("BP", ("xinj_bp", None)),
    ("BN", ("xinj_bn", None)),
    ("DC", ("xdiv_dc", None)),
])

UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([afpnum]?)f?$", re.I)


class WiringError(Exception):
    pass


def farads(text):
    match = NUMBER.match(text)
    if not match:
        raise WiringError(f"not a capacitance: {text}")
    return float(match.group(1)) * UNITS.get(match.group(2).lower(), 1.0)


def read(path):
    """Wiring capacitance of every net in an extracted netlist, in F, summed over its capacitors."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WiringError(f"cannot read {path}: {error}") from error

    starts = [line for line in lines if line.lower().startswith(".subckt")]
    ends = [line for line in lines if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1:
        raise WiringError(f"{path} does not hold exactly one subcircuit")

    totals = {}
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words or not words[0].lower().startswith("c"):
            continue
        if len(words) != 4:
            raise WiringError(f"{path}:{number}: capacitor line not understood: {line}")
        value = farads(words[3])
        for net in words[1:3]:
            totals[net.lower()] = totals.get(net.lower(), 0.0) + value
    if not totals:
        raise WiringError(f"{path} holds no wiring capacitance")
    return totals


def table(totals):
    rows = []
    for label, (net, budget) in RF_NETS.items():
        if net.lower() not in totals:
            raise WiringError(f"no wiring capacitance on {net}")
        rows.append((label, totals[net.lower()] * 1e15, budget))
    return rows


def main(path):
    try:
        rows = table(read(path))
    except WiringError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    print(f"{'Net':<6}{'Wiring (fF)':>12}{'Budget (fF)':>13}")
    for label, value, budget in rows:
        limit = f"{budget:.0f}" if budget else ""
        flag = "  over" if budget and value > budget else ""
        print(f"{label:<6}{value:>12.2f}{limit:>13}{flag}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))

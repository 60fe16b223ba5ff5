import argparse
import re
import sys
from collections import defaultdict
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone

import orpid_bench as bench
import sweep
from lockrange import edge

# The model's edges against the transistors' at the slow corners, both on the extracted core
CORNERS = {
    "slow_hot": ("ss", 1.62, 125.0),
    "slow_cold": ("ss", 1.62, -40.0),
}
STARTS = {"low": (74e9, 64e9), "high": (83e9, 95e9)}  # locked start, first unlocked guess
AGREEMENT = 3.0  # percent
RF_NETS = ["CP", "CN", "xdiv_e", "inj", "dum", "xinj_cp", "xinj_cn"]
WIRE = re.compile(r"^Cw\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
TABLE = bench.ROOT / "doc" / "model_check.rst"


def model_edges(name, jobs):
    process, vdd, temp = CORNERS[name]
    arguments = ["--process", process, "--vdd", str(vdd), "--temp", str(temp),
                 "--no-transistor-point", "--powers", "0", "--jobs", str(jobs)]
    code, figures, log = sweep.run(f"model_check_{name}", ["benches/model.py", *arguments])
    if code != 0 or "lock_high_ghz" not in figures:
        return None, f"the model bench exited {code}, see build/sweep/{log}"
    return figures, ""


def transistor_edge(name, side):
    """(edge in GHz or None, note) from the lock-range bisection on one side."""
    process, vdd, temp = CORNERS[name]
    corner = bench.Corner(process, vdd, temp)
    inside, outside = STARTS[side]
    try:
        return edge(corner, inside, outside) / 1e9, ""
    except bench.BenchError as error:
        return None, str(error)


def wiring(text):
    """{net: total wiring capacitance (F)} from the extraction's Cw lines."""
    total = defaultdict(float)
    for line in text.splitlines():
        match = WIRE.match(line)
        if match:
            value = float(match.group(3))
            total[match.group(1)] += value
            total[match.group(2)] += value
    return total


def error_percent(model, transistor):
    if model is None or transistor is None:
        return None
    return 100.0 * (model - transistor) / transistor


def rows_for(name, model, transistors):
    """Table rows for one corner: (corner, side, model GHz, transistor GHz, error %, note)."""
    figures, model_note = model
    rows = []
    for side, key in (("low", "lock_low_ghz"), ("high", "lock_high_ghz")):
        value = figures[key] if figures else None
        found, note = transistors[side]
        rows.append((name, side, value, found, error_percent(value, found), "; ".join(filter(None, (model_note, note)))))
    return rows


def cell(value, digits=2):
    return "" if value is None else f"{value:.{digits}f}"


def page(rows, parameters, started, wires):
    lines = [
        "Model against transistors at the slow corners",
        "=============================================",
        "",
        f"This page is written by ``make model-check`` (benches/model_check.py). Run of {started:%Y-%m-%d %H:%M} UTC",
        "on the extracted core netlist that the benches read, build/extracted/orpid_core.merged.spice. The model",
        "bench runs at 0 dBm with K measured at each corner and its edges are bisected to 0.02 GHz. The transistor",
        "edges come from the lock-range bisection (lockrange) to 0.5 GHz, started from a locked run at 74 and",
        f"83 GHz. The model agrees where it is within {AGREEMENT:g}%.",
        "",
        "Wiring on the RF nets of that netlist (fF): "
        + ", ".join(f"{net} {wires[net] * 1e15:.1f}" for net in RF_NETS) + ".",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Edge",
        "     - Model (GHz)",
        "     - Transistors (GHz)",
        "     - Model error (%)",
        "     - Note",
    ]
    for name, side, model, transistor, error, note in rows:
        lines += [f"   * - {name}", f"     - {side}", f"     - {cell(model)}", f"     - {cell(transistor)}",
                  f"     - {cell(error, 1)}", f"     - {note}"]
    lines += ["", "Model parameters at 0 dBm per corner: K at 74, 78.5 and 83 GHz and twice the free-running frequency.", ""]
    for name, figures in parameters.items():
        if figures:
            lines.append(f"- {name}: K {figures['k_74']:.3f}, {figures['k_78p5']:.3f}, {figures['k_83']:.3f}, "
                         f"{figures['f2_free_ghz']:.2f} GHz")
        else:
            lines.append(f"- {name}: no figures, the model bench failed")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=1, help="model bench ngspice jobs; each edge search runs one more")
    args = parser.parse_args()
    sweep.OUT.mkdir(parents=True, exist_ok=True)
    started = datetime.now(timezone.utc)
    if not bench.EXTRACTED_CORE.exists():
        raise SystemExit(f"no {bench.EXTRACTED_CORE.relative_to(bench.ROOT)}: run make pex first")
    wires = wiring(bench.EXTRACTED_CORE.read_text())

    # Both edge searches of a corner and its model bench run at once, one corner after the other.
    rows, parameters = [], {}
    for name in CORNERS:
        with ThreadPoolExecutor(3) as pool:
            model = pool.submit(model_edges, name, args.jobs)
            sides = {side: pool.submit(transistor_edge, name, side) for side in STARTS}
            transistors = {side: future.result() for side, future in sides.items()}
            model = model.result()
        parameters[name] = model[0]
        rows += rows_for(name, model, transistors)

    TABLE.write_text(page(rows, parameters, started, wires))
    for row in rows:
        print(f"# {row[0]} {row[1]}: model {cell(row[2])}, transistors {cell(row[3])}, error {cell(row[4], 1)}% {row[5]}",
              file=sys.stderr)
    missing = sum(row[2] is None or row[3] is None for row in rows)
    print(f"{len(rows)} edges, {missing} without a figure; table in {TABLE.relative_to(bench.ROOT)}")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())

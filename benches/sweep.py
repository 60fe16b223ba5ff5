import argparse
import csv
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone

import orpid_bench as bench
from measure.model import ModelError, read_sweep

# The signed corners, on the extracted core
CORNERS = {
    "tt": ["--process", "tt", "--vdd", "1.8", "--temp", "27"],
    "slow_hot": ["--process", "ss", "--vdd", "1.62", "--temp", "125"],
    "slow_cold": ["--process", "ss", "--vdd", "1.62", "--temp", "-40"],
    "fast_cold": ["--process", "ff", "--vdd", "1.98", "--temp", "-40"],
}
POWERS = [-12.0, -9.0, -6.0, -3.0, 0.0, 3.0]
TRANSISTOR_POWERS = [-6.0, -3.0, 0.0]
OUT = bench.ROOT / "build" / "sweep"
TABLE = bench.ROOT / "doc" / "sweep.rst"


def run(name, command):
    """Run one bench as its own process; return (exit code, figures, log name)."""
    log = OUT / f"{name}.log"
    result = subprocess.run([sys.executable, *command], capture_output=True, text=True, cwd=bench.ROOT)
    log.write_text(result.stdout + result.stderr)
    figures = {}
    for line in result.stdout.splitlines():
        words = line.split(" = ")
        if len(words) == 2:
            figures[words[0]] = float(words[1])
    return result.returncode, figures, log.name


def model_corner(corner):
    arguments = CORNERS[corner] + ["--no-transistor-point", "--powers", *map(str, POWERS)]
    code, figures, log = run(f"model_{corner}", ["benches/model.py", *arguments])
    process, vdd, temp = (CORNERS[corner][i] for i in (1, 3, 5))
    folder = bench.Corner(process, float(vdd), float(temp)).dir / "model"
    rows = []
    try:
        if code != 0:
            raise ModelError(f"the model bench exited {code}, see build/sweep/{log}")
        sweep = read_sweep((folder / "model.log").read_text())
        for power in POWERS:
            edges = sweep.edges.get(power)
            rows.append((corner, power, "model", *(edges if edges else ("no lock", "no lock")), ""))
    except (ModelError, OSError) as error:
        rows += [(corner, power, "model", "", "", f"failed: {error}") for power in POWERS]
    return rows, figures


def transistor_edges(power):
    arguments = CORNERS["tt"] + ["--power", str(power)]
    code, figures, log = run(f"lockrange_tt_{power:g}dBm", ["benches/lockrange.py", *arguments])
    if code != 0 or "f_low_ghz" not in figures:
        return ("tt", power, "extracted", "", "", f"failed: exit {code}, see build/sweep/{log}")
    return ("tt", power, "extracted", figures["f_low_ghz"], figures["f_high_ghz"], "")


def cell(value):
    return f"{value:.2f}" if isinstance(value, float) else str(value)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=4, help="benches at once; each runs two ngspice jobs")
    args = parser.parse_args()
    OUT.mkdir(parents=True, exist_ok=True)
    started = datetime.now(timezone.utc)

    with ThreadPoolExecutor(args.jobs) as pool:
        models = list(pool.map(model_corner, CORNERS))
        transistors = list(pool.map(transistor_edges, TRANSISTOR_POWERS))
    rows = [row for found, _ in models for row in found] + transistors

    with open(OUT / "sweep.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "power_dbm", "source", "low_ghz", "high_ghz", "note"])
        writer.writerows(rows)

    ratio = {corner: figures for corner, (_, figures) in zip(CORNERS, models)}
    lines = [
        "Lock range against input power",
        "==============================",
        "",
        f"This page is written by ``make sweep`` (benches/sweep.py). Run of {started:%Y-%m-%d %H:%M} UTC",
        "on the extracted core, with K measured at every power and corner. Model edges are bisected to",
        "0.02 GHz, transistor edges (lockrange) to 0.5 GHz.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Input power (dBm)",
        "     - Source",
        "     - Lower edge (GHz)",
        "     - Upper edge (GHz)",
        "     - Note",
    ]
    for row in rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell(value)}" for value in row[1:]]
    lines += ["", "Per corner, at 0 dBm: K at 74, 78.5 and 83 GHz, pushing and the free-running frequency.", ""]
    for corner, figures in ratio.items():
        if "k_74" in figures:
            lines.append(f"- {corner}: K {figures['k_74']:.3f}, {figures['k_78p5']:.3f}, {figures['k_83']:.3f}; "
                         f"pushing {figures['pushing_mhz_per_v']:.0f} MHz/V; twice the free-running frequency "
                         f"{figures['f2_free_ghz']:.2f} GHz")
        else:
            lines.append(f"- {corner}: no figures, the model bench failed")
    TABLE.write_text("\n".join(lines) + "\n")
    failed = [row for row in rows if row[5].startswith("failed")]
    print(f"{len(rows)} rows, {len(failed)} failed; table in {TABLE.relative_to(bench.ROOT)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

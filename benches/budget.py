import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone

import orpid_bench as bench
import sweep

# One condition moved at a time from tt, 1.8 V, 27 C; ss and ff carry their passives' corners.
CASES = {
    "typical": ["--process", "tt", "--vdd", "1.8", "--temp", "27"],
    "process ss": ["--process", "ss", "--vdd", "1.8", "--temp", "27"],
    "process ff": ["--process", "ff", "--vdd", "1.8", "--temp", "27"],
    "temperature -40 C": ["--process", "tt", "--vdd", "1.8", "--temp", "-40"],
    "temperature 125 C": ["--process", "tt", "--vdd", "1.8", "--temp", "125"],
    "supply 1.62 V": ["--process", "tt", "--vdd", "1.62", "--temp", "27"],
    "supply 1.98 V": ["--process", "tt", "--vdd", "1.98", "--temp", "27"],
    "schematic core": ["--process", "tt", "--vdd", "1.8", "--temp", "27"],
}
TABLE = bench.ROOT / "doc" / "budget.rst"


def model_case(name):
    arguments = CASES[name] + ["--no-transistor-point", "--powers", "0"]
    if name == "schematic core":
        arguments.append("--schematic")
    code, figures, log = sweep.run("budget_" + name.replace(" ", "_"), ["benches/model.py", *arguments])
    if code != 0 or "lock_low_ghz" not in figures:
        return name, None, f"failed: exit {code}, see build/sweep/{log}"
    return name, figures, ""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    sweep.OUT.mkdir(parents=True, exist_ok=True)
    started = datetime.now(timezone.utc)
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(model_case, CASES))

    lines = [
        "Lock-margin terms on the model",
        "==============================",
        "",
        f"This page is written by ``make budget`` (benches/budget.py). Run of {started:%Y-%m-%d %H:%M} UTC,",
        "model bench at 0 dBm with K measured at each condition, on the extracted core unless named.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Condition",
        "     - Lower edge (GHz)",
        "     - Upper edge (GHz)",
        "     - Margin to 74 GHz",
        "     - Margin to 83 GHz",
        "     - Pushing (MHz/V)",
        "     - Note",
    ]
    for name, figures, note in results:
        lines.append(f"   * - {name}")
        if figures:
            low, high = figures["lock_low_ghz"], figures["lock_high_ghz"]
            lines += [f"     - {low:.2f}", f"     - {high:.2f}", f"     - {74 - low:.2f}", f"     - {high - 83:.2f}",
                      f"     - {figures['pushing_mhz_per_v']:.0f}", "     - "]
        else:
            lines += ["     - "] * 5 + [f"     - {note}"]
    TABLE.write_text("\n".join(lines) + "\n")
    failed = sum(figures is None for _, figures, _ in results)
    print(f"{len(results)} cases, {failed} failed; table in {TABLE.relative_to(bench.ROOT)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

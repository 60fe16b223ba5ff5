import argparse
import sys
from concurrent.futures import ThreadPoolExecutor

import orpid_bench as bench
from measure.lock import judge_lock
from measure.tank import injection_ratio
from measure.wave import read_wave

# The core locks within 3 ns of a 0 dBm input from its seeded noise, so K is read on the last 2 ns
# of a 6 ns run.
STOP = 6e-9
WINDOW = (4e-9, 6e-9)
POINTS = {"k_74": 74e9, "k_78p5": 78.5e9, "k_83": 83e9}
TAIL = "x1.xcore.xdiv.xqt"


def injection_point(corner, fin, amplitude=bench.SOURCE_AMPLITUDE):
    """K at one input frequency, and whether the core held lock while it was read."""
    folder = corner.dir / f"injection_{fin / 1e9:g}GHz"
    tail, probes = bench.collector_current(corner, TAIL)
    control = [
        "save inp inn x1.cp x1.cn outp outn " + " ".join(probes),
        f"tran {bench.STEP} {STOP} 0 {bench.STEP}",
        "let vin = v(inp)-v(inn)",
        "let vcore = v(x1.cp)-v(x1.cn)",
        "let vout = v(outp)-v(outn)",
        f"let itail = {tail}",
        "wrdata wave.txt vin vout vcore itail",
    ]
    bench.run(folder, bench.deck(corner, bench.testbench(corner, fin, amplitude), control))
    time, vin, vout, vcore, tail = read_wave(folder / "wave.txt", ("vin", "vout", "vcore", "itail"), t_end=STOP)
    lock = judge_lock(time, vin, vout, vcore, fin, *WINDOW)
    return injection_ratio(time, tail, fin, *WINDOW), lock.locked


def injection_ratios(corner, jobs=2):
    """{name: K} at the three band points, 0 dBm."""
    with ThreadPoolExecutor(jobs) as pool:
        results = dict(zip(POINTS, pool.map(lambda fin: injection_point(corner, fin), POINTS.values())))
    for name, (ratio, locked) in results.items():
        print(f"# {name}: K {ratio:.3f}, locked {int(locked)}", file=sys.stderr)
    return {name: ratio for name, (ratio, _) in results.items()}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2)
    arguments, corner = bench.corner_from_arguments(parser)
    bench.report(injection_ratios(corner, arguments.jobs))


if __name__ == "__main__":
    main()

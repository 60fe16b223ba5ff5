import argparse
import sys
from concurrent.futures import ThreadPoolExecutor

import orpid_bench as bench
from lockpts import lock_point

RESOLUTION = 0.5e9
LIMIT = 12e9  # widest step outward before the search gives up


def edge(corner, inside, outside, power_dbm=0.0):
    """Bisect between a locked input and an unlocked one; return the locked end."""
    direction = 1 if outside > inside else -1
    if not lock_point(corner, inside, power_dbm)["locked"]:
        raise bench.BenchError(f"no lock at {inside / 1e9:g} GHz, so the edge search has no start")
    while lock_point(corner, outside, power_dbm)["locked"]:
        inside, outside = outside, outside + direction * 4e9
        if abs(outside - inside) > LIMIT or not 40e9 < outside < 130e9:
            raise bench.BenchError(f"still locked at {inside / 1e9:g} GHz")
    while abs(outside - inside) > RESOLUTION:
        middle = (inside + outside) / 2
        if lock_point(corner, middle, power_dbm)["locked"]:
            inside = middle
        else:
            outside = middle
        print(f"# edge between {inside / 1e9:g} and {outside / 1e9:g} GHz", file=sys.stderr)
    return inside


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--power", type=float, default=0.0, help="available input power (dBm)")
    args, corner = bench.corner_from_arguments(parser)

    # Brackets start near the expected edges, so few runs are spent far away.
    with ThreadPoolExecutor(2) as pool:
        low = pool.submit(edge, corner, 74e9, 64e9, args.power)
        high = pool.submit(edge, corner, 83e9, 95e9, args.power)
        figures = {"f_low_ghz": low.result() / 1e9, "f_high_ghz": high.result() / 1e9}
    bench.report(figures)


if __name__ == "__main__":
    main()

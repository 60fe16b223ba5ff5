import argparse
import sys

import orpid_bench as bench
from measure.lock import judge_lock
from measure.spur import measure_spur, spur_window

SETTLE = 10e-9


def supply(vdd):
    # 50 mV peak-to-peak, 100 MHz square wave with 200 ps edges, through 0.5 ohm in the bench
    return f"pulse({vdd - 0.025} {vdd + 0.025} 2.5n 200p 200p 4.8n 10n)"


def ripple_point(corner, fin):
    folder = corner.dir / f"ripple_{fin / 1e9:g}GHz"
    wave = "wave.txt"

    # Three ripple periods after settling where the carrier falls on a whole bin, else more
    stop = SETTLE + spur_window(fin / 2)
    body = bench.testbench(corner, fin, supply=supply(corner.vdd))
    log = bench.run(folder, bench.deck(corner, body, bench.transient_control(corner, stop, wave)))
    extremes = bench.vce_extremes(log, bench.npn_devices(corner))
    time, vin, vout, vcore = bench.read(folder / wave, stop)
    lock = judge_lock(time, vin, vout, vcore, fin, SETTLE, stop)
    spur = measure_spur(time, vout, fin / 2, SETTLE, stop)
    print(f"# {fin / 1e9:g} GHz: locked {int(lock.locked)}, drift {lock.drift_deg:.2f} deg, slips {lock.slips}, "
          f"spur lower {spur.lower_dbc:.1f} dBc, upper {spur.upper_dbc:.1f} dBc", file=sys.stderr)
    return lock.locked, spur.spur_dbc, extremes


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--fin", type=float, nargs="*", default=[76e9, 81e9])
    args, corner = bench.corner_from_arguments(parser)

    points = [ripple_point(corner, fin) for fin in args.fin]
    extremes = bench.merge_extremes(found for _, _, found in points)
    figures = {
        "spur_dbc": max(spur for _, spur, _ in points),
        "points_held": sum(locked for locked, _, _ in points),
        "vce_max_v": max(high for high, _ in extremes.values()),
    }
    figures.update(bench.tail_figures(extremes))
    bench.report(figures)


if __name__ == "__main__":
    main()

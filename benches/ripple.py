import argparse
import sys

import orpid_bench as bench
from measure.lock import judge_lock
from measure.spur import measure_spur, spur_window

SETTLE = 10e-9
RIPPLE = 0.05  # V peak-to-peak


def ripple_point(corner, fin):
    folder = corner.dir / f"ripple_{fin / 1e9:g}GHz"
    wave = "wave.txt"

    # Three ripple periods after settling where the carrier falls on a whole bin, else more
    stop = SETTLE + spur_window(fin / 2)
    # 50 mV peak-to-peak, 100 MHz square wave with 200 ps edges, through 0.5 ohm
    parameters = {"fin": fin, "supply_mode": bench.SUPPLY_MODES["source"], "ripple": RIPPLE}
    control = bench.transient_control(corner, stop, wave)
    log = bench.run(folder, bench.deck(corner, f"ripple, {fin / 1e9:g} GHz at 0 dBm", control, parameters))
    devices = bench.npn_devices(corner)
    extremes = bench.vce_extremes(log, devices)
    time, vin, vout, vcore = bench.read(folder / wave, stop)
    lock = judge_lock(time, vin, vout, vcore, fin, SETTLE, stop)
    spur = measure_spur(time, vout, fin / 2, SETTLE, stop)
    print(f"# {fin / 1e9:g} GHz: locked {int(lock.locked)}, drift {lock.drift_deg:.2f} deg, slips {lock.slips}, "
          f"spur lower {spur.lower_dbc:.1f} dBc, upper {spur.upper_dbc:.1f} dBc", file=sys.stderr)
    return lock.locked, spur.spur_dbc, extremes, bench.injection_vbc_max(log, devices), bench.ibias_figures(log)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--fin", type=float, nargs="*", default=[76e9, 81e9])
    args, corner = bench.corner_from_arguments(parser)

    points = [ripple_point(corner, fin) for fin in args.fin]
    extremes = bench.merge_extremes(point[2] for point in points)
    figures = {
        "spur_dbc": max(point[1] for point in points),
        "points_held": sum(point[0] for point in points),
        "vce_max_v": max(high for high, _ in extremes.values()),
    }
    figures.update(bench.tail_figures(extremes))
    figures["injbuf_vbc_max_v"] = max(point[3] for point in points)
    figures["ibias_ua"] = min(point[4]["ibias_ua"] for point in points)
    bench.report(figures)


if __name__ == "__main__":
    main()

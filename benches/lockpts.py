import argparse
import sys
from concurrent.futures import ThreadPoolExecutor

import orpid_bench as bench
from measure.lock import judge_lock

STOP = 10e-9
JUDGE = 3e-9


def lock_point(corner, fin, power_dbm=0.0):
    folder = corner.dir / (f"lock_{fin / 1e9:g}GHz" + (f"_{power_dbm:g}dBm" if power_dbm else ""))
    amplitude = bench.SOURCE_AMPLITUDE * 10 ** (power_dbm / 20)
    wave = "wave.txt"
    title = f"lockpts, {fin / 1e9:g} GHz at {power_dbm:g} dBm"
    text = bench.deck(corner, title, bench.transient_control(corner, STOP, wave), {"fin": fin, "amplitude": amplitude})
    log = bench.run(folder, text)
    devices = bench.npn_devices(corner)
    extremes = bench.vce_extremes(log, devices)
    peaks = bench.peak_currents(log, devices)
    time, vin, vout, vcore = bench.read(folder / wave, STOP)
    lock = judge_lock(time, vin, vout, vcore, fin, STOP - JUDGE, STOP)
    return {
        "fin": fin,
        "locked": lock.locked,
        "lock": lock,
        "swing": bench.swing_pp(time, vout, STOP - JUDGE, STOP),
        "extremes": extremes,
        "ikf_ratio": bench.ikf_ratio(peaks, devices),
        "injbuf_vbc_max": bench.injection_vbc_max(log, devices),
        "ibias": bench.ibias_figures(log),
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--fin", type=float, nargs="*", default=[74e9, 78.5e9, 83e9])
    parser.add_argument("--jobs", type=int, default=1)
    args, corner = bench.corner_from_arguments(parser)

    with ThreadPoolExecutor(args.jobs) as pool:
        points = list(pool.map(lambda fin: lock_point(corner, fin), args.fin))

    for point in points:
        lock = point["lock"]
        print(f"# {point['fin'] / 1e9:g} GHz: locked {int(lock.locked)}, drift {lock.drift_deg:.2f} deg, "
              f"slips {lock.slips}, envelope {lock.envelope_ratio:.3f}, core {lock.amplitude * 1e3:.0f} mV, "
              f"swing {point['swing'] * 1e3:.0f} mVpp", file=sys.stderr)
    extremes = bench.merge_extremes(point["extremes"] for point in points)
    figures = {
        "points_held": sum(point["locked"] for point in points),
        "swing_mvpp": min(point["swing"] for point in points) * 1e3,
        "vce_max_v": max(high for high, _ in extremes.values()),
        "ikf_ratio_max": max(point["ikf_ratio"] for point in points),
    }
    figures.update(bench.tail_figures(extremes))
    figures["injbuf_vbc_max_v"] = max(point["injbuf_vbc_max"] for point in points)
    figures["ibias_ua"] = min(point["ibias"]["ibias_ua"] for point in points)
    figures["ibias_pin_v"] = min(point["ibias"]["ibias_pin_v"] for point in points)
    bench.report(figures)


if __name__ == "__main__":
    main()

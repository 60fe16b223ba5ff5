import argparse
import sys
from concurrent.futures import ThreadPoolExecutor

import orpid_bench as bench
from measure.lock import judge_lock
from measure.netlist import devices_of
from measure.tank import held_loop_phase, injected_phase_swing, injection_ratio, ratio_from_swing
from measure.wave import read_wave

# The core locks within 3 ns of a 0 dBm input from its seeded noise, so K is read on the last 2 ns
# of a 6 ns run.
STOP = 6e-9
WINDOW = (4e-9, 6e-9)
POINTS = {"k_74": 74e9, "k_78p5": 78.5e9, "k_83": 83e9}
TAIL = "x1.xcore.xdiv.xqt"
PAIR = ("x1.xcore.xdiv.xq1", "x1.xcore.xdiv.xq2")

# K at the fundamental: the tank is held by sources at the core's amplitude, a beat of 2.5 GHz
# away from half the input, and the pair's current is read over two turns of the injection's phase.
HELD_OFFSET = 1.25e9
HELD_STOP = 1.1e-9
HELD_WINDOW = (0.3e-9, 1.1e-9)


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
    title = f"injection, {fin / 1e9:g} GHz"
    bench.run(folder, bench.deck(corner, title, control, {"fin": fin, "amplitude": amplitude}))
    time, vin, vout, vcore, tail = read_wave(folder / "wave.txt", ("vin", "vout", "vcore", "itail"), t_end=STOP)
    lock = judge_lock(time, vin, vout, vcore, fin, *WINDOW)
    return injection_ratio(time, tail, fin, *WINDOW), lock.locked


def held_drive(corner, fin, core_amplitude, common_mode, power_dbm=0.0):
    """(K, centre, loop) at the fundamental, from the pair's current with the tank held.

    The current is what the pair draws from CP: the first transistor's collector and the second's
    base. K is the ratio whose lock limit is half the swing of that current's phase, centre is the
    middle of the swing, and loop is the phase round the loop at this amplitude (degrees), from the
    pair's mean current and what the rest of the circuit draws from the holding source.
    """
    held = fin / 2 + HELD_OFFSET
    devices = bench.npn_devices(corner)
    probes = ([f"@q.{d.path}.qnpn13g2[ic]" for d in devices_of(devices, PAIR[0])]
              + [f"@q.{d.path}.qnpn13g2[ib]" for d in devices_of(devices, PAIR[1])])
    amplitude = bench.SOURCE_AMPLITUDE * 10 ** (power_dbm / 20)
    parameters = {"fin": fin, "amplitude": amplitude, "noise": 0.0, "hold_amplitude": core_amplitude,
                  "hold_cm": common_mode, "hold_frequency": held}
    control = [
        "save x1.cp x1.cn vholdp#branch " + " ".join(probes),
        f"tran {bench.STEP} {HELD_STOP} 0 {bench.STEP}",
        "let vcore = v(x1.cp)-v(x1.cn)",
        "let ipair = " + " + ".join(probes),
        "let itotal = -i(vholdp)",
        "wrdata held.txt vcore ipair itotal",
    ]
    folder = corner.dir / f"held_{fin / 1e9:g}GHz_{power_dbm:g}dBm"
    title = f"injection, {fin / 1e9:g} GHz at {power_dbm:g} dBm with the tank held at {held / 1e9:g} GHz"
    bench.run(folder, bench.deck(corner, title, control, parameters))
    time, vcore, pair, total = read_wave(folder / "held.txt", ("vcore", "ipair", "itotal"), t_end=HELD_STOP)
    high, low = injected_phase_swing(time, vcore, pair, held, 2 * HELD_OFFSET, *HELD_WINDOW)
    loop = held_loop_phase(time, vcore, pair, total, held, 2 * HELD_OFFSET, *HELD_WINDOW)
    return ratio_from_swing((high - low) / 2), (high + low) / 2, loop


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

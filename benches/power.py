import argparse

import numpy as np

import orpid_bench as bench
from measure.lock import judge_lock
from measure.wave import read_wave

STOP = 10e-9
MEAN = (7e-9, 10e-9)
FIN = 78.5e9
TAIL = "x1.xcore.xdiv.xqt"


def mean(time, signal, start, stop):
    grid = np.linspace(start, stop, 20001)
    return float(np.mean(np.interp(grid, time, signal)))


def currents(corner, amplitude, name):
    folder = corner.dir / name
    tail, probes = bench.collector_current(corner, TAIL)
    control = bench.transient_control(corner, STOP, "wave.txt", extra=["vsup#branch", *probes])
    control += ["let isup = -i(vsup)", f"let itail = {tail}", "wrdata currents.txt isup itail"]
    bench.run(folder, bench.deck(corner, f"power, {FIN / 1e9:g} GHz, {name}", control, {"fin": FIN, "amplitude": amplitude}))
    time, supply, tail = read_wave(folder / "currents.txt", ("isup", "itail"), t_end=STOP)
    return folder, mean(time, supply, *MEAN), mean(time, tail, *MEAN)


def main():
    parser = argparse.ArgumentParser()
    _, corner = bench.corner_from_arguments(parser)

    folder, supply, tail = currents(corner, bench.SOURCE_AMPLITUDE, "locked")
    time, vin, vout, vcore = bench.read(folder / "wave.txt", STOP)
    lock = judge_lock(time, vin, vout, vcore, FIN, *MEAN)
    _, _, tail_free = currents(corner, 0.0, "free")
    bench.report({
        "power_mw": supply * corner.vdd * 1e3,
        "locked": int(lock.locked),
        "tail_mean_ma": tail * 1e3,
        "tail_mean_noinj_ma": tail_free * 1e3,
    })


if __name__ == "__main__":
    main()

import argparse

import numpy as np

import orpid_bench as bench
from measure.wave import read_wave

TAIL_BASE = "x1.xcore.inj"
QUIET_RAIL = "x1.xcore.vq"
TROUGH = 0.025  # ripple trough below the corner's supply
NOMINAL = 1.8


def bias_currents(corner):
    # A split device is listed part by part. Each part carries its share of the current, so the largest
    # relative shift is that of the whole device.
    devices = bench.npn_devices(corner)
    probed = {
        "divider tail": "x1.xcore.xdiv.xqt",
        "dummy tail": "x1.xcore.xdiv.xqd",
        "injection p": "x1.xcore.xinj.xqip",
        "injection n": "x1.xcore.xinj.xqin",
        **{f"output {d.path}": d.path for d in devices
           if bench.belongs_to(d.path, "x1.xout") and "tail" in d.path},
    }
    currents = {}
    for name, instance in probed.items():
        parts = bench.devices_of(devices, instance)
        for part, probe in zip(parts, bench.npn_collector_probes(parts)):
            currents.setdefault(name if len(parts) == 1 else f"{name} {part.path}", probe)
    return currents


def main():
    parser = argparse.ArgumentParser()
    _, corner = bench.corner_from_arguments(parser)
    currents = bias_currents(corner)

    control = ["save all " + " ".join(currents.values()), f"alter vsup dc = {corner.vdd - TROUGH}", "op"]
    control += [f'echo "TROUGH {i} $&{v}"' for i, v in enumerate(currents.values())]
    control += [f"alter vsup dc = {NOMINAL}", "op"]
    control += [f'echo "NOMINAL {i} $&{v}"' for i, v in enumerate(currents.values())]
    control += [
        f"alter vsup dc = {corner.vdd}",
        "op",
        "let ibias_drawn = i(vibias)",
        "let ibias_pin = v(ibias)",
        'echo "IBIAS $&ibias_drawn $&ibias_pin"',
        "ac lin 801 100e6 80.1e9",
        f"let tail_db = db(v({TAIL_BASE}))",
        f"let rail_db = db(v({QUIET_RAIL}))",
        "wrdata ac.txt tail_db rail_db",
    ]
    title = "supply, operating points at the ripple trough and 1.8 V, and rejection from VCC"
    log = bench.run(corner.dir / "supply", bench.deck(corner, title, control, {"amplitude": 0.0}))

    values = {"TROUGH": {}, "NOMINAL": {}}
    for line in log.splitlines():
        words = line.split()
        if words and words[0] in values:
            values[words[0]][int(words[1])] = float(words[2])
    if any(len(v) != len(currents) for v in values.values()):
        raise bench.BenchError("an operating point printed too few currents")
    frequency, tail, rail = read_wave(corner.dir / "supply" / "ac.txt", ("tail_db", "rail_db"), scale="frequency")
    ac = [float(np.interp(100e6, frequency, tail)), float(np.interp(80e9, frequency, tail)),
          float(np.interp(100e6, frequency, rail))]
    shifts = [abs(values["TROUGH"][i] / values["NOMINAL"][i] - 1) * 100 for i in range(len(currents))]
    bench.report({
        "bias_shift_pct": max(shifts),
        "vcc_to_tail_100mhz_db": ac[0],
        "vcc_to_tail_80ghz_db": ac[1],
        "vcc_to_rail_100mhz_db": ac[2],
        **bench.ibias_figures(log),
    })


if __name__ == "__main__":
    main()

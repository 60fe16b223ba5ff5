import argparse
import re

import numpy as np

import orpid_bench as bench
from measure.netlist import devices_of
from measure.tank import phase_at, phase_zeros
from measure.wave import read_wave

PAIR = "x1.xcore.xdiv.xq1"
SWEEP = (20e9, 90e9, 2801)  # output frequency
REPORTED = {"phase_37_deg": 37e9, "phase_39p25_deg": 39.25e9, "phase_41p5_deg": 41.5e9}
CENTRE = 39.25e9


def pair_device(corner):
    """Nodes and emitter count of the pair's first transistor, from whatever netlist is simulated."""
    devices = devices_of(bench.npn_devices(corner), PAIR)
    if len(devices) != 1:
        raise bench.BenchError(f"{len(devices)} devices for {PAIR}, one expected")
    others = [word for word in devices[0].parameters if not word.startswith("nx=")]
    if others:
        raise bench.BenchError(f"{PAIR} has parameters that the probe copies lack: {' '.join(others)}")
    return devices[0].nodes, devices[0].emitters


def operating_point(corner, nodes):
    folder = corner.dir / "tankphase_op"
    control = ["op"] + [f'echo "OP {node} $&v({node})"' for node in nodes[:3]]
    log = bench.run(folder, bench.deck(corner, "tankphase, operating point with no input", control, {"amplitude": 0.0}))
    found = {}
    for line in log.splitlines():
        match = re.fullmatch(r"OP (\S+) (\S+)", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [node for node in nodes[:3] if node not in found]
    if missing:
        raise bench.BenchError(f"no operating point for {', '.join(missing)}")
    if abs(found[nodes[0]] - found[nodes[1]]) > 1e-3:
        raise bench.BenchError("the pair sits off balance at its operating point")
    return [found[node] for node in nodes[:3]]


def tank_phase(corner):
    """Frequency, magnitude and phase of the impedance that the pair works into, without its own
    transconductance, and the pair's collector voltage at the operating point.

    The whole circuit is swept with the pair live, and two copies of one pair transistor, held
    by sources at its operating point, give its y21 and y12. Taking y21 - y12 (the transconductance,
    with its delay) back out of the measured admittance leaves the pair's junction and diffusion
    loading on the tank but no negative conductance.
    """
    nodes, nx = pair_device(corner)
    collector, base, emitter = operating_point(corner, nodes)

    # AC RUN
    parameters = {"amplitude": 0.0, "probe_collector": collector, "probe_base": base, "probe_emitter": emitter,
                  "probe_nx": nx}
    start, stop, points = SWEEP
    # The copies, pinned on every terminal, make the first Newton step singular at some
    # corners, so the operating point goes straight to gmin stepping.
    control = [
        "option noopiter",
        "save x1.cp x1.cn vac#branch vbb#branch",
        f"ac lin {points} {start} {stop}",
        "let z = v(x1.cp)-v(x1.cn)",
        "let y21 = -i(vac)",
        "let y12 = -i(vbb)",
        "let zload = 1/(1/z + (y21-y12)/2)",
        "let zmag = mag(zload)",
        "let zphase = 180/pi*cph(zload)",
        "wrdata tank.txt zmag zphase",
    ]
    folder = corner.dir / "tankphase_ac"
    title = "tankphase, AC of the tank as the pair sees it"
    bench.run(folder, bench.deck(corner, title, control, parameters, fixtures=["tank_probe.sp"]))
    frequency, magnitude, phase = read_wave(folder / "tank.txt", ("zmag", "zphase"), scale="frequency")
    if len(frequency) != points:
        raise bench.BenchError(f"{len(frequency)} sweep points, {points} asked for")
    # cph unwraps from the first point, which is inductive, so bring the phase back into +-180
    phase = (phase + 180) % 360 - 180
    return frequency, magnitude, phase, collector


def main():
    parser = argparse.ArgumentParser()
    _, corner = bench.corner_from_arguments(parser)

    frequency, magnitude, phase, _ = tank_phase(corner)
    zeros = phase_zeros(frequency, phase)
    figures = {name: phase_at(frequency, phase, where) for name, where in REPORTED.items()}
    figures["phase_zeros"] = len(zeros)
    if zeros:
        zero = min(zeros, key=lambda where: abs(where - CENTRE))
        figures["f_zero_ghz"] = zero / 1e9
        figures["z_zero_ohm"] = float(np.interp(zero, frequency, magnitude))
    bench.report(figures)


if __name__ == "__main__":
    main()

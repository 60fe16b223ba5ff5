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
    """Nodes and instance parameters of the pair's first transistor, from whatever netlist is simulated."""
    devices = devices_of(bench.npn_devices(corner), PAIR)
    if len(devices) != 1:
        raise bench.BenchError(f"{len(devices)} devices for {PAIR}, one expected")
    return devices[0].nodes, " ".join(devices[0].parameters)


def operating_point(corner, nodes):
    folder = corner.dir / "tankphase_op"
    body = bench.testbench(corner, 78.5e9, amplitude=0)
    control = ["op"] + [f'echo "OP {node} $&v({node})"' for node in nodes[:3]]
    log = bench.run(folder, bench.deck(corner, body, control))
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
    nodes, parameters = pair_device(corner)
    collector, base, emitter = operating_point(corner, nodes)

    # AC RUN
    body = bench.testbench(corner, 78.5e9, amplitude=0) + "\n".join([
        "* DIFFERENTIAL PROBE CURRENT INTO CP",
        "IPROBE x1.cn x1.cp dc 0 ac 1",
        "",
        "* PAIR COPY DRIVEN ON ITS BASE",
        f"VAC ac_c 0 dc {collector}",
        f"VAB ac_b 0 dc {base} ac 1",
        f"VAE ac_e 0 dc {emitter}",
        f"XREPA ac_c ac_b ac_e 0 npn13G2 {parameters}",
        "",
        "* PAIR COPY DRIVEN ON ITS COLLECTOR",
        f"VBC bc_c 0 dc {collector} ac 1",
        f"VBB bc_b 0 dc {base}",
        f"VBE bc_e 0 dc {emitter}",
        f"XREPB bc_c bc_b bc_e 0 npn13G2 {parameters}",
        "",
    ])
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
    bench.run(folder, bench.deck(corner, body, control))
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

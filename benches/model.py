import argparse
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import orpid_bench as bench
from injection import HELD_OFFSET, held_drive
from lockpts import lock_point
from measure.model import least_margin, loop_budget, phase_offsets, read_sweep, unlocked_count, write_parameters
from measure.startup import frequency as mean_frequency
from measure.wave import read_wave
from tankphase import tank_phase

MODEL = [bench.ROOT / "model" / "orpid.sv", bench.ROOT / "model" / "orpid_tb.sv"]
POWERS = [-6.0, 0.0]
DRIVE_FREQUENCIES = np.arange(60e9, 104.1e9, 4e9)
TANK_SPAN = (25e9, 55e9)  # output frequency
BAND = (74.0, 83.0)  # GHz, the 0 dBm row
BAND_LOW_POWER = (76.0, 81.0)  # GHz, the -6 dBm row

# Free-running runs: a decaying burst starts the core away from its own frequency, and the
# frequency is read once the burst is 80 dB down.
PUSH_STEP = 0.025  # V either side of the corner's supply
FREE_STOP = 5e-9
FREE_WINDOW = (3e-9, 5e-9)
KICK_OFFSET = 6e9
KICK_DAMPING = 3e9


def free_running(corner, vdd, kick):
    folder = corner.dir / f"model_free_{vdd:.3f}V"
    parameters = {"fin": kick, "damping": KICK_DAMPING, "supply_mode": bench.SUPPLY_MODES["source"], "supply_dc": vdd}
    control = [
        "save x1.cp x1.cn",
        f"tran {bench.STEP} {FREE_STOP} 0 {bench.STEP}",
        "let vcore = v(x1.cp)-v(x1.cn)",
        "wrdata free.txt vcore",
    ]
    bench.run(folder, bench.deck(corner, f"model, free-running at {vdd:.3f} V after a burst at {kick / 1e9:g} GHz",
                                 control, parameters))
    time, vcore = read_wave(folder / "free.txt", ("vcore",), t_end=FREE_STOP)
    window = (time >= FREE_WINDOW[0]) & (time <= FREE_WINDOW[1])
    amplitude = float(np.ptp(vcore[window])) / 2
    if amplitude < 0.02:
        raise bench.BenchError(f"the core does not run free at {vdd} V: {amplitude * 1e3:.1f} mV")
    return mean_frequency(time, vcore, *FREE_WINDOW), amplitude


def run_model(folder, parameters):
    """Compile and run the phase model on a parameter file; return its sweep."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise bench.BenchError("Icarus Verilog (iverilog, vvp) is not installed")
    compiled = folder / "orpid_model.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(compiled), *map(str, MODEL)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise bench.BenchError(f"iverilog failed: {build.stderr.strip()[-400:]}")
    result = subprocess.run(["vvp", "-n", str(compiled), f"+params={parameters}"], cwd=folder,
                            capture_output=True, text=True)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise bench.BenchError(f"the model failed: {(result.stdout + result.stderr).strip()[-400:]}")
    return read_sweep(result.stdout)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--powers", type=float, nargs="+", default=POWERS, help="input powers (dBm) to drive the model at")
    parser.add_argument("--no-transistor-point", action="store_true", help="skip the lock run at the least-margin input")
    args, corner = bench.corner_from_arguments(parser)
    powers = sorted(args.powers)
    folder = corner.dir / "model"
    folder.mkdir(parents=True, exist_ok=True)

    # TANK
    frequency, _, phase, common_mode = tank_phase(corner)
    span = (frequency >= TANK_SPAN[0]) & (frequency <= TANK_SPAN[1])
    zero = frequency[span][np.argmin(np.abs(phase[span]))]

    # FREE RUNNING AND PUSHING
    with ThreadPoolExecutor(args.jobs) as pool:
        supplies = [corner.vdd - PUSH_STEP, corner.vdd + PUSH_STEP]
        (f_low, a_low), (f_high, a_high) = pool.map(
            lambda vdd: free_running(corner, vdd, 2 * zero + KICK_OFFSET), supplies)
    pushing = (f_high - f_low) / (2 * PUSH_STEP)
    amplitude = (a_low + a_high) / 2

    # INJECTION RATIO AT THE FUNDAMENTAL
    grid = [(power, fin) for power in powers for fin in DRIVE_FREQUENCIES]
    with ThreadPoolExecutor(args.jobs) as pool:
        drives = list(pool.map(lambda point: held_drive(corner, point[1], amplitude, common_mode, point[0]), grid))
    ratio = np.array([k for k, _, _ in drives]).reshape(len(powers), -1)
    # The tank phase comes from the small-signal sweep. At the core's amplitude the loop's phase
    # differs from it by several degrees, most below the band, so the difference at each drive
    # point is added, with the centre of the injected swing. The difference is taken where the
    # tank was held, a beat above half the input, because the tank turns by several degrees
    # over that step below the band.
    centres = np.array([centre for _, centre, _ in drives]).reshape(len(powers), -1)
    loops = np.array([loop for _, _, loop in drives]).reshape(len(powers), -1)
    offset = phase_offsets(DRIVE_FREQUENCIES / 2 + HELD_OFFSET, frequency, phase, centres, loops)
    for power, row in zip(powers, ratio):
        print(f"# K at {power:g} dBm: " + ", ".join(f"{f / 1e9:g} GHz {k:.3f}" for f, k in zip(DRIVE_FREQUENCIES, row)),
              file=sys.stderr)

    # MODEL
    parameters = folder / "orpid.params"
    write_parameters(parameters, corner.vdd, pushing, frequency[span], phase[span], powers, DRIVE_FREQUENCIES,
                     ratio, offset)
    sweep = run_model(folder, parameters)
    for power in powers:
        edges = sweep.edges[power]
        print(f"# model at {power:g} dBm: " + (f"{edges[0]:.2f} to {edges[1]:.2f} GHz" if edges else "no lock"),
              file=sys.stderr)

    figures = {}
    if 0.0 in powers:
        edges = sweep.edges[0.0]
        if edges is None:
            raise bench.BenchError("the model holds no lock at 0 dBm")
        figures["lock_low_ghz"], figures["lock_high_ghz"] = edges
        figures["unlocked_points"] = unlocked_count(sweep, 0.0, *BAND)
        fin, margin = least_margin(sweep, 0.0, *BAND)
        figures["least_margin_ghz"] = fin
        figures["least_margin_deg"] = margin
        for name, where in (("k_74", 74e9), ("k_78p5", 78.5e9), ("k_83", 83e9)):
            figures[name] = float(np.interp(where, DRIVE_FREQUENCIES, ratio[powers.index(0.0)]))

        # Loop budget at the top of the band: the lock limit that K gives against the tank's phase
        # and the offset (the HBTs' extra phase and the injection's centre)
        row = powers.index(0.0)
        budget = loop_budget(83e9, frequency[span], phase[span], DRIVE_FREQUENCIES, ratio[row], offset[row])
        for name, value in zip(("limit_83_deg", "tank_83_deg", "offset_83_deg", "margin_83_deg"), budget):
            figures[name] = value
    if -6.0 in powers:
        figures["unlocked_points_m6dbm"] = unlocked_count(sweep, -6.0, *BAND_LOW_POWER)
    figures["f2_free_ghz"] = (f_low + f_high) / 1e9
    figures["pushing_mhz_per_v"] = pushing / 1e6
    figures["core_amplitude_mv"] = amplitude * 1e3

    # TRANSISTORS AT THE LEAST MARGIN
    if "least_margin_ghz" in figures and not args.no_transistor_point:
        point = lock_point(corner, figures["least_margin_ghz"] * 1e9)
        lock = point["lock"]
        print(f"# transistors at {figures['least_margin_ghz']:.1f} GHz: locked {int(lock.locked)}, drift "
              f"{lock.drift_deg:.2f} deg, slips {lock.slips}", file=sys.stderr)
        figures["least_margin_held"] = int(lock.locked)
    bench.report(figures)


if __name__ == "__main__":
    main()

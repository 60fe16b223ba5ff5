import argparse

import orpid_bench as bench
from measure.startup import band_settle_time, frequency, mean_settle_time, settle_time
from measure.wave import read_wave

STOP = 40e-9
RAMP = 2e-9
FINAL = (30e-9, 40e-9)
SILENT = 5e-3  # V differential; a core under this never started
TAIL = "x1.xcore.xdiv.xqt"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--noise", type=float, default=1.0, help="tank noise as a multiple of the sized current")
    parser.add_argument("--ibias-rc", type=float, help="time constant with which the IBIAS reference switches on (s)")
    args, corner = bench.corner_from_arguments(parser)

    variant = "" if args.noise == 1.0 and args.ibias_rc is None else f"_noise{args.noise:g}_rc{args.ibias_rc or 0:g}"
    folder = corner.dir / f"startup{variant}"
    wave = "wave.txt"
    parameters = {"amplitude": 0.0, "supply_mode": bench.SUPPLY_MODES["ramp"], "ramp": RAMP, "noise": args.noise,
                  "ibias_tau": args.ibias_rc or 0.0}
    tail, _ = bench.collector_current(corner, TAIL)
    control = bench.transient_control(corner, STOP, wave)
    control += [f"let itail = {tail}", "wrdata tail.txt itail"]
    log = bench.run(folder, bench.deck(corner, "startup, supply ramp with no input", control, parameters))
    extremes = bench.vce_extremes(log, bench.npn_devices(corner))
    time, vout, vcore = read_wave(folder / wave, ("vout", "vcore"), t_end=STOP)
    tail_time, itail = read_wave(folder / "tail.txt", ("itail",), t_end=STOP)

    # Start-up is read on the core, because the limiting output buffer settles long before it.
    t90, final = settle_time(time, vcore, *FINAL, floor=SILENT)
    core_frequency = frequency(time, vout, *FINAL)
    bench.report({
        "t90_ns": t90 * 1e9,
        "tail_t90_ns": mean_settle_time(tail_time, itail, *FINAL) * 1e9,
        "tail_settle_ns": band_settle_time(tail_time, itail, 1 / core_frequency, *FINAL) * 1e9,
        "core_amplitude_mv": final * 1e3,
        "f2_ghz": 2 * core_frequency / 1e9,
        "vce_max_v": max(high for high, _ in extremes.values()),
        **bench.ibias_figures(log),
    })


if __name__ == "__main__":
    main()

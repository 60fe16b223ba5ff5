import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.model import read_parameters  # noqa: E402
from measure.startup import envelope  # noqa: E402
from measure.tank import lock_phase_deg  # noqa: E402
from measure.spur import spur_window  # noqa: E402
from measure.wave import read_wave  # noqa: E402

BENCH = ROOT / "build" / "bench"
CORNERS = {
    "tt": "tt_1.8V_27.0C_extracted",
    "slow_hot": "ss_1.62V_125.0C_extracted",
    "slow_cold": "ss_1.62V_-40.0C_extracted",
    "fast_cold": "ff_1.98V_-40.0C_extracted",
}
COLOURS = {"tt": "black", "slow_hot": "tab:red", "slow_cold": "tab:blue", "fast_cold": "tab:green"}
SIZE = (5.0, 3.2)
DPI = 110


def finish(figure, axes, name):
    axes.grid(True, linewidth=0.4, alpha=0.5)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / name, dpi=DPI)
    plt.close(figure)


def band(axes):
    axes.axvspan(74, 83, color="0.9", zorder=0)


# LOCK RANGE AGAINST INPUT POWER
def lock_range():
    rows = list(csv.DictReader(open(ROOT / "build" / "sweep" / "sweep.csv")))
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, colour in COLOURS.items():
        found = [(float(r["power_dbm"]), float(r["low_ghz"]), float(r["high_ghz"])) for r in rows
                 if r["corner"] == corner and r["source"] == "model" and not r["note"]
                 and r["low_ghz"] not in ("", "no lock")]
        if found:
            power, low, high = np.array(found).T
            axes.plot(low, power, color=colour, label=f"model, {corner}")
            axes.plot(high, power, color=colour)
    points = [(float(r["power_dbm"]), float(r["low_ghz"]), float(r["high_ghz"])) for r in rows
              if r["source"] == "extracted" and not r["note"]]
    if points:
        power, low, high = np.array(points).T
        axes.plot(np.r_[low, high], np.r_[power, power], "ko", markersize=4, label="transistors, tt")
    band(axes)
    axes.set_xlabel("Input frequency (GHz)")
    axes.set_ylabel("Input power (dBm)")
    axes.legend(fontsize=7, loc="lower left")
    finish(figure, axes, "lock_range.png")


# TANK PHASE AND THE PHASE LIMIT
def phase_limit():
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, folder in CORNERS.items():
        parameters = read_parameters(BENCH / folder / "model" / "orpid.params")
        row = parameters.powers.index(0.0)
        fin = np.linspace(parameters.frequencies[0], parameters.frequencies[-1], 400)
        tank = np.interp(fin / 2, parameters.tank_frequency, parameters.tank_phase)
        detuning = tank + np.interp(fin, parameters.frequencies, parameters.offset[row])
        ratio = np.interp(fin, parameters.frequencies, parameters.ratio[row])
        limit = np.array([lock_phase_deg(k) for k in ratio])
        colour = COLOURS[corner]
        axes.plot(fin / 1e9, detuning, color=colour, label=f"loop phase, {corner}")
        axes.plot(fin / 1e9, limit, color=colour, linestyle="--", linewidth=0.8)
        axes.plot(fin / 1e9, -limit, color=colour, linestyle="--", linewidth=0.8)
    axes.plot([], [], color="0.4", linestyle="--", linewidth=0.8, label="lock limit, 0 dBm")
    band(axes)
    axes.set_xlim(60, 104)
    axes.set_ylim(-60, 60)
    axes.set_xlabel("Input frequency (GHz)")
    axes.set_ylabel("Phase (deg)")
    axes.legend(fontsize=7, loc="upper right")
    finish(figure, axes, "phase_limit.png")


# OUTPUT SPECTRUM UNDER RIPPLE
def ripple_spectrum(fin=76e9, settle=10e-9):
    carrier = fin / 2
    stop = settle + spur_window(carrier)
    time, vout = read_wave(BENCH / CORNERS["tt"] / f"ripple_{fin / 1e9:g}GHz" / "wave.txt", ("vout",), t_end=stop)
    count = int(math.ceil((stop - settle) * carrier * 16))
    grid = settle + (stop - settle) / count * np.arange(count)
    signal = np.interp(grid, time, vout)
    signal -= signal.mean()
    spectrum = np.abs(np.fft.rfft(signal * np.hanning(count)))
    frequency = np.fft.rfftfreq(count, grid[1] - grid[0])
    level = 20 * np.log10(spectrum / spectrum.max() + 1e-12)
    near = np.abs(frequency - carrier) < 0.6e9
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot((frequency[near] - carrier) / 1e6, level[near], color="black", linewidth=0.8)
    axes.axhline(-40, color="tab:red", linestyle="--", linewidth=0.8)
    axes.set_ylim(-90, 5)
    axes.set_xlabel(f"Offset from {carrier / 1e9:g} GHz (MHz)")
    axes.set_ylabel("Output (dBc)")
    finish(figure, axes, "ripple_spectrum.png")


# START-UP ENVELOPE
def startup():
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, folder in CORNERS.items():
        time, vcore = read_wave(BENCH / folder / "startup" / "wave.txt", ("vcore",))
        centres, amplitudes = envelope(time, vcore, 100e-12)
        axes.plot(centres * 1e9, amplitudes * 1e3, color=COLOURS[corner], label=corner)
    axes.set_xlim(0, 25)
    axes.set_xlabel("Time from the start of the supply ramp (ns)")
    axes.set_ylabel("Core amplitude (mV)")
    axes.legend(fontsize=7, loc="lower right")
    finish(figure, axes, "startup.png")


if __name__ == "__main__":
    lock_range()
    phase_limit()
    ripple_spectrum()
    startup()

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.netlist import belongs_to, devices_of, find_devices, npn_collector_probes  # noqa: E402
from measure.wave import read_wave  # noqa: E402

KIT_MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
CELLS = ["orpid_core", "orpid_tank", "orpid_outbuf"]
EXTRACTED_CORE = ROOT / "build" / "extracted" / "orpid_core.merged.spice"  # written by make pex
CORE_SOURCES = ["spice/orpid_core.sp", "spice/orpid_bias.sp", "spice/orpid_injbuf.sp", "spice/orpid_divider.sp",
                "layout/orpid_core.py", "layout/cluster.py", "layout/kit.py", "layout/merge_fingers.py"]
TESTBENCH = ROOT / "benches" / "orpid_tb.sp"
BENCH_CIRCUITS = [ROOT / "spice" / "orpid.sp", ROOT / "benches" / "cml_latch.sp", ROOT / "benches" / "ptat_sink.sp"]
PROCESS_CORNERS = {"tt": "typ", "ss": "wcs", "ff": "bcs"}  # res, cap and hbt follow the process unless crossed
PASSIVES = ("res", "cap", "hbt")
TOP_NETS = ["vcc", "0", "inp", "inn", "ibias", "outp", "outn"]

# Available power 0 dBm from 100 ohm differential: 0.894 V open-circuit, split over both sides.
SOURCE_AMPLITUDE = 0.4472
SUPPLY_MODES = {"steady": 0, "ramp": 1, "source": 2}  # supply_mode of the testbench

IKF_PER_EMITTER = 2.25e-3  # npn13G2 model card, 9 mA at Nx = 4

# Largest transient step, twice the first cut's, which moved the lock edges and the spur by
# less than their resolution at tt
STEP = 0.5e-12


class BenchError(RuntimeError):
    pass


class Corner:
    """The corner from signoff's environment, or one given by hand for make targets.

    By hand the core is the extraction of make pex, as signoff simulates it, unless schematic is set.
    """

    def __init__(self, process=None, vdd=None, temp=None, passives=None, seed=1, schematic=False):
        env = os.environ
        if "SIGNOFF_HEADER" in env and process is None:
            self.name = env["SIGNOFF_CORNER"]
            self.vdd = float(env["SIGNOFF_VDD"])
            self.temp = float(env["SIGNOFF_TEMP"])
            self.dir = Path(env["SIGNOFF_DIR"])
            self.header = Path(env["SIGNOFF_HEADER"]).read_text()
            self.cells = Path(env["SIGNOFF_NETLIST"]).read_text()
            # signoff marks a cell that is not its schematic with a comment such as "* orpid_core, extracted by ..."
            marked = [line[2:] for line in self.cells.splitlines() if re.match(r"\* \w+, ", line)]
            self.netlist = f"{env['SIGNOFF_NETLIST']} ({'; '.join(marked) or 'schematics'})"
        else:
            passives = {kind: PROCESS_CORNERS[process] for kind in PASSIVES} | (passives or {})
            crossed = "".join(f"_{kind}_{value}" for kind, value in passives.items() if value != PROCESS_CORNERS[process])
            self.name = f"{process}_{vdd}V_{temp}C{crossed}" + (f"_seed{seed}" if seed != 1 else "")
            sources = [ROOT / "spice" / f"{cell}.sp" for cell in CELLS]
            if schematic:
                self.name += "_schematic"
                self.netlist = "spice/orpid_core.sp, the schematic core with no wiring"
            else:
                check_extraction()
                sources[0] = EXTRACTED_CORE
                self.name += "_extracted"
                self.netlist = f"{EXTRACTED_CORE.relative_to(ROOT)}, the extracted core"
            self.vdd = float(vdd)
            self.temp = float(temp)
            self.dir = ROOT / "build" / "bench" / self.name
            self.header = kit_header(process, self.vdd, self.temp, passives, seed)
            self.cells = "".join(inline_includes(source) for source in sources)
        self.dir.mkdir(parents=True, exist_ok=True)


def check_extraction(netlist=EXTRACTED_CORE, root=ROOT):
    """Refuse a missing extraction, or one older than the core's sources."""
    shown = netlist.relative_to(root)
    if not netlist.exists():
        raise BenchError(f"no {shown}: run make pex, or give --schematic")
    built = netlist.stat().st_mtime
    stale = [source for source in CORE_SOURCES if (root / source).stat().st_mtime > built]
    if stale:
        raise BenchError(f"{shown} is older than {', '.join(stale)}: run make pex")


def corner_from_arguments(parser):
    """Add the hand-given corner options to parser, parse, and return (arguments, corner).

    The first line printed names the netlist that is simulated.
    """
    parser.add_argument("--process", choices=sorted(PROCESS_CORNERS))
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    for kind in PASSIVES:
        parser.add_argument(f"--{kind}", choices=sorted(set(PROCESS_CORNERS.values())),
                            help=f"{kind} corner when crossed against the process")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--schematic", action="store_true", help="simulate the schematic core instead of make pex's")
    arguments = parser.parse_args()
    given = [arguments.process, arguments.vdd, arguments.temp]
    if "SIGNOFF_HEADER" not in os.environ and None in given:
        parser.error("outside signoff, give the corner as --process, --vdd and --temp")
    passives = {kind: getattr(arguments, kind) for kind in PASSIVES if getattr(arguments, kind)}
    try:
        corner = Corner(arguments.process, arguments.vdd, arguments.temp, passives, arguments.seed,
                        arguments.schematic)
    except BenchError as error:
        parser.exit(1, f"{parser.prog}: {error}\n")
    print(f"# netlist: {corner.netlist}", file=sys.stderr, flush=True)
    return arguments, corner


def kit_header(process, vdd, temp, passives=None, seed=1):
    passives = {kind: PROCESS_CORNERS[process] for kind in PASSIVES} | (passives or {})
    models = os.path.expandvars(KIT_MODELS)
    return "\n".join([
        f"* {process}, {vdd} V, {temp} C, " + ", ".join(f"{kind} {value}" for kind, value in passives.items()),
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{passives['res']}",
        f".lib {models}/cornerCAP.lib cap_{passives['cap']}",
        f".lib {models}/cornerHBT.lib hbt_{passives['hbt']}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".option seed={seed}",
        f".temp {temp}",
        f".param vdd={vdd}",
        "",
    ])


def inline_includes(path):
    text = []
    for line in Path(path).read_text().splitlines():
        if line.lower().startswith(".include"):
            name = line.split()[1].strip("'\"")
            beside = Path(path).parent / name
            text.append(inline_includes(beside if beside.exists() else ROOT / name))
        else:
            text.append(line)
    return "\n".join(text) + "\n"


def write_spiceinit(folder):
    osdi = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {osdi}/{name}" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def netlist_text(corner):
    return corner.cells + "".join(path.read_text() for path in BENCH_CIRCUITS)


def npn_devices(corner):
    return find_devices(netlist_text(corner), "orpid", "x1", TOP_NETS, "npn13G2")


def vector(node):
    return "0" if node == "0" else f"v({node})"


def deck(corner, title, control, parameters=None, fixtures=()):
    """The testbench deck with its parameters set, any fixture decks, and the control block.

    title names the bench and its input; the corner is added to the title line.
    """
    settings = [f"{name}={float(value)!r}" for name, value in (parameters or {}).items()]
    return "\n".join([
        f"orpid {title}, {corner.name}",
        corner.header,
        netlist_text(corner),
        inline_includes(TESTBENCH),
        *(inline_includes(ROOT / "benches" / fixture) for fixture in fixtures),
        *([".param " + " ".join(settings)] if settings else []),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        *control,
        ".endc",
        ".end",
        "",
    ])


def transient_control(corner, stop, wave, step=STEP, extra=()):
    """Run the transient, write the judged waveforms and print each npn's extreme Vce."""
    devices = npn_devices(corner)
    nodes = {"inp", "inn", "x1.cp", "x1.cn", "outp", "outn"}
    for device in devices:
        nodes.update(n for n in device.nodes[:3] if n != "0")
    probes = npn_collector_probes(devices)
    lines = [
        "save " + " ".join(sorted(nodes) + probes + ["ibias", "vibias#branch"] + list(extra)),
        f"tran {step} {stop} 0 {step}",
        *ibias_control(0.75 * stop, stop),
        "let vin = v(inp)-v(inn)",
        "let vcore = v(x1.cp)-v(x1.cn)",
        "let vout = v(outp)-v(outn)",
        f"wrdata {wave} vin vout vcore",
    ]
    for device in devices:
        collector, base, emitter = device.nodes[:3]
        lines.append(f"let vce = {vector(collector)}-{vector(emitter)}")
        lines.append("let hi = vecmax(vce)")
        lines.append("let lo = vecmin(vce)")
        lines.append(f'echo "VCE {device.path} $&hi $&lo"')
        lines.append(f"let vbc = vecmax({vector(base)}-{vector(collector)})")
        lines.append(f'echo "VBC {device.path} $&vbc"')
    for device, probe in zip(devices, probes):
        lines.append(f"let peak = vecmax({probe})")
        lines.append(f'echo "IC {device.path} $&peak"')
    return lines


def ibias_control(start, stop):
    """Control lines that print the mean current drawn from the IBIAS pin and the pin's voltage."""
    return [
        f"meas tran ibias_drawn avg i(vibias) from={start:g} to={stop:g}",
        f"meas tran ibias_pin avg v(ibias) from={start:g} to={stop:g}",
        'echo "IBIAS $&ibias_drawn $&ibias_pin"',
    ]


def ibias_figures(log):
    """ibias_ua and ibias_pin_v from the last IBIAS line of a log."""
    found = [line.split() for line in log.splitlines() if line.startswith("IBIAS ")]
    if not found or len(found[-1]) != 3:
        raise BenchError("no IBIAS line in the log")
    try:
        current, pin = float(found[-1][1]), float(found[-1][2])
    except ValueError:
        raise BenchError(f"unparsed IBIAS line: {' '.join(found[-1])!r}") from None
    return {"ibias_ua": current * 1e6, "ibias_pin_v": pin}


def run(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    (folder / "bench.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "bench.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode} in {folder}")
    # Progress lines share a line with messages, so look anywhere in the line.
    for line in log.splitlines():
        lowered = line.lower()
        if "error" in lowered or "timestep too small" in lowered or "singular matrix" in lowered:
            raise BenchError(f"{folder}: {line.strip()[-200:]}")
    return log


def device_values(log, devices, tag, count, what):
    """{path: values} from the log's "TAG path value..." lines; every device must report."""
    found = {}
    for line in log.splitlines():
        if line.startswith(tag + " "):
            words = line.split()
            if len(words) != count + 2:
                raise BenchError(f"unparsed line: {line!r}")
            found[words[1]] = tuple(float(word) for word in words[2:])
    missing = [d.path for d in devices if d.path not in found]
    if missing:
        raise BenchError(f"no {what} for {', '.join(missing)}")
    return found


def vce_extremes(log, devices):
    """{path: (highest, lowest)} Vce of every npn."""
    return device_values(log, devices, "VCE", 2, "Vce")


def injection_vbc_max(log, devices):
    """Largest base-collector voltage of the injection pair, forward when positive."""
    found = device_values(log, devices, "VBC", 1, "Vbc")
    pair = [value for path, (value,) in found.items() if any(belongs_to(path, i) for i in TAIL_DEVICES["injbuf_vce_min_v"])]
    if not pair:
        raise BenchError("no injection pair device in the Vbc lines")
    return max(pair)


def peak_currents(log, devices):
    """{path: highest collector current} of every npn."""
    return {path: values[0] for path, values in device_values(log, devices, "IC", 1, "collector current").items()}


def ikf_ratio(peaks, devices, near=0.7):
    """Highest peak collector current over ikf; devices that run near ikf are listed on stderr."""
    ratios = {d.path: peaks[d.path] / (IKF_PER_EMITTER * d.emitters) for d in devices}
    for path, ratio in sorted(ratios.items()):
        if ratio >= near:
            device = next(d for d in devices if d.path == path)
            print(f"# {path}: peak collector current {peaks[path] * 1e3:.2f} mA, ikf "
                  f"{IKF_PER_EMITTER * device.emitters * 1e3:.2f} mA", file=sys.stderr)
    return max(ratios.values())


def merge_extremes(runs):
    """Highest and lowest Vce of each npn over several runs' {path: (highest, lowest)}."""
    merged = {}
    for extremes in runs:
        for path, (high, low) in extremes.items():
            previous = merged.get(path, (high, low))
            merged[path] = (max(previous[0], high), min(previous[1], low))
    return merged


TAIL_DEVICES = {
    "tail_vce_min_v": ["x1.xcore.xdiv.xqt"],
    "dummy_vce_min_v": ["x1.xcore.xdiv.xqd"],
    "injbuf_vce_min_v": ["x1.xcore.xinj.xqip", "x1.xcore.xinj.xqin"],
}


def tail_figures(extremes):
    """Least Vce of every tail-like device: the divider tail, its dummy, the injection pair and the output tail.

    extremes is keyed by the netlist's own device paths, so a flat extraction and split devices are found by
    their schematic instance.
    """
    groups = dict(TAIL_DEVICES)
    groups["outbuf_tail_vce_min_v"] = sorted({p for p in extremes if belongs_to(p, "x1.xout") and "tail" in p})
    figures = {}
    for name, instances in groups.items():
        if not instances:
            raise BenchError(f"no device for {name}")
        lows = []
        for instance in instances:
            found = [low for path, (_, low) in extremes.items() if belongs_to(path, instance)]
            if not found:
                raise BenchError(f"no device {instance} for {name}")
            lows += found
        figures[name] = min(lows)
    return figures


def collector_current(corner, instance):
    """(expression, probes) for the collector current of a schematic npn instance, summed over its parts."""
    probes = npn_collector_probes(devices_of(npn_devices(corner), instance))
    return " + ".join(probes), probes


def read(wave, stop):
    return read_wave(wave, ("vin", "vout", "vcore"), t_end=stop)


def swing_pp(time, signal, start, stop):
    window = (time >= start) & (time <= stop)
    if window.sum() < 10:
        raise BenchError("no samples in the swing window")
    return float(np.max(signal[window]) - np.min(signal[window]))


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

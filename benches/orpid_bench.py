import os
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
PROCESS_CORNERS = {"tt": "typ", "ss": "wcs", "ff": "bcs"}  # res, cap and hbt follow the process unless crossed
PASSIVES = ("res", "cap", "hbt")
TOP_NETS = ["vcc", "0", "inp", "inn", "ibias", "outp", "outn"]

# Available power 0 dBm from 100 ohm differential: 0.894 V open-circuit, split over both sides.
SOURCE_AMPLITUDE = 0.4472

IKF_PER_EMITTER = 2.25e-3  # npn13G2 model card, 9 mA at Nx = 4

# Seeded noise current across the tank. The tank noise bench gives 8.3 uA for one draw per
# picosecond: the same density, over the tank's own |Z|^2, as the 281 uV rms that .noise finds
# on the tank. Each draw is held for 4 ps with sigma scaled to keep that density, because a
# breakpoint every picosecond set the transient's step and doubled its cost.
NOISE_SIGMA = 8.3e-6
NOISE_STEP = 4e-12
NOISE_DRAW = NOISE_SIGMA * (1e-12 / NOISE_STEP) ** 0.5

# Largest transient step, twice the first cut's, which moved the lock edges and the spur by
# less than their resolution at tt
STEP = 0.5e-12


class BenchError(RuntimeError):
    pass


class Corner:
    """The corner from signoff's environment, or one given by hand for make targets."""

    def __init__(self, process=None, vdd=None, temp=None, passives=None, seed=1, extracted=False):
        env = os.environ
        if "SIGNOFF_HEADER" in env and process is None:
            self.name = env["SIGNOFF_CORNER"]
            self.vdd = float(env["SIGNOFF_VDD"])
            self.temp = float(env["SIGNOFF_TEMP"])
            self.dir = Path(env["SIGNOFF_DIR"])
            self.header = Path(env["SIGNOFF_HEADER"]).read_text()
            self.cells = Path(env["SIGNOFF_NETLIST"]).read_text()
        else:
            passives = {kind: PROCESS_CORNERS[process] for kind in PASSIVES} | (passives or {})
            crossed = "".join(f"_{kind}_{value}" for kind, value in passives.items() if value != PROCESS_CORNERS[process])
            self.name = f"{process}_{vdd}V_{temp}C{crossed}" + (f"_seed{seed}" if seed != 1 else "")
            sources = [ROOT / "spice" / f"{cell}.sp" for cell in CELLS]
            if extracted:
                if not EXTRACTED_CORE.exists():
                    raise BenchError(f"no {EXTRACTED_CORE.relative_to(ROOT)}: run make pex first")
                sources[0] = EXTRACTED_CORE
                self.name += "_extracted"
            self.vdd = float(vdd)
            self.temp = float(temp)
            self.dir = ROOT / "build" / "bench" / self.name
            self.header = kit_header(process, self.vdd, self.temp, passives, seed)
            self.cells = "".join(inline_includes(source) for source in sources)
        self.dir.mkdir(parents=True, exist_ok=True)

    @property
    def ibias(self):
        # PTAT reference, 100 uA at 27 C
        return 100e-6 * (self.temp + 273.15) / 300.15


def corner_from_arguments(parser):
    """Add the hand-given corner options to parser, parse, and return (arguments, corner)."""
    parser.add_argument("--process", choices=sorted(PROCESS_CORNERS))
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    for kind in PASSIVES:
        parser.add_argument(f"--{kind}", choices=sorted(set(PROCESS_CORNERS.values())),
                            help=f"{kind} corner when crossed against the process")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--extracted", action="store_true", help="simulate the extracted core of make pex")
    arguments = parser.parse_args()
    given = [arguments.process, arguments.vdd, arguments.temp]
    if "SIGNOFF_HEADER" not in os.environ and None in given:
        parser.error("outside signoff, give the corner as --process, --vdd and --temp")
    passives = {kind: getattr(arguments, kind) for kind in PASSIVES if getattr(arguments, kind)}
    return arguments, Corner(arguments.process, arguments.vdd, arguments.temp, passives, arguments.seed,
                             arguments.extracted)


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
            text.append(inline_includes(Path(path).parent / line.split()[1].strip("'\"")))
        else:
            text.append(line)
    return "\n".join(text) + "\n"


def write_spiceinit(folder):
    osdi = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {osdi}/{name}" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def netlist_text(corner):
    return corner.cells + (ROOT / "spice" / "orpid.sp").read_text() + (ROOT / "benches" / "cml_latch.sp").read_text()


def npn_devices(corner):
    return find_devices(netlist_text(corner), "orpid", "x1", TOP_NETS, "npn13G2")


def vector(node):
    return "0" if node == "0" else f"v({node})"


def testbench(corner, fin, amplitude=SOURCE_AMPLITUDE, supply=None, ramp=None, noise=1.0, ibias_rc=None,
              damping=0):
    """The bench circuit around orpid: source, bias sink, latch load and tank noise.

    A damping (1/s) makes the input a decaying burst, which starts the core without holding it.
    """
    vdd = corner.vdd
    if supply is None and ramp is None:
        supply_lines = [f"VSUP vcc 0 {vdd}"]
    elif ramp is not None:
        supply_lines = [f"VSUP vcc 0 pwl(0 0 {ramp} {vdd})"]
    else:
        supply_lines = [f"VSUP vsup 0 {supply}", "RSUP vsup vcc 0.5"]
    return "\n".join([
        "* SUPPLY",
        *supply_lines,
        "",
        "* INPUT, 100 ohm differential source",
        f"VIP sinp 0 sin(0 {amplitude} {fin} 0 {damping:g})",
        f"VIN sinn 0 sin(0 {-amplitude} {fin} 0 {damping:g})",
        "RSP sinp inp 50",
        "RSN sinn inn 50",
        "",
        "* IBIAS SINK, a real NMOS mirror with a PTAT reference",
        f"IREF 0 nref {corner.ibias:.6e}",
        "XMR nref nref 0 0 sg13_lv_nmos w=20u l=1u ng=4",
        *sink_lines(ibias_rc),
        "",
        "* DEVICE UNDER TEST",
        "X1 vcc 0 inp inn ibias outp outn orpid",
        "",
        "* LATCH LOAD ON ITS OWN SUPPLY",
        f"VLATCH vddl 0 {vdd}",
        "XLATCH vddl 0 outp outn dl dlb ql qlb cml_latch",
        "RDL vddl dl 1k",
        "RDLB vddl dlb 1k",
        "IDL dl 0 0.3m",
        "",
        "* TANK NOISE",
        *([f"INOISE x1.cp x1.cn dc 0 trrandom(2 {NOISE_STEP} 0 {noise * NOISE_DRAW:.6e} 0)"] if noise else []),
        "",
    ])


def sink_lines(time_constant):
    if time_constant is None:
        return ["XMS ibias nref 0 0 sg13_lv_nmos w=20u l=1u ng=4"]
    # A slow bias source for the start-up check: the sink's gate follows through an RC.
    return [
        "XMS ibias nref_slow 0 0 sg13_lv_nmos w=20u l=1u ng=4",
        "RREF_SLOW nref nref_slow 10k",
        f"CREF_SLOW nref_slow 0 {time_constant / 10e3:.6e}",
    ]


def deck(corner, body, control):
    return "\n".join([
        "orpid bench",
        corner.header,
        netlist_text(corner),
        body,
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
        nodes.update(n for n in (device.nodes[0], device.nodes[2]) if n != "0")
    probes = npn_collector_probes(devices)
    lines = [
        "save " + " ".join(sorted(nodes) + probes + list(extra)),
        f"tran {step} {stop} 0 {step}",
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
    for device, probe in zip(devices, probes):
        lines.append(f"let peak = vecmax({probe})")
        lines.append(f'echo "IC {device.path} $&peak"')
    return lines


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

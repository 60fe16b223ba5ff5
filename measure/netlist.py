import re
from dataclasses import dataclass


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    path: str  # hierarchical instance name, e.g. x1.xcore.xdiv.xqt
    nodes: tuple  # flattened node names, as ngspice prints them
    emitters: int = 1  # Nx of an npn13G2
    parameters: tuple = ()  # the instance's name=value words, lowercased


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def parse_subckts(text):
    """Return {name: (ports, instance lines)} for every subcircuit in text, names lowercased."""
    subckts = {}
    current = None
    for line in _logical_lines(text.lower()):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt {words[1]}")
            ports = [w for w in words[2:] if "=" not in w and w != "params:"]
            current = (words[1], ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise NetlistError(".ends with no .subckt")
            subckts[current[0]] = (current[1], current[2])
            current = None
        elif current is not None and words[0].startswith("x"):
            current[2].append(words)
    if current is not None:
        raise NetlistError(f".subckt {current[0]} has no .ends")
    return subckts


def find_devices(text, top, instance, nets, kind):
    """Instances of subcircuit `kind` inside `instance` of `top`, whose ports the bench ties to `nets`."""
    subckts = parse_subckts(text)
    top, kind = top.lower(), kind.lower()
    if top not in subckts:
        raise NetlistError(f"no subcircuit {top}")
    ports = subckts[top][0]
    if len(ports) != len(nets):
        raise NetlistError(f"{len(nets)} nets for {len(ports)} ports of {top}")
    found = []

    def walk(name, path, mapping):
        for words in subckts[name][1]:
            nodes_and_name = [w for w in words[1:] if "=" not in w]
            child = nodes_and_name[-1]
            local = [node if node == "0" else mapping.get(node, f"{path}.{node}") for node in nodes_and_name[:-1]]
            child_path = f"{path}.{words[0]}"
            if child == kind:
                parameters = tuple(w for w in words[1:] if "=" in w)
                sizes = dict(w.split("=", 1) for w in parameters)
                found.append(Device(child_path, tuple(local), int(float(sizes.get("nx", 1))), parameters))
            elif child in subckts:
                child_ports = subckts[child][0]
                if len(child_ports) != len(local):
                    raise NetlistError(f"{child_path}: {len(local)} nodes for {len(child_ports)} ports of {child}")
                walk(child, child_path, dict(zip(child_ports, local)))

    walk(top, instance.lower(), dict(zip(ports, [n.lower() for n in nets])))
    return found


def flat_name(path):
    """A path as a flat extraction spells it: x1.xcore.xdiv.xqt becomes x1_xcore_xdiv_xqt."""
    return path.lower().replace(".", "_")


def belongs_to(path, instance):
    """Whether device `path` is the schematic instance `instance`, its flat copy, or one of its split parts."""
    name, key = flat_name(path), flat_name(instance)
    return name == key or name.startswith(key + "_")


def devices_of(devices, instance):
    """Every device drawn for `instance`; an instance with none is an error."""
    found = [d for d in devices if belongs_to(d.path, instance)]
    if not found:
        raise NetlistError(f"no device for {instance}")
    return found


def npn_collector_probes(devices):
    """ngspice vectors of the collector currents of npn13G2 devices."""
    return [f"@q.{d.path}.qnpn13g2[ic]" for d in devices]

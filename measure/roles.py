# ----------------------------------------------------------------------------
# roles.py  ota1's devices in int1, found by their nets
# ----------------------------------------------------------------------------
# The extracted int1 is flat and its devices are renumbered, so a device is
# known by what it connects to. The schematic's ota1 instance is expanded the
# same way, with its inner nets named as the extraction names them (xota_tail).
import re

from . import waves

MOS = re.compile(r"sky130_fd_pr__[np]fet_01v8(_lvt)?$")

# role: (gate nets, nets of which the drain or source must touch one)
RULES = {
    "tail": (("vbp",), ("xota_tail",)),
    "tail_cmfb": (("xota_cmc",), ("xota_tail",)),
    "pair": (("sump", "sumn"), ("xota_tail",)),
    "sink": (("vbn",), ("xota_foldp", "xota_foldn")),
    "sink_lower": (("vbn",), ("xota_midp", "xota_midn")),
    "casn": (("vcasn",), ("xota_foldp", "xota_foldn")),
    "casp": (("vcasp",), ("xota_srcp", "xota_srcn")),
    "top": (("vbp",), ("xota_srcp", "xota_srcn")),
}


def subcircuits(path):
    """{name: (ports, [card tokens])} of every .subckt in a SPICE file, lower case."""
    try:
        with open(path) as handle:
            text = handle.read().lower()
    except OSError as error:
        raise waves.WaveError(f"{path}: {error.strerror}") from None
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    found, current = {}, None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            current = found.setdefault(words[1], (ports, []))
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            current[1].append(words)
    return found


def flatten(found, cell, instance="", nets=None):
    """[(path, [d, g, s, b], model)] of the MOS devices under cell; the inner
    nets of a sub-instance are named instance_net, its devices instance.name."""
    if cell not in found:
        raise waves.WaveError(f"no subcircuit {cell}")
    ports, cards = found[cell]
    nets = nets or {port: port for port in ports}

    def net(name):
        return nets.get(name, f"{instance.replace('.', '_')}_{name}" if instance else name)

    devices = []
    for words in cards:
        if not words[0].startswith("x"):
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        model = nodes[-1]
        if MOS.match(model) and len(nodes) == 5:
            path = f"{instance}.{words[0]}" if instance else words[0]
            devices.append((path, [net(node) for node in nodes[:4]], model))
        elif model in found and not MOS.match(model):
            inner_ports = found[model][0]
            if len(inner_ports) != len(nodes) - 1:
                raise waves.WaveError(f"{words[0]}: {len(nodes) - 1} nodes for {len(inner_ports)} ports of {model}")
            inner = {port: net(node) for port, node in zip(inner_ports, nodes[:-1])}
            devices += flatten(found, model, f"{instance}.{words[0]}" if instance else words[0], inner)
    return devices


def roles(path, cell="int1", instance="xint1"):
    """{device path as ngspice names it, such as xint1.x12 or xint1.xota.xtail: role}."""
    found = {}
    for device, (drain, gate, source, _), _ in flatten(subcircuits(path), cell):
        for role, (gates, channel) in RULES.items():
            if gate in gates and (drain in channel or source in channel):
                found[f"{instance}.{device}"] = role
                break
    missing = [role for role in RULES if role not in found.values()]
    if missing:
        raise waves.WaveError(f"{path}: no device of role {', '.join(missing)} in {cell}")
    return found

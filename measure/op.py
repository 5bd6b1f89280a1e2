# ----------------------------------------------------------------------------
# op.py  saturation margins of ota1's devices from ngspice's show
# ----------------------------------------------------------------------------
import argparse
import math
import sys

from . import roles, waves

# printed figure: roles whose least |Vds| - |Vdsat| it takes
MARGINS = {
    "tail_margin_v": ("tail", "tail_cmfb"),
    "pair_margin_v": ("pair",),
    "sink_margin_v": ("sink",),
    "casn_margin_v": ("casn",),
    "casp_margin_v": ("casp",),
    "top_margin_v": ("top",),
}
# the output devices; the lower sinks run in triode by design
OUTPUT = ("sink", "casn", "casp", "top")


def read_show(path):
    """{device path: {parameter: value}} from `show m : vds vdsat`. ngspice cuts
    each name to a column, so the model's part after the last dot is dropped."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise waves.WaveError(f"{path}: {error.strerror}") from None
    found, names = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].endswith(":"):
            continue
        if words[0] == "device":
            names = []
            for name in words[1:]:
                parts = name.lower().split(".")
                if parts[0] != "m" or len(parts) < 3:
                    raise waves.WaveError(f"{path}: device name {name} is not m.PATH.MODEL")
                names.append(".".join(parts[1:-1]))
            for name in names:
                found.setdefault(name, {})
        elif names is not None and words[0] != "model":
            if len(words) != len(names) + 1:
                raise waves.WaveError(f"{path}: {words[0]} has {len(words) - 1} values for {len(names)} devices")
            for name, value in zip(names, words[1:]):
                try:
                    found[name][words[0]] = float(value)
                except ValueError:
                    raise waves.WaveError(f"{path}: {words[0]} of {name} is {value}") from None
    if not found:
        raise waves.WaveError(f"{path}: no devices")
    return found


def margins(values, role_of):
    """{figure: least |Vds| - |Vdsat| over the devices of its roles}, and out_margin_v."""
    by_role = {}
    for device, role in role_of.items():
        if device not in values:
            raise waves.WaveError(f"device {device} ({role}) is not in the operating point")
        point = values[device]
        if "vds" not in point or "vdsat" not in point:
            raise waves.WaveError(f"device {device} has no vds or vdsat")
        margin = abs(point["vds"]) - abs(point["vdsat"])
        if not math.isfinite(margin):
            raise waves.WaveError(f"device {device}: margin {margin}")
        by_role[role] = min(margin, by_role.get(role, math.inf))
    found = {name: min(by_role[role] for role in group) for name, group in MARGINS.items()}
    found["out_margin_v"] = min(by_role[role] for role in OUTPUT)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.op")
    parser.add_argument("show", help="ngspice's `show m : vds vdsat` written to a file")
    parser.add_argument("--cells", required=True, help="the run's netlist holding int1")
    args = parser.parse_args(argv)
    try:
        found = margins(read_show(args.show), roles.roles(args.cells))
    except waves.WaveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

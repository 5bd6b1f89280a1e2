# ----------------------------------------------------------------------------
# noise.py  input-referred noise of an OTA, split by device role
# ----------------------------------------------------------------------------
import argparse
import math
import re
import sys

from . import roles, waves

# Noise sources that ngspice names after each device's total; 1overf is flicker, the rest thermal or shot.
SOURCES = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs", "thermal"}
# printed role: the device roles of measure.roles that it gathers
ROLES = {"pair": ("pair",), "sink": ("sink", "sink_lower"), "top": ("top",), "cascode": ("casn", "casp"),
         "tail": ("tail", "tail_cmfb")}
AGREEMENT = 0.01


def read(path):
    """{(device, source): V rms} from ngspice's print of an integrated noise plot, and the total."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise waves.WaveError(f"{path}: {error.strerror}") from None
    values = {}
    for name, value in re.findall(r"(?m)^\s*(inoise_total\S*)\s*=\s*(\S+)\s*$", text):
        try:
            values[name.lower()] = float(value)
        except ValueError:
            raise waves.WaveError(f"{path}: {name} is not a number") from None
    if "inoise_total" not in values:
        raise waves.WaveError(f"{path}: no inoise_total")
    parts = {}
    for name, value in values.items():
        if name == "inoise_total":
            continue
        if not math.isfinite(value) or value < 0:
            raise waves.WaveError(f"{path}: {name} = {value}")
        # transistors name their sources after a dot, resistors after an underscore
        rest = name[len("inoise_total") + 1:]
        for mark in ".", "_":
            device, _, source = rest.rpartition(mark)
            if source in SOURCES:
                parts[(device, source)] = value
                break
    if not parts:
        raise waves.WaveError(f"{path}: no device contributions")
    total = values["inoise_total"]
    summed = math.sqrt(sum(value**2 for value in parts.values()))
    if not math.isfinite(total) or abs(summed - total) > AGREEMENT * total:
        raise waves.WaveError(f"{path}: the contributions add to {summed:.4g} V, the total is {total:.4g} V")
    return parts, total


def role(device, role_of):
    """The printed role of a noise source's device (m.PATH.MODEL or r.PATH), or None."""
    path = device.split(".")[1:-1] if device.startswith("m.") else device.split(".")[1:]
    found = role_of.get(".".join(path))
    for name, members in ROLES.items():
        if found in members:
            return name
    return None


def split(parts, role_of):
    """V rms by (role, 'thermal' or 'flicker'), with 'other' for everything outside the OTA's roles."""
    power = {}
    for (device, source), value in parts.items():
        key = (role(device, role_of) or "other", "flicker" if source == "1overf" else "thermal")
        power[key] = power.get(key, 0.0) + value**2
    for name in ROLES:
        if (name, "thermal") not in power:
            raise waves.WaveError(f"no noise from a device of role {name}")
    return {key: math.sqrt(value) for key, value in power.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.noise")
    parser.add_argument("band", help="integrated noise over the signal band, 20 Hz to 20 kHz")
    parser.add_argument("wide", help="integrated noise from 1 Hz to 20 kHz")
    parser.add_argument("--cells", required=True, help="the run's netlist holding int1, whose devices get roles")
    args = parser.parse_args(argv)
    try:
        band_parts, band_total = read(args.band)
        wide_parts, wide_total = read(args.wide)
        role_of = roles.roles(args.cells)
        band = split(band_parts, role_of)
        wide = split(wide_parts, role_of)
    except waves.WaveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    def kind(found, which):
        return math.sqrt(sum(value**2 for (_, name), value in found.items() if name == which))

    print(f"vn_in_uv = {1e6 * band_total:.4f}")
    print(f"vn_thermal_uv = {1e6 * kind(band, 'thermal'):.4f}")
    print(f"vn_flicker_uv = {1e6 * kind(band, 'flicker'):.4f}")
    print(f"vn_in_1hz_uv = {1e6 * wide_total:.4f}")
    print(f"vn_flicker_1hz_uv = {1e6 * kind(wide, 'flicker'):.4f}")
    for name in [*ROLES, "other"]:
        for which in ("thermal", "flicker"):
            print(f"vn_{name}_{which}_uv = {1e6 * band.get((name, which), 0.0):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

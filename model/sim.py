# ----------------------------------------------------------------------------
# sim.py  build and run the behavioural model's testbenches
# ----------------------------------------------------------------------------
import argparse
import math
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from . import sndr

MODEL = Path(__file__).resolve().parent
IDEAL = MODEL / "ideal.params"
SOURCES = {
    "tb_sdm": ["sdm_params.sv", "sdm_integrator.sv", "sdm_reference.sv", "sdm_comparator.sv",
               "sdm_noise.sv", "sdm_model.sv", "tb_sdm.sv"],
    "tb_int1": ["sdm_params.sv", "sdm_integrator.sv", "tb_int1.sv"],
    "tb_noise": ["sdm_params.sv", "sdm_noise.sv", "tb_noise.sv"],
}
SIMULATORS = ("verilator", "icarus")

# Verilator: its own -O3, the C++ at -O2, two build jobs; the testbenches'
# clocks use delays computed from fs, which it cannot see as non-zero.
VERILATOR_FLAGS = ["--binary", "-O3", "-j", "2", "-Wno-ZERODLY",
                   "-MAKEFLAGS", "OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2"]
ICARUS_FLAGS = ["-g2012"]

FIGURE = re.compile(r"^(\w+) = (\S+)$")
TAIL_LINES = 20


class SimulationError(RuntimeError):
    pass


# ---- parameters ------------------------------------------------------------

def read_params(path=IDEAL):
    """{name: value} from a params file; the simulators check names and values."""
    params = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            line = line.split("#", 1)[0].strip()
            if not line:
                continue
            name, equals, value = line.partition("=")
            if not equals:
                raise SimulationError(f"{path}:{number}: not 'name = value'")
            params[name.strip()] = float(value)
    return params


def write_params(params, path):
    with open(path, "w") as handle:
        for name, value in params.items():
            handle.write(f"{name} = {value if isinstance(value, str) else repr(float(value))}\n")
    return Path(path)


# ---- build and run ---------------------------------------------------------

def _folder(folder):
    path = Path(folder) if folder else Path(tempfile.mkdtemp(prefix="sdm_model_"))
    if MODEL in [path.resolve(), *path.resolve().parents]:
        raise SimulationError(f"{path}: builds stay out of the source tree")
    path.mkdir(parents=True, exist_ok=True)
    return path.resolve()


def _tail(text):
    return "\n".join(text.strip().splitlines()[-TAIL_LINES:])


def build(bench, simulator="verilator", folder=None):
    """The executable (Verilator) or vvp file (Icarus) of one testbench, rebuilt when a source is newer."""
    if simulator not in SIMULATORS:
        raise SimulationError(f"unknown simulator {simulator}")
    sources = [str(MODEL / name) for name in SOURCES[bench]]
    folder = _folder(folder)
    if simulator == "verilator":
        objects = folder / f"verilator_{bench}"
        target = objects / bench
        command = ["verilator", *VERILATOR_FLAGS, "--Mdir", str(objects), "--top-module", bench, "-o", bench, *sources]
    else:
        target = folder / f"{bench}.vvp"
        command = ["iverilog", *ICARUS_FLAGS, "-o", str(target), *sources]
    if target.exists() and all(Path(source).stat().st_mtime < target.stat().st_mtime for source in sources):
        return target
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or not target.exists():
        raise SimulationError(f"{simulator} could not build {bench}:\n{_tail(result.stdout + result.stderr)}")
    return target


def run(bench, params, plusargs=(), simulator="verilator", folder=None):
    """Standard output of one testbench run; params is a dict or a params file."""
    folder = _folder(folder)
    target = build(bench, simulator, folder)
    if isinstance(params, dict):
        params = write_params(params, folder / f"{bench}_{simulator}.params")
    params = Path(params).resolve()
    arguments = [f"+params={params}", *plusargs]
    command = [str(target), *arguments] if simulator == "verilator" else ["vvp", "-n", str(target), *arguments]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise SimulationError(f"{bench} in {simulator} failed ({result.returncode}):\n"
                              f"{_tail(result.stdout + result.stderr)}")
    return result.stdout


def figures(text, names=()):
    """{name: value} of the 'name = value' lines; a garbled one or a missing name raises."""
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if " = " not in line:
            continue
        match = FIGURE.match(line)
        try:
            value = float(match.group(2)) if match else math.nan
        except ValueError:
            value = math.nan
        if not match or not math.isfinite(value):
            raise SimulationError(f"garbled figure line: {line!r}")
        found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"missing figures: {', '.join(missing)}")
    return found


# ---- testbenches -----------------------------------------------------------

def sdm(params, amplitude, bin_index, length, warmup=64, seed=1, noise=True, simulator="verilator",
        folder=None):
    """Bits (+1/-1) after the warm-up and {x1_peak, x2_peak} of a coherent sine through the modulator."""
    folder = _folder(folder)
    bits_path = folder / f"bits_{simulator}.txt"
    bits_path.unlink(missing_ok=True)
    plusargs = [f"+amplitude={float(amplitude)!r}", f"+bin={bin_index}", f"+length={length}", f"+warmup={warmup}",
                f"+seed={seed}", f"+noise={int(bool(noise))}", f"+bits={bits_path}"]
    found = figures(run("tb_sdm", params, plusargs, simulator, folder), ["x1_peak", "x2_peak"])
    return sndr.read_bits(bits_path, length), found


def int1(params, sequences, simulator="verilator", folder=None):
    """{name: end value} of int1 through sequences of (name, last window, [(u, bit), ...]), bit +1 or -1 (or 1/0)."""
    folder = _folder(folder)
    steps = folder / f"steps_{simulator}.txt"
    with open(steps, "w") as handle:
        for name, window, cycles in sequences:
            pairs = " ".join(f"{float(u)!r} {1 if bit > 0 else 0}" for u, bit in cycles)
            handle.write(f"{name} {float(window)!r} {pairs}\n")
    names = [name for name, _, _ in sequences]
    return figures(run("tb_int1", params, [f"+steps={steps}"], simulator, folder), names)


def noise(params, count, average=1, seed=1, simulator="verilator", folder=None):
    """count samples of int1's input-referred noise, each the mean of `average` cycles."""
    folder = _folder(folder)
    samples = folder / f"noise_{simulator}.txt"
    samples.unlink(missing_ok=True)
    run("tb_noise", params, [f"+count={count}", f"+average={average}", f"+seed={seed}", f"+samples={samples}"],
        simulator, folder)
    values = np.loadtxt(samples, ndmin=1)
    if len(values) != count:
        raise SimulationError(f"{samples}: {len(values)} samples, {count} asked for")
    return values


# ---- command line ----------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.sim")
    parser.add_argument("--params", default=str(IDEAL))
    parser.add_argument("--simulator", choices=SIMULATORS, default="verilator")
    parser.add_argument("--folder", help="build and run folder, outside the source tree")
    commands = parser.add_subparsers(dest="command", required=True)
    tone = commands.add_parser("sdm", help="coherent sine through the modulator, SNDR and peaks")
    tone.add_argument("--amplitude", type=float, default=0.4, help="peak differential volts")
    tone.add_argument("--bin", type=int, default=13)
    tone.add_argument("--length", type=int, default=1 << 16)
    tone.add_argument("--osr", type=int, default=128)
    tone.add_argument("--seed", type=int, default=1)
    tone.add_argument("--no-noise", action="store_true")
    steps = commands.add_parser("int1", help="end values of int1 through a +steps file")
    steps.add_argument("steps")
    args = parser.parse_args(argv)

    try:
        if args.command == "sdm":
            bits, found = sdm(args.params, args.amplitude, args.bin, args.length, seed=args.seed,
                              noise=not args.no_noise, simulator=args.simulator, folder=args.folder)
            found = {**sndr.measure(bits, args.bin, args.osr), **found}
        else:
            steps_path = Path(args.steps).resolve()
            found = figures(run("tb_int1", args.params, [f"+steps={steps_path}"], args.simulator, args.folder))
    except (OSError, SimulationError, sndr.BitstreamError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

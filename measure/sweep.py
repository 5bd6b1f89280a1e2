# ----------------------------------------------------------------------------
# sweep.py  the modulator's DC transfer, one ngspice run an input
# ----------------------------------------------------------------------------
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import bits, waves

BENCHES = Path(__file__).resolve().parent.parent / "benches"
INPUTS = {"neg": -0.4, "zero": 0.0, "pos": 0.4}


class SweepError(RuntimeError):
    pass


def inline(path):
    """A deck's lines with every .include of a bench file put in place; other includes made absolute."""
    lines = []
    for line in path.read_text().splitlines():
        if line.lower().startswith(".include"):
            target = (path.parent / line.split()[1]).resolve()
            if target.parent == BENCHES:
                lines.extend(inline(target))
            else:
                lines.append(f".include {target}")
        else:
            lines.append(line)
    return lines


def deck(header, netlist, vin):
    """mod_sweep.sp on signoff's header and netlist, at one input."""
    title, *body = inline(BENCHES / "mod_sweep.sp")
    text = "\n".join([title, *Path(header).read_text().splitlines()[1:],
                      f".include {Path(netlist).resolve()}", *body]) + "\n"
    text, count = re.subn(r"(?m)^\.param vin=\S+$", f".param vin={vin}", text)
    if count != 1:
        raise SweepError(f"mod_sweep.sp: '.param vin=' found {count} times, once needed")
    return text


def simulate(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    (folder / "run.sp").write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=environment).returncode
    output = (folder / "run.log").read_text()
    if status or re.search(r"(?im)^\s*error", output):
        raise SweepError(f"{folder.name}: ngspice failed (status {status}); see {folder / 'run.log'}")
    return bits.mean(bits.sample(waves.read(str(folder / "sweep.txt"), ["v(clk)", "v(d)", "v(vdd)"])))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.sweep")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if None in (args.header, args.netlist, args.folder):
        print("error: header, netlist and folder are needed (signoff sets them)", file=sys.stderr)
        return 1
    try:
        decks = {name: deck(args.header, args.netlist, vin) for name, vin in INPUTS.items()}
        with ThreadPoolExecutor(max_workers=len(decks)) as pool:
            runs = {name: pool.submit(simulate, Path(args.folder) / name, text) for name, text in decks.items()}
            means = {name: run.result() for name, run in runs.items()}
    except (SweepError, waves.WaveError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in means.items():
        print(f"mean_{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

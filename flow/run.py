# ----------------------------------------------------------------------------
# run.py  sinc3 through OpenROAD, then slack per corner
# ----------------------------------------------------------------------------
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

PACKAGE = Path(__file__).resolve().parent
ROOT = PACKAGE.parent
CONFIG = PACKAGE / "config.mk"
CONSTRAINTS = PACKAGE / "constraint.sdc"
TIMING_SCRIPT = PACKAGE / "timing.tcl"
DEFAULT_FOLDER = ROOT / "build" / "flow" / "sinc3"

DESIGN = "sinc3"
PLATFORM = "sky130hd"
VARIANT = "base"
CORNERS = ("slow", "fast")
CHECKS = (("setup", "max"), ("hold", "min"))
LOG_TAIL = 30

SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$", re.MULTILINE)
PATH_TYPE = re.compile(r"^Path Type: (\S+)\s*$", re.MULTILINE)
HEADER = re.compile(r"^(corner|unannotated_loaded_drivers) (\S+)\s*$", re.MULTILINE)


class FlowError(RuntimeError):
    pass


# ---- report parsing --------------------------------------------------------
def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: report missing")
    return path.read_text(errors="replace")


def worst_slack(text, corner, delay, source="report"):
    """Worst slack in ns of an OpenSTA path report with the header of timing.tcl."""
    header = dict(HEADER.findall(text))
    if header.get("corner") != corner:
        raise FlowError(f"{source}: not a report of corner {corner}")
    unannotated = header.get("unannotated_loaded_drivers")
    if unannotated is None or not unannotated.isdigit():
        raise FlowError(f"{source}: no parasitic annotation count")
    if int(unannotated):
        raise FlowError(f"{source}: {unannotated} loaded drivers have no parasitics")

    path_types = PATH_TYPE.findall(text)
    slacks = SLACK.findall(text)
    if not slacks:
        raise FlowError(f"{source}: no path slack found")
    if len(path_types) != len(slacks) or set(path_types) != {delay}:
        raise FlowError(f"{source}: paths are not all of type {delay}")

    values = []
    for number, state in slacks:
        try:
            value = float(number)
        except ValueError:
            raise FlowError(f"{source}: slack {number!r} is not a number") from None
        violated = state == "VIOLATED"
        if not math.isfinite(value) or (value > 0 if violated else value < 0):
            raise FlowError(f"{source}: slack {number} ({state}) is inconsistent")
        # A miss smaller than the last digit prints as zero: keep it negative.
        if violated and value == 0:
            decimals = len(number.partition(".")[2])
            value = -(10.0 ** -decimals)
        values.append(value)
    return min(values)


def route_violations(text, source="report"):
    """Count of markers in a detailed router's DRC report; an empty report is clean."""
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if re.match(r"violation type: \S", line):
            count += 1
        elif not (line[0].isspace() and count):
            raise FlowError(f"{source}:{number}: not a DRC marker line")
    return count


# ---- flow ------------------------------------------------------------------
def environment():
    env = dict(os.environ)
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not env.get(name):
            raise FlowError(f"{name} is not set")
    # Yosys's abc hangs with a long TMPDIR.
    env["TMPDIR"] = "/tmp"
    return env


def make(work, env, targets, log):
    command = [
        "make", "-f", str(Path(env["FLOW_HOME"]) / "Makefile"),
        f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", *targets,
    ]
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=work, env=env, stdout=handle,
                                stderr=subprocess.STDOUT)
    if result.returncode:
        tail = Path(log).read_text(errors="replace").splitlines()[-LOG_TAIL:]
        raise FlowError(f"make {' '.join(targets)} failed ({log}):\n" + "\n".join(tail))


def flow_variables(work, env, names):
    log = work / "variables.log"
    make(work, env, ["-s", *(f"print-{name}" for name in names)], log)
    values = {}
    for line in log.read_text().splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"flow variables not set: {' '.join(missing)}")
    return values


def corner_timing(work, env, corner, liberty, results):
    log = work / f"timing_{corner}.log"
    timing_env = dict(env, FLOW_CORNER=corner, FLOW_LIBERTY=liberty,
                      FLOW_ODB=str(results / "6_final.odb"),
                      FLOW_SPEF=str(results / "6_final.spef"),
                      FLOW_SDC=str(CONSTRAINTS), FLOW_REPORT_DIR=str(work))
    for name in ("FLOW_ODB", "FLOW_SPEF"):
        if not Path(timing_env[name]).is_file():
            raise FlowError(f"{timing_env[name]}: missing")
    with open(log, "w") as handle:
        result = subprocess.run(
            ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(TIMING_SCRIPT)],
            cwd=work, env=timing_env, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode:
        raise FlowError(f"timing at {corner} failed ({log})")
    slacks = {}
    for check, delay in CHECKS:
        report = work / f"timing_{corner}_{check}.rpt"
        slacks[check] = worst_slack(read_report(report), corner, delay, str(report))
    return slacks


def run(folder):
    env = environment()
    work = Path(folder).resolve() / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    start = time.monotonic()
    make(work, env, ["finish"], work / "flow.log")
    variables = flow_variables(work, env, [f"{corner.upper()}_LIB_FILES" for corner in CORNERS])
    results = work / "results" / PLATFORM / DESIGN / VARIANT
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT

    lines = []
    for corner in CORNERS:
        slacks = corner_timing(work, env, corner, variables[f"{corner.upper()}_LIB_FILES"], results)
        lines += [f"{check}_slack_{corner}_ns = {slacks[check]:.4f}" for check, _ in CHECKS]
    drc = reports / "5_route_drc.rpt"
    lines.append(f"route_violations = {route_violations(read_report(drc), str(drc))}")

    print("\n".join(lines))
    print(f"flow and timing took {time.monotonic() - start:.0f} s in {work}", file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(description="sinc3 through the OpenROAD flow, then slack per corner")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR") or DEFAULT_FOLDER,
                        help="work folder (default $SIGNOFF_DIR, else build/flow/sinc3)")
    args = parser.parse_args(argv)
    try:
        run(args.folder)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

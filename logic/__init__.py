# ----------------------------------------------------------------------------
# __init__.py  running the decimator's testbenches and reading their figures
# ----------------------------------------------------------------------------
import os
import re
import subprocess
from pathlib import Path

ROOT       = Path(__file__).resolve().parent.parent
RTL        = ROOT / "rtl"
TAIL_LINES = 20          # of a failing command's output, in the error


class LogicError(RuntimeError):
    pass


def folder(name):
    """$SIGNOFF_DIR, or build/logic/NAME in the project, made if missing."""
    path = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / name)
    path.mkdir(parents=True, exist_ok=True)
    return path


def run(command, cwd):
    """The command's standard output; a LogicError if it cannot start or exits non-zero."""
    try:
        result = subprocess.run([str(part) for part in command], cwd=cwd, capture_output=True, text=True)
    except OSError as error:
        raise LogicError(f"{command[0]}: {error}") from error
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-TAIL_LINES:])
        raise LogicError(f"{Path(str(command[0])).name} exited with {result.returncode}:\n{tail}")
    return result.stdout


def figures(text, names):
    """Each name's count from exactly one line `name = N`, N a whole number; a line that starts
    with a name in any other form is garbled."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        for name in names:
            if not re.match(rf"\s*{name}\b", line):
                continue
            match = re.fullmatch(rf"\s*{name}\s*=\s*(\d+)\s*", line)
            if not match:
                raise LogicError(f"line {number} is garbled: {line!r}")
            if name in found:
                raise LogicError(f"line {number} gives {name} a second time")
            found[name] = int(match.group(1))
    missing = [name for name in names if name not in found]
    if missing:
        raise LogicError(f"the simulator's output lacks {', '.join(missing)}")
    return found

# ----------------------------------------------------------------------------
# reset.py  unknown sinc3 outputs after reset, in Icarus Verilog
# ----------------------------------------------------------------------------
import argparse
import sys

from . import RTL, LogicError, figures, folder, run

NAMES   = ("unknown_outputs",)
SOURCES = (RTL / "sinc3.sv", RTL / "sinc3_reset_tb.sv")


def build(where):
    program = where / "sinc3_reset_tb.vvp"
    run(["iverilog", "-g2012", "-Wall", "-s", "sinc3_reset_tb", "-o", program, *SOURCES], where)
    return program


def simulate(program, where):
    output = run(["vvp", "-n", program], where)
    return output, figures(output, NAMES)


def main(argv=None):
    argparse.ArgumentParser(prog="python3 -m logic.reset").parse_args(argv)
    where = folder("reset")
    try:
        output, result = simulate(build(where), where)
    except LogicError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    (where / "sinc3_reset_tb.log").write_text(output)
    for name in NAMES:
        print(f"{name} = {result[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ----------------------------------------------------------------------------
# bench.py  sinc3 words against a direct convolution, in Verilator
# ----------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

from model import loop, sim

from . import RTL, LogicError, figures, folder, run

NAMES     = ("failures", "words_checked")
LENGTH    = 1 << 14
AMPLITUDE = 0.4          # V differential peak: -6 dBFS of Vref = 0.8 V
TONE_HZ   = 1e3
LINE_BITS = 128          # one word's worth a line
SEED      = 1            # Verilator's draw for the registers' start values
SOURCES   = (RTL / "sinc3.sv", RTL / "sinc3_tb.sv")


def model_bits(path, length=LENGTH):
    """length bits of the SystemVerilog model at -6 dBFS, written as 0 and 1.

    The model runs with model/ideal.params: the ideal loop with its kT/C noise at 125 C."""
    bin_index = loop.coherent_bin(TONE_HZ, length)
    try:
        bits, _ = sim.sdm(sim.IDEAL, AMPLITUDE, bin_index, length, folder=Path(path).parent / "model")
    except sim.SimulationError as error:
        raise LogicError(f"the model's bitstream: {error}") from None
    text = "".join("1" if bit > 0 else "0" for bit in bits)
    lines = [text[start:start + LINE_BITS] for start in range(0, len(text), LINE_BITS)]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def build(where):
    """Verilator's binary of the bench; registers that reset leaves alone start at random values."""
    run(["verilator", "--binary", "-j", "2", "--x-initial", "unique", "--x-assign", "unique",
         "--top-module", "sinc3_tb", "--Mdir", where / "obj_dir", "-o", "sinc3_tb", *SOURCES], where)
    return where / "obj_dir" / "sinc3_tb"


def simulate(binary, bits, where):
    output = run([binary, f"+bits={Path(bits).resolve()}", "+verilator+rand+reset+2",
                  f"+verilator+seed+{SEED}"], where)
    return output, figures(output, NAMES)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m logic.bench")
    parser.add_argument("--bits", help="bitstream file, 0 and 1 characters (default: the model's)")
    args = parser.parse_args(argv)
    where = folder("bench")
    try:
        bits = args.bits or model_bits(where / "model_bits.txt")
        output, result = simulate(build(where), bits, where)
    except LogicError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    (where / "sinc3_tb.log").write_text(output)
    for name in NAMES:
        print(f"{name} = {result[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

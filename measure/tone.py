# ----------------------------------------------------------------------------
# tone.py  SNDR of a transistor run's bitstream with a tone
# ----------------------------------------------------------------------------
import argparse
import sys

from model import sndr

from . import bits, waves

LENGTH = 8192
OSR = 128


def measure(columns, signal_bin, length=LENGTH, warmup=bits.WARMUP):
    """SNDR and third harmonic of the `length` bits after the warm-up, sampled as the decimator does."""
    found = bits.sample(columns)
    if len(found) < warmup + length:
        raise waves.WaveError(f"{len(found)} clock cycles, {warmup + length} needed")
    return sndr.measure(2.0 * found[warmup:warmup + length] - 1.0, signal_bin, OSR)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.tone")
    parser.add_argument("table")
    parser.add_argument("--bin", type=int, required=True, help="signal bin of the coherent tone")
    parser.add_argument("--length", type=int, default=LENGTH)
    args = parser.parse_args(argv)
    try:
        result = measure(waves.read(args.table, ["v(clk)", "v(d)", "v(vdd)"]), args.bin, args.length)
    except (waves.WaveError, sndr.BitstreamError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

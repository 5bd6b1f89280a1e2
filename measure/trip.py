# ----------------------------------------------------------------------------
# trip.py  comparator thresholds on a slow triangle
# ----------------------------------------------------------------------------
import argparse
import sys

import numpy as np

from . import waves

NAMES = ["v(vdd)", "v(strobe)", "v(d)", "v(inp)", "v(inn)"]
SETTLE_S = 1e-9


def decisions(columns):
    """Input at each strobe's rise and the decision that D holds just before the next one."""
    time, half = columns["time"], columns["v(vdd)"] / 2
    strobes = waves.crossings(time, columns["v(strobe)"], half, falling=False)
    if len(strobes) < 8:
        raise waves.WaveError(f"{len(strobes)} strobes, at least 8 needed")
    inputs = waves.at(time, columns["v(inp)"] - columns["v(inn)"], strobes[:-1])
    ends = strobes[1:] - SETTLE_S
    bits = waves.at(time, columns["v(d)"], ends) > waves.at(time, half, ends)
    return inputs, bits


def thresholds(inputs, bits):
    """(rising, falling) thresholds: where D first turns 1 while the input rises, and 0 while it falls.

    Each is the midpoint of the two inputs about its turn."""
    top = int(np.argmax(inputs))
    if bits[0] or not bits[top] or bits[-1]:
        raise waves.WaveError("D is not 0 at the triangle's ends and 1 at its top: the thresholds lie outside it")
    rising = np.flatnonzero(bits[:top + 1])[0]
    falling = top + np.flatnonzero(~bits[top:])[0]
    return ((inputs[rising - 1] + inputs[rising]) / 2, (inputs[falling - 1] + inputs[falling]) / 2)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.trip")
    parser.add_argument("table")
    args = parser.parse_args(argv)
    try:
        rising, falling = thresholds(*decisions(waves.read(args.table, NAMES)))
    except waves.WaveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"trip_rise_mv = {1e3 * rising:.4f}")
    print(f"trip_fall_mv = {1e3 * falling:.4f}")
    print(f"offset_mv = {1e3 * (rising + falling) / 2:.4f}")
    print(f"hysteresis_mv = {1e3 * (rising - falling):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

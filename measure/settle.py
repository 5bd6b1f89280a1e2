# ----------------------------------------------------------------------------
# settle.py  integrator settling after a held integrating phase
# ----------------------------------------------------------------------------
import argparse
import sys

import numpy as np

from . import waves

STEP_V = 0.6
STEP_TOLERANCE = 0.01
BAND_V = 0.6e-3
START_V = 1.08
START_TOLERANCE_V = 0.08
HOLD_S = 1e-6
FINAL_WINDOW_S = 20e-9
DRIFT_WINDOW_S = 200e-9
NAMES = ["v(vdd)", "v(p1)", "v(p2)", "v(p2d)", "x1"]


def step(columns, direction):
    """Settling of the last transfer in the record, the integrating phase held to its end.

    The transfer starts at the later of P2 and P2D crossing VDD/2; the final value is the mean of the
    last 20 ns; the start value is x1 where P1 last fell. Returns (settle time s, step V, start V,
    kick V), the kick being x1's largest excursion beyond its start against the step."""
    time, x1 = columns["time"], columns["x1"]
    half = columns["v(vdd)"] / 2
    rises = [waves.crossings(time, columns[name], half, falling=False) for name in ("v(p2)", "v(p2d)")]
    if not all(len(edges) for edges in rises):
        raise waves.WaveError("no rising edge of P2 or P2D")
    start_time = max(edges[-1] for edges in rises)
    falls_after = [t for name in ("v(p2)", "v(p2d)")
                   for t in waves.crossings(time, columns[name], half, falling=True) if t > start_time]
    if falls_after:
        raise waves.WaveError("the integrating phase ends before the record does")
    if time[-1] - start_time < HOLD_S * 0.95:
        raise waves.WaveError(f"the integrating phase is held {1e9 * (time[-1] - start_time):.0f} ns, "
                              f"{1e9 * HOLD_S:.0f} ns needed")
    p1_falls = waves.crossings(time, columns["v(p1)"], half, falling=True)
    p1_falls = p1_falls[p1_falls < start_time]
    if not len(p1_falls):
        raise waves.WaveError("no falling edge of P1 before the transfer")

    start = waves.at(time, x1, p1_falls[-1])
    final = x1[time >= time[-1] - FINAL_WINDOW_S].mean()
    drift = x1[-1] - waves.at(time, x1, time[-1] - DRIFT_WINDOW_S)
    if abs(drift) > BAND_V / 2:
        raise waves.WaveError(f"x1 still moves {1e3 * drift:+.2f} mV in the last {1e9 * DRIFT_WINDOW_S:.0f} ns "
                              "of the held phase")
    size = final - start
    sign = {"down": -1, "up": 1}[direction]
    if not abs(sign * size - STEP_V) <= STEP_V * STEP_TOLERANCE:
        raise waves.WaveError(f"the {direction} step is {size:+.4f} V, {sign * STEP_V:+.2f} V +/- "
                              f"{100 * STEP_TOLERANCE:g}% needed")
    if not abs(-sign * start - START_V) <= START_TOLERANCE_V:
        raise waves.WaveError(f"the {direction} step starts at {start:+.4f} V, not near {-sign * START_V:+.2f} V")

    after = time >= start_time
    outside = np.flatnonzero(after & (np.abs(x1 - final) > BAND_V))
    if not len(outside) or time[outside[0]] > start_time + 5e-9:
        raise waves.WaveError(f"x1 does not leave the band as the {direction} transfer starts")
    last = outside[-1]
    # the redistribution kick: how far x1 first runs the wrong way, beyond its start
    kick = max(0.0, float(np.max(-sign * (x1[after] - start))))
    if time[last] >= time[-1] - FINAL_WINDOW_S:
        raise waves.WaveError(f"x1 is still outside the band in the last {1e9 * FINAL_WINDOW_S:.0f} ns")
    # exit point between the last sample outside the band and the next one, inside
    error = np.abs(x1[last:last + 2] - final)
    share = (error[0] - BAND_V) / (error[0] - error[1])
    exit_time = time[last] + share * (time[last + 1] - time[last])
    return exit_time - start_time, size, start, kick


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.settle")
    parser.add_argument("--down", required=True, help="table of the step from the positive edge")
    parser.add_argument("--up", required=True, help="table of the step from the negative edge")
    args = parser.parse_args(argv)
    try:
        found = {direction: step(waves.read(path, NAMES), direction)
                 for direction, path in (("down", args.down), ("up", args.up))}
    except waves.WaveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for direction, (settle, size, start, kick) in found.items():
        print(f"settle_{direction}_ns = {1e9 * settle:.3f}")
        print(f"step_{direction}_v = {size:.5f}")
        print(f"start_{direction}_v = {start:.4f}")
        print(f"kick_{direction}_v = {kick:.4f}")
    print(f"settle_ns = {1e9 * max(found[direction][0] for direction in found):.3f}")
    print(f"kick_v = {max(found[direction][3] for direction in found):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

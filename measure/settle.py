# ----------------------------------------------------------------------------
# settle.py  integrator settling after a held integrating phase
# ----------------------------------------------------------------------------
import argparse
import sys

import numpy as np

from . import waves

STEP_V = 0.6
BAND_V = 0.6e-3           # 0.1% of the step
BAND_SHARE = 1e-3         # 0.1% of the final value
START_V = 1.08
HOLD_S = 1e-6
FINAL_WINDOW_S = 20e-9
DRIFT_WINDOW_S = 200e-9
NAMES = ["v(vdd)", "v(p1)", "v(p2)", "v(p2d)", "x1"]


def step(columns, direction):
    """Settling of the last transfer in the record, the integrating phase held to its end.

    The transfer starts at the later of P2 and P2D crossing VDD/2; the final value is the mean of the
    last 20 ns; the start value is x1 where P1 last fell. The band is the stricter of 0.1% of the step
    and 0.1% of the final value. Returns (settle time s, step V, start V, kick V), the kick being x1's
    largest excursion beyond its start against the step. A transfer that never leaves the band, or
    has not settled for good 20 ns before the record ends or moves in its last 200 ns, takes the
    whole held phase as its settling time, so the row fails with a value."""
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
    size = final - start
    sign = {"down": -1, "up": 1}[direction]
    band = min(BAND_V, BAND_SHARE * abs(final))
    after = time >= start_time
    # the redistribution kick: how far x1 first runs the wrong way, beyond its start
    kick = max(0.0, float(np.max(-sign * (x1[after] - start))))
    held = time[-1] - start_time

    drift = x1[-1] - waves.at(time, x1, time[-1] - DRIFT_WINDOW_S)
    outside = np.flatnonzero(after & (np.abs(x1 - final) > band))
    if abs(drift) > band / 2 or not len(outside) or time[outside[-1]] >= time[-1] - FINAL_WINDOW_S:
        return held, size, start, kick
    last = outside[-1]
    # exit point between the last sample outside the band and the next one, inside
    error = np.abs(x1[last:last + 2] - final)
    share = (error[0] - band) / (error[0] - error[1])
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
    step_error, start_error = {}, {}
    for direction, (settle, size, start, kick) in found.items():
        sign = {"down": -1, "up": 1}[direction]
        step_error[direction] = 100 * abs(sign * size - STEP_V) / STEP_V
        start_error[direction] = abs(-sign * start - START_V)
        print(f"settle_{direction}_ns = {1e9 * settle:.3f}")
        print(f"step_{direction}_v = {size:.5f}")
        print(f"start_{direction}_v = {start:.4f}")
        print(f"kick_{direction}_v = {kick:.4f}")
    print(f"settle_ns = {1e9 * max(found[direction][0] for direction in found):.3f}")
    print(f"kick_v = {max(found[direction][3] for direction in found):.4f}")
    print(f"step_err_pct = {max(step_error.values()):.3f}")
    print(f"start_err_v = {max(start_error.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ----------------------------------------------------------------------------
# curves.py  the datasheet's curves from finished runs
# ----------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from measure import loop, settle, waves  # noqa: E402

SIZE = (6.0, 3.4)
DPI = 110
BAND_HZ = 20e3


def figure():
    fig, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    axis.grid(True, which="both", linewidth=0.4, alpha=0.5)
    return fig, axis


def save(fig, path, source):
    fig.text(0.99, 0.01, source, ha="right", va="bottom", fontsize=6, color="0.4")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    print(f"{path}: {source}")


def read_csv(path, names):
    table = np.genfromtxt(path, delimiter=",", names=True)
    missing = [name for name in names if name not in (table.dtype.names or ())]
    if missing or table.size < 2:
        raise waves.WaveError(f"{path}: no columns {', '.join(missing)} or too few rows")
    return [table[name] for name in names]


# ---- the model -------------------------------------------------------------

def spectrum(csv, png, source):
    frequency, power = read_csv(csv, ["frequency_hz", "power_dbfs"])
    fig, axis = figure()
    axis.semilogx(frequency, power, linewidth=0.5, color="tab:blue")
    axis.axvline(BAND_HZ, color="tab:red", linewidth=0.8, linestyle="--")
    axis.set_xlim(frequency[0], frequency[-1])
    axis.set_ylim(-180, 0)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("power (dBFS, Hann, 2^16 bits)")
    save(fig, png, source)


def level_sweep(csv, png, source):
    level, sndr = read_csv(csv, ["level_dbfs", "sndr_db"])
    fig, axis = figure()
    axis.plot(level, sndr, marker="o", markersize=3, color="tab:blue")
    axis.axhline(80, color="tab:red", linewidth=0.8, linestyle="--")
    axis.set_xlabel("input level (dBFS of 0.8 V peak differential)")
    axis.set_ylabel("SNDR in 20 kHz (dB)")
    save(fig, png, source)


# ---- transistors -----------------------------------------------------------

def int1_step(folder, png, source):
    fig, axis = figure()
    for direction, colour in (("down", "tab:blue"), ("up", "tab:orange")):
        columns = waves.read(str(Path(folder) / f"step_{direction}.txt"), settle.NAMES)
        time, half = columns["time"], columns["v(vdd)"] / 2
        start = max(waves.crossings(time, columns[name], half, falling=False)[-1] for name in ("v(p2)", "v(p2d)"))
        inside = (time >= start - 5e-9) & (time <= start + 120e-9)
        axis.plot(1e9 * (time[inside] - start), columns["x1"][inside], color=colour, label=f"step {direction}")
    axis.set_xlabel("time from the transfer's start (ns)")
    axis.set_ylabel("x1, differential (V)")
    axis.legend(fontsize=7)
    save(fig, png, source)


def ota1_loop(folder, png, source):
    frequency, resistance, run = loop.read(str(Path(folder) / "integrate"))
    fig, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.4), dpi=DPI, sharex=True)
    for mode, colour in (("dm", "tab:blue"), ("cm", "tab:orange")):
        gain = loop.loop_gain(resistance, run, mode)
        upper.semilogx(frequency, 20 * np.log10(np.abs(gain)), color=colour, label=mode.upper())
        lower.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), color=colour)
    for axis in (upper, lower):
        axis.grid(True, which="both", linewidth=0.4, alpha=0.5)
    upper.axhline(0, color="0.3", linewidth=0.6)
    upper.set_ylabel("loop gain (dB)")
    upper.legend(fontsize=7)
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    save(fig, png, source)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/plots/curves.py")
    parser.add_argument("--sndr", help="folder of a make sndr run (spectrum.csv, sweep.csv)")
    parser.add_argument("--step", help="run folder of int1_step (step_down.txt, step_up.txt)")
    parser.add_argument("--loop", help="run folder of ota1_loop (integrate_*.txt)")
    parser.add_argument("--source", required=True, help="the run named under each plot")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        if args.sndr:
            spectrum(Path(args.sndr) / "spectrum.csv", out / "sndr_spectrum.png", f"model, {args.source}")
            level_sweep(Path(args.sndr) / "sweep.csv", out / "sndr_level.png", f"model, {args.source}")
        if args.step:
            int1_step(args.step, out / "int1_step.png", f"extracted int1, {args.source}, {Path(args.step).name}")
        if args.loop:
            ota1_loop(args.loop, out / "ota1_loop.png", f"extracted int1, {args.source}, {Path(args.loop).name}")
    except (OSError, ValueError, waves.WaveError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ----------------------------------------------------------------------------
# bench.py  the model at one corner: SNDR and int1 agreement
# ----------------------------------------------------------------------------
import argparse
import math
import os
import sys
from pathlib import Path

from . import characterise, loop, sim, sndr

LENGTH = 1 << 16
OSR = 128
AMPLITUDE = 0.4           # V differential peak, -6 dBFS of Vref = 0.8 V
TONES_HZ = (1e3, 5e3, 15e3)
STEP_V = 0.6
SWEEP_DBFS = (*range(-96, -11, 6), -9, -6, -5, -4, -3, -2, -1, 0)


def sequences(windows, start):
    """tb_int1's sequences: model_steps.sp's cycles up to each compared step, its last window cut.

    The transistors' x1 leaves the warm-up a few mV from zero; a first cycle whose input exceeds the
    bit's reference by twice that brings the model's int1 (a = 0.5) to the same start."""
    found = []
    for (name, window), (moment, _) in windows.items():
        cycles = [(2 * start - 0.8, 0), *characterise.SEQUENCE[:characterise.COMPARED[name] + 1]]
        found.append((f"{name}_{window}", moment, cycles))
    return found


def int1_errors(params, compared, start, simulator, folder):
    """Worst end-of-phase difference of the model's int1 from the transistors', % of the step."""
    model = sim.int1(params, sequences(compared, start), simulator, folder)
    errors = {key: 100 * abs(model[f"{key[0]}_{key[1]}"] - value) / STEP_V for key, (_, value) in compared.items()}
    return max(errors.values()), errors


def tones(params, folder, length=LENGTH, amplitude=AMPLITUDE, frequencies=TONES_HZ, seed=1):
    """SNDR of each coherent tone, and x1's and x2's peaks over the runs."""
    results, peaks = {}, {"x1_peak": 0.0, "x2_peak": 0.0}
    for offset, frequency in enumerate(frequencies):
        bin_index = loop.coherent_bin(frequency, length)
        bits, found = sim.sdm(params, amplitude, bin_index, length, seed=seed + offset, folder=folder)
        results[frequency] = sndr.measure(bits, bin_index, OSR)["sndr_db"]
        peaks = {name: max(peaks[name], found[name]) for name in peaks}
    return results, peaks


def write_spectrum(params, folder, path, frequency=TONES_HZ[0], length=LENGTH, amplitude=AMPLITUDE):
    """Hann-windowed power spectrum of one tone, dB against full scale, one line a bin up to fs/2."""
    bin_index = loop.coherent_bin(frequency, length)
    bits, _ = sim.sdm(params, amplitude, bin_index, length, seed=1, folder=folder)
    power = sndr.spectrum(bits)
    # a full-scale sine of the +/-1 stream, Hann-windowed, peaks at (length / 4)^2
    reference = (length / 4) ** 2
    with open(path, "w") as handle:
        handle.write("frequency_hz,power_dbfs\n")
        for index in range(1, len(power)):
            handle.write(f"{index * loop.FS / length:.3f},{10 * math.log10(max(power[index], 1e-30) / reference):.3f}\n")
    return sndr.measure(bits, bin_index, OSR)["sndr_db"]


def write_sweep(params, folder, path, levels=SWEEP_DBFS, frequency=TONES_HZ[0], length=LENGTH):
    """SNDR against input level, dBFS of Vref (0 dBFS is 0.8 V peak differential)."""
    bin_index = loop.coherent_bin(frequency, length)
    with open(path, "w") as handle:
        handle.write("level_dbfs,sndr_db\n")
        for level in levels:
            amplitude = loop.VREF * 10 ** (level / 20)
            bits, _ = sim.sdm(params, amplitude, bin_index, length, seed=1, folder=folder)
            handle.write(f"{level},{sndr.measure(bits, bin_index, OSR)['sndr_db']:.2f}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.bench")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--temp", type=float, default=os.environ.get("SIGNOFF_TEMP"))
    parser.add_argument("--spectrum", help="also write the spectrum of the first tone to this CSV file")
    parser.add_argument("--sweep", help="also write SNDR against input level to this CSV file")
    args = parser.parse_args(argv)
    if None in (args.header, args.netlist, args.folder, args.vdd, args.temp):
        print("error: header, netlist, folder, vdd and temp are needed (signoff sets them)", file=sys.stderr)
        return 1
    folder = Path(args.folder)
    try:
        params, compared, figures = characterise.characterise(args.header, args.netlist, folder / "spice",
                                                              args.vdd, args.temp)
        sim.write_params(params, folder / "corner.params")
        start = figures["int1_start_v"]
        worst, errors = int1_errors(params, compared, start, "verilator", folder / "verilator")
        worst_icarus, _ = int1_errors(params, compared, start, "icarus", folder / "icarus")
        results, peaks = tones(params, folder / "verilator")
        if args.spectrum:
            write_spectrum(params, folder / "verilator", args.spectrum)
        if args.sweep:
            write_sweep(params, folder / "verilator", args.sweep)
    except (characterise.CharacteriseError, sim.SimulationError, sndr.BitstreamError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    for (name, window), value in errors.items():
        print(f"int1_err_{name}_{window}_pct = {value:.3f}")
    print(f"int1_err_pct = {worst:.3f}")
    print(f"int1_err_icarus_pct = {worst_icarus:.3f}")
    for frequency, value in results.items():
        print(f"sndr_{frequency / 1e3:g}k_db = {value:.2f}")
    print(f"x1_peak_v = {peaks['x1_peak']:.4f}")
    print(f"x2_peak_v = {peaks['x2_peak']:.4f}")
    print(f"sndr_db = {min(results.values()):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

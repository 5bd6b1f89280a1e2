# ----------------------------------------------------------------------------
# sndr.py  Hann-windowed SNDR of a modulator bitstream
# ----------------------------------------------------------------------------
import argparse
import sys

import numpy as np

# A coherent tone under the periodic Hann window fills its own bin and one on
# each side; two are taken. DC fills bins 0 and 1, so the noise is counted
# from bin 2 (117 Hz at 2^16 bits and 5.12 MHz) to the band's edge.
SIGNAL_SIDE_BINS = 2
DC_BINS = 2


class BitstreamError(ValueError):
    pass


def read_bits(path, length):
    """Exactly `length` bits from a file of 0 and 1 characters (whitespace ignored), as +1/-1."""
    with open(path) as handle:
        text = "".join(handle.read().split())
    if not text:
        raise BitstreamError(f"{path}: empty bitstream")
    if set(text) - {"0", "1"}:
        bad = sorted(set(text) - {"0", "1"})[:5]
        raise BitstreamError(f"{path}: not a binary bitstream (found {bad})")
    if len(text) < length:
        raise BitstreamError(f"{path}: {len(text)} bits, {length} needed")
    bits = np.frombuffer(text[-length:].encode(), dtype=np.uint8) - ord("0")
    return 2.0 * bits - 1.0


def spectrum(samples):
    # periodic Hann: the symmetric one leaks a coherent tone at -111.5 dBc
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(len(samples)) / len(samples))
    return np.abs(np.fft.rfft(samples * window)) ** 2


def band_bins(length, osr):
    return length // (2 * osr)


def _tone(power, bin_index):
    low, high = bin_index - SIGNAL_SIDE_BINS, bin_index + SIGNAL_SIDE_BINS + 1
    return power[low:high].sum(), set(range(low, high))


def measure(samples, signal_bin, osr):
    """SNDR and third harmonic (dBc) in the band, from the power spectrum of a Hann window."""
    length = len(samples)
    if length & (length - 1) or length < 1024:
        raise BitstreamError(f"length {length} is not a power of two of at least 1024")
    top = band_bins(length, osr)
    if not DC_BINS + SIGNAL_SIDE_BINS <= signal_bin <= top - SIGNAL_SIDE_BINS:
        raise BitstreamError(f"signal bin {signal_bin} is not inside the band (bins {DC_BINS} to {top})")
    power = spectrum(np.asarray(samples, dtype=float))
    signal, taken = _tone(power, signal_bin)
    noise_bins = [b for b in range(DC_BINS, top + 1) if b not in taken]
    noise = power[noise_bins].sum()
    if signal <= 0 or noise <= 0:
        raise BitstreamError("no signal or no noise in the band")
    result = {"sndr_db": 10 * np.log10(signal / noise)}
    if 3 * signal_bin + SIGNAL_SIDE_BINS <= top:
        result["hd3_dbc"] = 10 * np.log10(_tone(power, 3 * signal_bin)[0] / signal)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.sndr")
    parser.add_argument("bitstream")
    parser.add_argument("--length", type=int, default=1 << 16)
    parser.add_argument("--bin", type=int, required=True, help="signal bin (coherent tone)")
    parser.add_argument("--osr", type=int, default=128)
    args = parser.parse_args(argv)
    try:
        result = measure(read_bits(args.bitstream, args.length), args.bin, args.osr)
    except (OSError, BitstreamError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ----------------------------------------------------------------------------
# test_sndr.py  known answers of the SNDR measurement
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from model import sndr

LENGTH = 1 << 16
OSR = 128
BIN = 13


def noisy_sine(amplitude, sigma, harmonic_dbc=None, seed=5):
    n = np.arange(LENGTH)
    wave = amplitude * np.sin(2 * np.pi * BIN * n / LENGTH)
    if harmonic_dbc is not None:
        wave += amplitude * 10 ** (harmonic_dbc / 20) * np.sin(2 * np.pi * 3 * BIN * n / LENGTH)
    return wave + np.random.default_rng(seed).normal(0, sigma, LENGTH)


def expected_sndr(amplitude, sigma):
    # white noise spreads sigma^2 over LENGTH/2 bins; the measure counts the band less DC and signal bins
    counted = sndr.band_bins(LENGTH, OSR) + 1 - sndr.DC_BINS - (2 * sndr.SIGNAL_SIDE_BINS + 1)
    return 10 * np.log10((amplitude**2 / 2) / (sigma**2 * counted / (LENGTH / 2)))


def test_coherent_tone_stays_in_its_bins():
    power = sndr.spectrum(np.sin(2 * np.pi * BIN * np.arange(LENGTH) / LENGTH))
    outside = np.delete(power, range(BIN - 1, BIN + 2))
    assert 10 * np.log10(outside.max() / power[BIN]) < -200


def test_dc_stays_in_the_excluded_bins():
    power = sndr.spectrum(np.full(LENGTH, 0.3))
    assert 10 * np.log10(power[sndr.DC_BINS:].max() / power[0]) < -200


@pytest.mark.parametrize("sigma", [1e-3, 2e-3, 1e-2])
def test_sine_with_known_noise(sigma):
    measured = sndr.measure(noisy_sine(0.5, sigma), BIN, OSR)["sndr_db"]
    assert abs(measured - expected_sndr(0.5, sigma)) < 0.5


def test_noise_doubled_costs_six_db():
    quiet = sndr.measure(noisy_sine(0.5, 1e-3), BIN, OSR)["sndr_db"]
    loud = sndr.measure(noisy_sine(0.5, 2e-3), BIN, OSR)["sndr_db"]
    assert 5.5 < quiet - loud < 6.5


def test_third_harmonic():
    measured = sndr.measure(noisy_sine(0.5, 1e-6, harmonic_dbc=-90), BIN, OSR)["hd3_dbc"]
    assert abs(measured + 90) < 0.3


def test_signal_outside_band_fails():
    with pytest.raises(sndr.BitstreamError):
        sndr.measure(noisy_sine(0.5, 1e-3), sndr.band_bins(LENGTH, OSR) + 10, OSR)


def test_length_not_power_of_two_fails():
    with pytest.raises(sndr.BitstreamError):
        sndr.measure(noisy_sine(0.5, 1e-3)[:-1], BIN, OSR)


def write(tmp_path, text):
    path = tmp_path / "bits.txt"
    path.write_text(text)
    return path


def test_bitstream_read_as_plus_minus_one(tmp_path):
    bits = sndr.read_bits(write(tmp_path, "0110\n1"), 5)
    assert list(bits) == [-1, 1, 1, -1, 1]


def test_truncated_bitstream_fails(tmp_path):
    with pytest.raises(sndr.BitstreamError):
        sndr.read_bits(write(tmp_path, "01" * 100), 1024)


def test_non_binary_bitstream_fails(tmp_path):
    with pytest.raises(sndr.BitstreamError):
        sndr.read_bits(write(tmp_path, "0102" * 512), 1024)


def test_empty_bitstream_fails(tmp_path):
    with pytest.raises(sndr.BitstreamError):
        sndr.read_bits(write(tmp_path, ""), 1024)


def test_missing_bitstream_fails(tmp_path):
    assert sndr.main([str(tmp_path / "none.txt"), "--bin", "13"]) == 1

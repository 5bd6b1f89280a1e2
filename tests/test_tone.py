# ----------------------------------------------------------------------------
# test_tone.py  known answers of the transistor run's SNDR
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from measure import tone
from model import loop, sndr

VDD = 1.62
PERIOD = 1 / loop.FS
STEP = PERIOD / 16
BIN = 5


def ideal_bits(length=tone.LENGTH):
    """32 warm-up bits stuck at 1, as a loop still starting, then the ideal loop's `length` bits."""
    bits, _ = loop.run(loop.sine(0.4, BIN, length))
    return np.concatenate([np.ones(32), bits[-length:]])


def table(path, bits, lag=0.3, names=None):
    """CLK from 0 with a period of 195 ns; D takes each bit 20 ns after CLK rises (and `lag` of a
    period late), so it is steady at CLK's fall and changes near its rise."""
    cycles = len(bits)
    time = np.arange(0, (cycles + 1) * PERIOD, STEP)
    phase = (time / PERIOD) % 1.0
    clock = np.where(phase < 0.5, VDD, 0.0)
    index = np.clip(np.floor(time / PERIOD - lag).astype(int), 0, cycles - 1)
    data = np.where(bits[index] > 0, VDD, 0.0)
    columns = {"time": time, "v(clk)": clock, "v(d)": data, "v(vdd)": np.full_like(time, VDD)}
    names = names or list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return str(path)


def run(path, capsys, length=tone.LENGTH):
    code = tone.main([path, "--bin", str(BIN), "--length", str(length)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    return code, {name: float(value) for name, value in printed.items()}


def test_ideal_loop_through_the_samples(tmp_path, capsys):
    bits = ideal_bits()
    code, found = run(table(tmp_path / "t.txt", bits), capsys)
    assert code == 0
    direct = sndr.measure(bits[-tone.LENGTH:], BIN, tone.OSR)["sndr_db"]
    assert found["sndr_db"] == pytest.approx(direct, abs=0.01)
    assert found["sndr_db"] > 70


def test_warm_up_bits_are_left_out(tmp_path, capsys):
    bits = ideal_bits()
    with_warm_up = sndr.measure(bits[:tone.LENGTH], BIN, tone.OSR)["sndr_db"]
    code, found = run(table(tmp_path / "t.txt", bits), capsys)
    assert code == 0
    assert found["sndr_db"] == pytest.approx(sndr.measure(bits[32:], BIN, tone.OSR)["sndr_db"], abs=0.005)
    assert abs(found["sndr_db"] - with_warm_up) > 0.05


def test_short_or_garbled_record_fails(tmp_path, capsys):
    bits = ideal_bits(2048)
    short = table(tmp_path / "s.txt", bits)
    code, _ = run(short, capsys)
    assert code == 1
    code, found = run(short, capsys, length=2048)
    assert code == 0
    renamed = table(tmp_path / "r.txt", bits, names=["time", "v(clk)", "v(q)", "v(vdd)"])
    code, _ = run(renamed, capsys, length=2048)
    assert code == 1
    code, _ = run(str(tmp_path / "none.txt"), capsys, length=2048)
    assert code == 1

# ----------------------------------------------------------------------------
# test_settle.py  known answers of the integrator settling measurement
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from measure import settle

VDD = 1.62
EDGE = 0.2e-9
P1_FALL = 200e-9
TAU_18NS = 18e-9 * np.log(1000)


def ramp(time, start, rising):
    level = np.clip((time - start) / EDGE, 0, 1)
    return VDD * (level if rising else 1 - level)


def table(path, direction="down", tau=18e-9, size=0.6, p2_rise=202e-9, p2d_rise=203e-9, hold=1.05e-6,
          start=None, names=None, kick=0.0):
    sign = {"down": -1, "up": 1}[direction]
    start = -sign * 1.08 if start is None else start
    begin = max(p2_rise, p2d_rise) + EDGE / 2
    time = np.arange(0, begin + hold, 0.1e-9)
    final = start + sign * size
    x1 = np.where(time < begin, start, final + (start - final) * np.exp(-np.clip(time - begin, 0, None) / tau))
    # a wrong-way bump of height kick, 0.5 ns into the transfer, when x1 has moved 16 mV
    x1 = x1 - sign * kick * np.exp(-(((time - begin - 0.5e-9) / 0.3e-9) ** 2))
    columns = {"time": time, "v(vdd)": np.full_like(time, VDD), "v(p1)": ramp(time, P1_FALL, False),
               "v(p2)": ramp(time, p2_rise, True), "v(p2d)": ramp(time, p2d_rise, True), "x1": x1}
    names = names or list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return str(path)


def run(down, up, capsys):
    code = settle.main(["--down", down, "--up", up])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    return code, {name: float(value) for name, value in printed.items()}


def test_exponential_of_18ns_settles_in_124ns(tmp_path, capsys):
    code, found = run(table(tmp_path / "d.txt", "down"), table(tmp_path / "u.txt", "up"), capsys)
    assert code == 0
    assert found["settle_ns"] == pytest.approx(1e9 * TAU_18NS, abs=0.2)
    assert found["step_down_v"] == pytest.approx(-0.6, abs=1e-4)
    assert found["step_up_v"] == pytest.approx(0.6, abs=1e-4)


def test_kick_against_the_step_in_both_orders(tmp_path, capsys):
    for down_kick, up_kick in ((0.3, 0.1), (0.1, 0.3)):
        code, found = run(table(tmp_path / "d.txt", "down", kick=down_kick),
                          table(tmp_path / "u.txt", "up", kick=up_kick), capsys)
        assert code == 0
        assert found["kick_down_v"] == pytest.approx(down_kick - 0.016, abs=0.005)
        assert found["kick_up_v"] == pytest.approx(up_kick - 0.016, abs=0.005)
        assert found["kick_v"] == pytest.approx(0.3 - 0.016, abs=0.005)
    code, found = run(table(tmp_path / "d.txt", "down"), table(tmp_path / "u.txt", "up"), capsys)
    assert found["kick_v"] == pytest.approx(0.0, abs=1e-4)


def test_slower_sign_is_reported_in_both_orders(tmp_path, capsys):
    for down_tau, up_tau in ((12e-9, 18e-9), (18e-9, 12e-9)):
        code, found = run(table(tmp_path / "d.txt", "down", tau=down_tau),
                          table(tmp_path / "u.txt", "up", tau=up_tau), capsys)
        assert code == 0
        assert found["settle_ns"] == pytest.approx(1e9 * TAU_18NS, abs=0.2)
        assert min(found["settle_down_ns"], found["settle_up_ns"]) == pytest.approx(12 * np.log(1000), abs=0.2)


def test_transfer_starts_at_the_later_phase_edge_in_both_orders(tmp_path, capsys):
    for p2_rise, p2d_rise in ((202e-9, 205e-9), (205e-9, 202e-9)):
        code, found = run(table(tmp_path / "d.txt", "down", p2_rise=p2_rise, p2d_rise=p2d_rise),
                          table(tmp_path / "u.txt", "up", p2_rise=p2_rise, p2d_rise=p2d_rise), capsys)
        assert code == 0
        assert found["settle_ns"] == pytest.approx(1e9 * TAU_18NS, abs=0.2)


@pytest.mark.parametrize("size", [0.3, 0.59, 0.61, 1.2])
def test_step_of_the_wrong_size_fails(tmp_path, capsys, size):
    code, _ = run(table(tmp_path / "d.txt", "down", size=size), table(tmp_path / "u.txt", "up"), capsys)
    assert code == 1


def test_step_within_one_percent_passes(tmp_path, capsys):
    code, _ = run(table(tmp_path / "d.txt", "down", size=0.605), table(tmp_path / "u.txt", "up", size=0.595), capsys)
    assert code == 0


def test_swapped_signs_fail(tmp_path, capsys):
    code, _ = run(table(tmp_path / "u.txt", "up"), table(tmp_path / "d.txt", "down"), capsys)
    assert code == 1


def test_step_away_from_the_swing_edge_fails(tmp_path, capsys):
    code, _ = run(table(tmp_path / "d.txt", "down", start=0.6), table(tmp_path / "u.txt", "up"), capsys)
    assert code == 1


def test_short_hold_fails(tmp_path, capsys):
    code, _ = run(table(tmp_path / "d.txt", "down", hold=400e-9), table(tmp_path / "u.txt", "up"), capsys)
    assert code == 1


def test_unsettled_record_fails(tmp_path, capsys):
    code, _ = run(table(tmp_path / "d.txt", "down", tau=200e-9), table(tmp_path / "u.txt", "up"), capsys)
    assert code == 1


def test_missing_or_garbled_input_fails(tmp_path, capsys):
    up = table(tmp_path / "u.txt", "up")
    code, _ = run(str(tmp_path / "none.txt"), up, capsys)
    assert code == 1
    renamed = table(tmp_path / "d.txt", "down", names=["time", "v(vdd)", "v(p1)", "v(p2)", "v(p2d)", "x2"])
    code, _ = run(renamed, up, capsys)
    assert code == 1
    garbled = tmp_path / "g.txt"
    garbled.write_text(open(up).read()[:5000] + "1e-6 1.62 0 1.62\n")
    code, _ = run(str(garbled), up, capsys)
    assert code == 1

# ----------------------------------------------------------------------------
# test_settle.py  known answers of the integrator settling measurement
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from measure import settle

VDD = 1.62
EDGE = 0.2e-9
P1_FALL = 200e-9
# the final value, 0.48 V from an edge step, sets the band: 0.1% of it
TAU_18NS = 18e-9 * np.log(0.6 / 0.48e-3)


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
        assert min(found["settle_down_ns"], found["settle_up_ns"]) == pytest.approx(12 * np.log(1250), abs=0.2)


def test_transfer_starts_at_the_later_phase_edge_in_both_orders(tmp_path, capsys):
    for p2_rise, p2d_rise in ((202e-9, 205e-9), (205e-9, 202e-9)):
        code, found = run(table(tmp_path / "d.txt", "down", p2_rise=p2_rise, p2d_rise=p2d_rise),
                          table(tmp_path / "u.txt", "up", p2_rise=p2_rise, p2d_rise=p2d_rise), capsys)
        assert code == 0
        assert found["settle_ns"] == pytest.approx(1e9 * TAU_18NS, abs=0.2)


def test_band_is_the_stricter_of_step_and_final_value(tmp_path, capsys):
    # final 0.48 V: band 0.48 mV; final 0.9 V: band 0.6 mV, 0.1% of the step
    code, found = run(table(tmp_path / "d.txt", "down", start=1.5), table(tmp_path / "u.txt", "up", start=-1.5), capsys)
    assert code == 0
    assert found["settle_ns"] == pytest.approx(18 * np.log(1000), abs=0.2)
    code, found = run(table(tmp_path / "d.txt", "down"), table(tmp_path / "u.txt", "up"), capsys)
    assert found["settle_ns"] == pytest.approx(18 * np.log(1250), abs=0.2)


@pytest.mark.parametrize("size", [0.3, 0.59, 0.61, 1.2])
def test_step_of_the_wrong_size_is_printed(tmp_path, capsys, size):
    code, found = run(table(tmp_path / "d.txt", "down", size=size), table(tmp_path / "u.txt", "up"), capsys)
    assert code == 0
    assert found["step_err_pct"] == pytest.approx(100 * abs(size - 0.6) / 0.6, abs=0.01)


def test_step_error_is_the_worse_sign_in_both_orders(tmp_path, capsys):
    for down, up in ((0.605, 0.594), (0.594, 0.605)):
        code, found = run(table(tmp_path / "d.txt", "down", size=down), table(tmp_path / "u.txt", "up", size=up), capsys)
        assert code == 0
        assert found["step_err_pct"] == pytest.approx(1.0, abs=0.01)


def test_swapped_signs_print_twice_the_step(tmp_path, capsys):
    code, found = run(table(tmp_path / "u.txt", "up"), table(tmp_path / "d.txt", "down"), capsys)
    assert code == 0
    assert found["step_err_pct"] == pytest.approx(200, abs=0.1)


def test_step_away_from_the_swing_edge_is_printed(tmp_path, capsys):
    code, found = run(table(tmp_path / "d.txt", "down", start=0.6), table(tmp_path / "u.txt", "up"), capsys)
    assert code == 0
    assert found["start_err_v"] == pytest.approx(0.48, abs=1e-3)


def test_short_hold_fails(tmp_path, capsys):
    code, _ = run(table(tmp_path / "d.txt", "down", hold=400e-9), table(tmp_path / "u.txt", "up"), capsys)
    assert code == 1


def test_unsettled_record_takes_the_whole_hold(tmp_path, capsys):
    code, found = run(table(tmp_path / "d.txt", "down", tau=200e-9), table(tmp_path / "u.txt", "up"), capsys)
    assert code == 0
    assert found["settle_down_ns"] == pytest.approx(1050, abs=1)
    assert found["settle_ns"] == found["settle_down_ns"]


def test_step_that_never_moves_takes_the_whole_hold(tmp_path, capsys):
    code, found = run(table(tmp_path / "d.txt", "down"), table(tmp_path / "u.txt", "up", size=0.0), capsys)
    assert code == 0
    assert found["settle_up_ns"] == pytest.approx(1050, abs=1)
    assert found["step_err_pct"] == pytest.approx(100, abs=0.01)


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

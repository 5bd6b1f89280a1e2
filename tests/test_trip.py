# ----------------------------------------------------------------------------
# test_trip.py  known answers of the comparator threshold measurement
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from measure import trip

VDD = 1.8
PERIOD = 195.3125e-9
STEP = PERIOD / 40
CYCLES = 200
SPAN = 10e-3


def table(path, rise_mv, fall_mv, names=None, cycles=CYCLES):
    """A comparator with thresholds rise_mv (D 0 to 1) and fall_mv (1 to 0) on the bench's triangle."""
    time = np.arange(0, 2 * cycles * PERIOD + PERIOD / 2, STEP)
    vd = np.interp(time, [0, cycles * PERIOD, 2 * cycles * PERIOD], [-SPAN, SPAN, -SPAN])
    strobe = np.where((time % PERIOD) >= 12e-9, VDD, 0.0)
    strobe_times = np.arange(12e-9, time[-1], PERIOD)
    state, d_at = False, []
    for moment in strobe_times:
        value = np.interp(moment, time, vd)
        state = value > rise_mv * 1e-3 if not state else value > fall_mv * 1e-3
        d_at.append(state)
    index = np.clip(np.searchsorted(strobe_times, time - 1e-9, side="right") - 1, 0, len(d_at) - 1)
    d = np.where(np.array(d_at)[index] & (time > strobe_times[0] + 1e-9), VDD, 0.0)
    columns = {"time": time, "v(vdd)": np.full_like(time, VDD), "v(strobe)": strobe, "v(d)": d,
               "v(inp)": VDD / 2 + vd / 2, "v(inn)": VDD / 2 - vd / 2}
    names = names or list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return str(path)


def run(path, capsys):
    code = trip.main([path])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    return code, {name: float(value) for name, value in printed.items()}


@pytest.mark.parametrize("rise, fall", [(1.3, -0.7), (-0.7, -2.7), (0.4, 0.4)])
def test_offset_and_hysteresis(tmp_path, capsys, rise, fall):
    code, found = run(table(tmp_path / "t.txt", rise, fall), capsys)
    assert code == 0
    assert found["trip_rise_mv"] == pytest.approx(rise, abs=0.06)
    assert found["trip_fall_mv"] == pytest.approx(fall, abs=0.06)
    assert found["offset_mv"] == pytest.approx((rise + fall) / 2, abs=0.06)
    assert found["hysteresis_mv"] == pytest.approx(rise - fall, abs=0.1)


def test_threshold_outside_the_triangle_fails(tmp_path, capsys):
    code, _ = run(table(tmp_path / "t.txt", 12.0, 11.0), capsys)
    assert code == 1
    code, _ = run(table(tmp_path / "t.txt", -11.0, -12.0), capsys)
    assert code == 1


def test_missing_or_garbled_input_fails(tmp_path, capsys):
    code, _ = run(str(tmp_path / "none.txt"), capsys)
    assert code == 1
    code, _ = run(table(tmp_path / "r.txt", 1.0, 0.0, names=["time", "v(vdd)", "v(strobe)", "v(q)", "v(inp)", "v(inn)"]), capsys)
    assert code == 1
    code, _ = run(table(tmp_path / "s.txt", 1.0, 0.0, cycles=2), capsys)
    assert code == 1

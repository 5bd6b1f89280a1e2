# ----------------------------------------------------------------------------
# test_characterise.py  the model's block figures from known waveforms
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from model import bench, characterise as ch


# ---- gain against output -----------------------------------------------------

# tests/cases/model/tanh_transfer: ota1_dc's four sweeps of vout = 1.3 tanh((vin - 0.1 mV) / 0.65 mV),
# slope 2000 at balance; the summing node sits at e(x) = 0.65 mV atanh(x / 1.3) from balance
TANH = Path(__file__).parent / "cases" / "model" / "tanh_transfer"
TANH_V0, TANH_LIMIT = 0.65e-3, 1.3


def test_secant_gain_of_a_tanh_transfer():
    gain_db, clip = ch.transfer_curve(TANH)
    inside = np.abs(ch.LEVELS) <= 1.2
    levels = ch.LEVELS[inside]
    node = levels / 10 ** (gain_db[inside] / 20)
    expected = TANH_V0 * np.arctanh(levels / TANH_LIMIT)
    assert np.allclose(node, expected, rtol=1e-3, atol=1e-8)
    assert gain_db[np.flatnonzero(ch.LEVELS == 0)[0]] == pytest.approx(20 * math.log10(2000), abs=0.01)
    assert clip == pytest.approx(1.3, abs=1e-3)
    # the slope's x/A puts the node 1.85 times as far at 1.0 V
    slope_node = 1.0 * TANH_V0 / (TANH_LIMIT * (1 - (1.0 / TANH_LIMIT) ** 2))
    assert slope_node / (TANH_V0 * np.arctanh(1.0 / TANH_LIMIT)) > 1.8
    # beyond the sweep, the end's secant
    assert gain_db[0] == gain_db[1] and gain_db[-1] == gain_db[-2]


def copy_tanh(folder):
    for table in TANH.iterdir():
        (folder / table.name).write_text(table.read_text())
    return folder


def test_transfer_curve_refuses_a_missing_table(tmp_path):
    (copy_tanh(tmp_path) / "transfer_pos_far.txt").unlink()
    with pytest.raises(ch.CharacteriseError, match="transfer_pos_far"):
        ch.transfer_curve(tmp_path)


def test_transfer_curve_refuses_a_garbled_table(tmp_path):
    path = copy_tanh(tmp_path) / "transfer_neg.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e-0", "x-0", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ch.CharacteriseError, match="not a number"):
        ch.transfer_curve(tmp_path)


def test_gain_curve_needs_balance():
    vin = np.linspace(0.5e-3, 2e-3, 61)
    with pytest.raises(ch.CharacteriseError, match="balance"):
        ch.gain_curve(vin, 1.3 * np.tanh(vin / 0.65e-3))


def test_gain_curve_refuses_a_falling_transfer():
    vin = np.linspace(-1e-3, 1e-3, 101)
    with pytest.raises(ch.CharacteriseError):
        ch.gain_curve(vin, -1000 * vin)


# ---- settling segments -------------------------------------------------------

def synthetic_part(start, final, drop, delay, tau, rate, window=95e-9):
    time = np.arange(-2e-9, window, 0.05e-9)
    value = np.where(time < 0, start, ch.settle(np.maximum(time, 0), start, final, drop, delay, tau, rate, rate))
    return {"start": start, "end": final, "step": final - start, "time": time, "value": value, "window": window}


@pytest.mark.parametrize("start, final", [(0.3, -0.3), (-0.3, 0.3)])
def test_fit_recovers_a_known_step(start, final):
    part = synthetic_part(start, final, drop=0.8, delay=1e-9, tau=4e-9, rate=50e6)
    fit = ch.fit_segment(part)
    assert fit["drop"] == pytest.approx(0.8, rel=0.02)
    assert fit["rate"] == pytest.approx(50e6, rel=0.02)
    assert fit["tau"] == pytest.approx(4e-9, rel=0.05)
    assert fit["direction"] == ("fall" if final < start else "rise")


def test_fit_tells_a_slower_slew_from_a_faster_one():
    slow = ch.fit_segment(synthetic_part(0.3, -0.3, 0.8, 1e-9, 4e-9, 25e6))
    fast = ch.fit_segment(synthetic_part(0.3, -0.3, 0.8, 1e-9, 4e-9, 50e6))
    assert fast["rate"] / slow["rate"] == pytest.approx(2.0, rel=0.03)


def test_fit_refuses_a_time_constant_at_the_edge_of_its_range():
    part = synthetic_part(0.3, -0.3, 0.8, 1e-9, 4e-9, 50e6)
    part["value"] = np.where(part["time"] > 30e-9, part["value"] + 0.2, part["value"])
    with pytest.raises(ch.CharacteriseError):
        ch.fit_segment(part)


def test_fit_needs_a_kick():
    with pytest.raises(ch.CharacteriseError):
        ch.fit_segment(synthetic_part(0.3, -0.3, 0.0, 1e-9, 4e-9, 50e6))


def test_slew_curves_keep_rise_and_fall_apart():
    # rising steps at 30 V/us, falling at 60 V/us, in either order
    rising = synthetic_part(-0.3, 0.3, 0.8, 1e-9, 4e-9, 30e6)
    falling = synthetic_part(0.3, -0.3, 0.8, 1e-9, 4e-9, 60e6)
    for parts in ([rising, falling], [falling, rising]):
        rise, fall = ch.slew_curves(parts, 4e-9)
        centre = np.flatnonzero(np.abs(ch.LEVELS) < 1e-9)[0]
        assert rise[centre] == pytest.approx(30e6, rel=0.03)
        assert fall[centre] == pytest.approx(60e6, rel=0.03)
        assert rise[0] == rise[1] and fall[-1] == fall[-2]


def test_stop_fit_recovers_a_known_stop():
    kicks = np.array([1.2, 1.4, 1.6, 1.8, -1.3, -1.7])
    peaks = ch.stopped(kicks, 1.1, 0.5)
    knee, width = ch.stop_fit(kicks, peaks)
    assert knee == pytest.approx(1.1, abs=0.006)
    assert width == pytest.approx(0.5, abs=0.01)
    # the stop leaves the kick whole up to the knee, and passes knee + width nowhere
    assert ch.stopped(1.05, 1.1, 0.5) == 1.05
    assert np.all(np.abs(ch.stopped(np.linspace(-5, 5, 11), 1.1, 0.5)) < 1.6)


def test_stop_fit_needs_a_stopped_kick():
    with pytest.raises(ch.CharacteriseError):
        ch.stop_fit([1.2, -1.4], [1.2, -1.4])


def test_recovery_fit_recovers_a_known_share():
    levels = ch.LEVELS
    free, kicked = (np.full(len(levels), 50e6),) * 2, (np.full(len(levels), 25e6),) * 2
    parts = []
    for start, step in [(1.07, -0.36), (1.07, -0.48), (-1.07, 0.72)]:
        time = np.arange(-2e-9, 95e-9, 0.1e-9)
        part = {"start": start, "end": start + step, "step": step, "time": time}
        inside = np.maximum(time, 0)
        part["value"] = np.where(time < 0, start, ch.settle_kicked(inside, part, 1.0, 1e-9, 4e-9, free, kicked,
                                                                   1.1, 0.5, 0.04))
        parts.append(part)
    found = ch.recovery_fit(parts, 1.0, 1e-9, 4e-9, free, kicked, 1.1, 0.5)
    assert found == pytest.approx(0.04, rel=0.05)


def test_phases_from_clock_edges():
    time = np.arange(0, 1e-6, 0.1e-9)
    period = 195.3125e-9
    phase = time % period
    # P1 in the first half, P2 from 2 ns after it to 2 ns before the next, P2D 1 ns later
    p1 = (phase > 2e-9) & (phase < period / 2)
    p2 = (phase > period / 2 + 2e-9) & (phase < period - 2e-9)
    p2d = (phase > period / 2 + 3e-9) & (phase < period - 1e-9)
    columns = {"time": time, "v(vdd)": np.full_like(time, 1.8), "v(p1)": 1.8 * p1, "v(p2)": 1.8 * p2,
               "v(p2d)": 1.8 * p2d}
    found = ch.phases(columns)
    assert len(found) == 5
    rise, fall, p1_rise, p1_fall, p2d_rise = found[0]
    assert fall - rise == pytest.approx(period / 2 - 4e-9, abs=0.2e-9)
    assert rise - p1_fall == pytest.approx(2e-9, abs=0.2e-9)
    assert p1_fall - p1_rise == pytest.approx(period / 2 - 2e-9, abs=0.2e-9)
    assert p2d_rise - rise == pytest.approx(1e-9, abs=0.2e-9)


# ---- summing node -------------------------------------------------------------

def test_summing_node_of_known_capacitors(tmp_path):
    # linear stand-ins: Cp/Ci = (0.5 pF + 2 x 0.1 pF) / 3 pF, whatever the leak and ota1's gain
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=1.8\n.param vref=0.8\n")
    cells = Path(__file__).parent / "cases" / "model" / "int1_node_cells.spice"
    assert ch.summing_node(header, cells, tmp_path) == pytest.approx(0.7 / 3, rel=1e-3)
    output = (tmp_path / "int1_node.log").read_text()
    assert ch.printed(output, "cs_over_ci") == pytest.approx(0.5, rel=1e-3)


# ---- decks and printed figures ---------------------------------------------

def test_compose_takes_a_change_once_only(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n")
    text = ch.compose("comp.sp", header, "cells.spice", [(r"vd=1m$", "vd=10m")])
    assert "vd=10m" in text and f".include {Path('cells.spice').resolve()}" in text and ".include ../ip" not in text
    with pytest.raises(ch.CharacteriseError):
        ch.compose("comp.sp", header, "cells.spice", [(r"no such line", "x")])


def test_printed_figures():
    assert ch.printed("t_resolve_ns = 1.25\n", "t_resolve_ns") == 1.25
    for text in ("", "t_resolve_ns = fast\n", "t_resolve_ns = 1\nt_resolve_ns = 2\n"):
        with pytest.raises(ch.CharacteriseError):
            ch.printed(text, "t_resolve_ns")


def test_densities_from_band_integrals():
    # 6 uV rms of white noise over 20 Hz to 20 kHz is 42.5 nV/rtHz; 6 uV of 1/f noise over three decades
    thermal, flicker = ch.band_densities(6e-6, 6e-6)
    assert math.sqrt(thermal) == pytest.approx(42.47e-9, rel=1e-3)
    assert flicker == pytest.approx(36e-12 / math.log(1000))
    thermal, flicker = ch.band_densities(12e-6, 3e-6)
    assert math.sqrt(thermal) == pytest.approx(84.95e-9, rel=1e-3)
    assert flicker == pytest.approx(9e-12 / math.log(1000))


# ---- the worst int1 error --------------------------------------------------

@pytest.mark.parametrize("values", [(0.4720, 0.4900), (0.4900, 0.4720)])
def test_int1_errors_pick_the_worst(monkeypatch, values):
    compared = {("down", 10): (10e-9, 1.0), ("down", "whole"): (95e-9, 0.4800)}
    model = {"down_10": 1.0, "down_whole": values[0]}
    monkeypatch.setattr(bench.sim, "int1", lambda params, sequences, simulator, folder: model)
    worst, errors = bench.int1_errors({}, compared, 0.0, "verilator", None)
    assert worst == pytest.approx(100 * abs(values[0] - 0.48) / 0.6)
    model["down_whole"] = values[1]
    worst, _ = bench.int1_errors({}, compared, 0.0, "verilator", None)
    assert worst == pytest.approx(100 * abs(values[1] - 0.48) / 0.6)


# ---- comparator thresholds under mismatch -------------------------------------

def test_mismatch_is_switched_on_at_the_seed():
    header = "* run\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 \n.temp 27\n"
    text = ch.mismatched(header, 4)
    assert ".param MC_MM_SWITCH=1" in text and "MC_MM_SWITCH=0" not in text
    assert ".option seed=4" in text.splitlines() and ".option seed=1 " not in text
    # make sndr's header has no seed line: one is added
    text = ch.mismatched("* run\n.param MC_MM_SWITCH=0 MC_PR_SWITCH=0\n", 2)
    assert "MC_MM_SWITCH=1 MC_PR_SWITCH=0" in text and ".option seed=2" in text.splitlines()
    with pytest.raises(ch.CharacteriseError):
        ch.mismatched("* run\n.param MC_MM_SWITCH=1\n", 2)


def test_comparator_takes_the_worst_seed_in_either_order():
    for order in ((1, 2, 3), (3, 2, 1)):
        thresholds = {1: (1.0e-3, 0.8e-3), 2: (-2.6e-3, -3.0e-3), 3: (0.3e-3, 0.1e-3)}
        figures = ch.comparator_figures({seed: thresholds[seed] for seed in order})
        assert figures["offset"] == pytest.approx(-2.8e-3)
        assert figures["hysteresis"] == pytest.approx(0.4e-3)
        assert figures["offset_sigma"] == pytest.approx(np.std([0.9e-3, -2.8e-3, 0.2e-3], ddof=1))

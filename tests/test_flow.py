# ----------------------------------------------------------------------------
# test_flow.py  report parsing of the decimator's flow script
# ----------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from flow import run

CASES = Path(__file__).parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def split_paths(text):
    """Header and path blocks of a timing report, each block ending at its slack line."""
    starts = [match.start() for match in re.finditer(r"^Startpoint:", text, re.MULTILINE)]
    header = text[: starts[0]]
    blocks = [text[start:end] for start, end in zip(starts, starts[1:] + [len(text)])]
    return header, blocks


def with_slack(block, value):
    state = "VIOLATED" if value < 0 else "MET"
    return re.sub(r"^\s*\S+\s+slack \((MET|VIOLATED)\)", f"{value:17.4f}   slack ({state})",
                  block, flags=re.MULTILINE)


# ---- timing ----------------------------------------------------------------
def test_setup_report():
    assert run.worst_slack(case("timing_slow_setup.rpt"), "slow", "max") == pytest.approx(67.6272)


def test_hold_report():
    assert run.worst_slack(case("timing_fast_hold.rpt"), "fast", "min") == pytest.approx(0.1603)


def test_negative_slack_stays_negative():
    assert run.worst_slack(case("timing_slow_setup_violated.rpt"), "slow", "max") == pytest.approx(-9.3728)


@pytest.mark.parametrize("values", [(3.25, -1.5), (-1.5, 3.25), (0.4, 0.2), (0.2, 0.4)])
def test_worst_of_unequal_slacks(values):
    header, blocks = split_paths(case("timing_slow_setup.rpt"))
    text = header + "".join(with_slack(block, value) for block, value in zip(blocks, values))
    assert run.worst_slack(text, "slow", "max") == pytest.approx(min(values))


def test_miss_below_last_digit_stays_negative():
    header, blocks = split_paths(case("timing_slow_setup_violated.rpt"))
    text = header + re.sub(r"-9.3728   slack", "-0.0000   slack", blocks[0])
    assert run.worst_slack(text, "slow", "max") == pytest.approx(-0.0001)


def test_wrong_corner_fails():
    with pytest.raises(run.FlowError, match="corner"):
        run.worst_slack(case("timing_slow_setup.rpt"), "fast", "max")


def test_hold_read_as_setup_fails():
    with pytest.raises(run.FlowError, match="type"):
        run.worst_slack(case("timing_fast_hold.rpt"), "fast", "max")


def test_missing_parasitics_fail():
    text = case("timing_slow_setup.rpt").replace("unannotated_loaded_drivers 0", "unannotated_loaded_drivers 12")
    with pytest.raises(run.FlowError, match="parasitics"):
        run.worst_slack(text, "slow", "max")


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("67.6272   slack", "67.6.72   slack"),
    lambda text: text.replace("67.6272   slack (MET)", "-67.6272   slack (MET)"),
    lambda text: text.replace("67.6272   slack", "nan   slack"),
    lambda text: re.sub(r"^.*slack \(MET\).*$", "", text, flags=re.MULTILINE),
    lambda text: text.replace("unannotated_loaded_drivers 0\n", ""),
    lambda text: text[: len(text) // 3],
    lambda text: "",
])
def test_garbled_timing_report_fails(garble):
    with pytest.raises(run.FlowError):
        run.worst_slack(garble(case("timing_slow_setup.rpt")), "slow", "max")


# ---- routing ---------------------------------------------------------------
def test_route_report():
    assert run.route_violations(case("route_drc.rpt")) == 4


def test_empty_route_report_is_clean():
    assert run.route_violations(case("route_drc_empty.rpt")) == 0


@pytest.mark.parametrize("text", [
    "\tsrcs: net:net39 net:_0997_\n",
    "violation type: Short\nStack trace follows\n",
    "[ERROR DRT-0305] Net clk has no routing.\n",
])
def test_garbled_route_report_fails(text):
    with pytest.raises(run.FlowError):
        run.route_violations(text)


# ---- missing reports -------------------------------------------------------
def test_missing_report_fails(tmp_path):
    with pytest.raises(run.FlowError, match="missing"):
        run.read_report(tmp_path / "5_route_drc.rpt")

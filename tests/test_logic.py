# ----------------------------------------------------------------------------
# test_logic.py  the decimator's benches and their figures
# ----------------------------------------------------------------------------
# The .txt cases in tests/cases/logic are the simulators' own output: the
# bench on a bitstream of the ideal loop in model/loop.py, the same with
# tests/faults/sinc3_comb3_wrong_stage.patch applied, and the reset test;
# bench_garbled.txt is bench_pass.txt with its failures line run into
# Verilator's $finish line; bench_missing.txt is it without words_checked.
import sys
from pathlib import Path

import pytest

import logic
from logic import bench, reset

CASES = Path(__file__).resolve().parent / "cases" / "logic"


def read(name):
    return (CASES / name).read_text()


# ---- reading the figures ---------------------------------------------------

def test_passing_bench_output():
    assert logic.figures(read("bench_pass.txt"), bench.NAMES) == {"failures": 0, "words_checked": 125}


def test_faulty_bench_output():
    assert logic.figures(read("bench_fault.txt"), bench.NAMES) == {"failures": 125, "words_checked": 125}


def test_reset_output():
    assert logic.figures(read("reset_pass.txt"), reset.NAMES) == {"unknown_outputs": 0}


def test_missing_figure_fails():
    with pytest.raises(logic.LogicError, match="lacks words_checked"):
        logic.figures(read("bench_missing.txt"), bench.NAMES)


def test_garbled_line_fails():
    with pytest.raises(logic.LogicError, match="garbled"):
        logic.figures(read("bench_garbled.txt"), bench.NAMES)


@pytest.mark.parametrize("line", ["failures = -1", "failures = 2.0", "failures: 0", "failures ="])
def test_malformed_count_fails(line):
    with pytest.raises(logic.LogicError, match="garbled"):
        logic.figures(read("bench_pass.txt").replace("failures = 0", line), bench.NAMES)


def test_figure_given_twice_fails():
    with pytest.raises(logic.LogicError, match="second time"):
        logic.figures(read("bench_pass.txt") + "failures = 3\n", bench.NAMES)


def test_failing_simulator_fails(tmp_path):
    printing = "print('failures = 0'); print('words_checked = 125'); raise SystemExit(3)"
    with pytest.raises(logic.LogicError, match="exited with 3"):
        logic.run([sys.executable, "-c", printing], tmp_path)


def test_missing_simulator_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.run([tmp_path / "no_simulator"], tmp_path)


# ---- the benches themselves ------------------------------------------------

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    where = tmp_path_factory.mktemp("bench")
    return bench.build(where), where


def test_model_words_match(built):
    binary, where = built
    bits = bench.model_bits(where / "model_bits.txt")
    _, result = bench.simulate(binary, bits, where)
    assert result == {"failures": 0, "words_checked": bench.LENGTH // 128 - 3}


@pytest.mark.parametrize("name", ["bits_short.txt", "bits_non_binary.txt", "no_such_file.txt"])
def test_unusable_bitstream_fails(built, name):
    binary, where = built
    with pytest.raises(logic.LogicError, match="sinc3_tb exited with"):
        bench.simulate(binary, CASES / name, where)


def test_empty_bitstream_fails(built):
    binary, where = built
    with pytest.raises(logic.LogicError, match="empty bitstream"):
        bench.simulate(binary, CASES / "bits_empty.txt", where)


def test_bench_command_fails_on_a_missing_file(built, monkeypatch, capsys):
    _, where = built
    monkeypatch.setenv("SIGNOFF_DIR", str(where))
    assert bench.main(["--bits", str(CASES / "no_such_file.txt")]) == 1
    assert "cannot be opened" in capsys.readouterr().err


def test_reset_leaves_no_unknown_output(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert reset.main([]) == 0
    assert capsys.readouterr().out.splitlines() == ["unknown_outputs = 0"]

# ----------------------------------------------------------------------------
# test_sweep.py  decks of the DC transfer's runs
# ----------------------------------------------------------------------------
import pytest

from measure import sweep


def write(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* run at tt\n.param vdd=1.8\n.param vref=0.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    return header, netlist


def test_deck_holds_one_input_and_the_whole_bench(tmp_path):
    header, netlist = write(tmp_path)
    text = sweep.deck(header, netlist, -0.4)
    lines = text.splitlines()
    assert lines[0].startswith("* mod_sweep")
    assert ".param vdd=1.8" in lines
    assert f".include {netlist.resolve()}" in lines
    assert [line for line in lines if line.startswith(".param vin=")] == [".param vin=-0.4"]
    # modulator.inc's sources are inlined; the level above the cells is included by path
    assert any(line.startswith("vsupply vdd 0") for line in lines)
    assert f".include {(sweep.BENCHES.parent / 'ip' / 'sdm.spice').resolve()}" in lines
    assert not any(line.startswith(".include modulator.inc") for line in lines)


def test_inputs_are_the_rows_three(tmp_path):
    assert sweep.INPUTS == {"neg": -0.4, "zero": 0.0, "pos": 0.4}


def test_missing_header_fails(tmp_path, monkeypatch):
    _, netlist = write(tmp_path)
    assert sweep.main(["--header", str(tmp_path / "none.spice"), "--netlist", str(netlist),
                       "--folder", str(tmp_path / "runs")]) == 1
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert sweep.main(["--netlist", str(netlist), "--folder", str(tmp_path)]) == 1


def test_deck_without_its_input_fails(tmp_path, monkeypatch):
    header, netlist = write(tmp_path)
    bench = tmp_path / "mod_sweep.sp"
    bench.write_text("* mod_sweep\n.control\n.endc\n")
    monkeypatch.setattr(sweep, "BENCHES", tmp_path)
    with pytest.raises(sweep.SweepError):
        sweep.deck(header, netlist, 0.4)

# ----------------------------------------------------------------------------
# test_roles.py  ota1's devices by their nets, and their saturation margins
# ----------------------------------------------------------------------------
import pytest

from measure import op, roles, waves

FLAT = "tests/cases/roles/int1_flat.spice"


def schematic(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("".join(open(f"ip/{cell}.spice").read() for cell in ("tgate", "ota1", "int1")))
    return str(path)


def test_schematic_roles_by_instance(tmp_path):
    found = roles.roles(schematic(tmp_path))
    assert found["xint1.xota.xtail"] == "tail"
    assert found["xint1.xota.xtailc"] == "tail_cmfb"
    assert found["xint1.xota.xinp"] == "pair"
    assert found["xint1.xota.xsinkp"] == "sink"
    assert found["xint1.xota.xsinkbn"] == "sink_lower"
    assert found["xint1.xota.xcasnn"] == "casn"
    assert found["xint1.xota.xcaspp"] == "casp"
    assert found["xint1.xota.xtopn"] == "top"
    assert len(found) == 14


def test_flat_roles_with_drain_and_source_either_way():
    found = roles.roles(FLAT)
    assert found == {
        "xint1.x0": "tail", "xint1.x1": "tail", "xint1.x2": "tail_cmfb", "xint1.x3": "pair",
        "xint1.x4": "pair", "xint1.x5": "sink", "xint1.x6": "sink", "xint1.x7": "sink_lower",
        "xint1.x8": "sink_lower", "xint1.x9": "casn", "xint1.x10": "casn", "xint1.x11": "casp",
        "xint1.x12": "casp", "xint1.x13": "top", "xint1.x14": "top",
    }


def test_missing_role_or_file_fails(tmp_path):
    cut = tmp_path / "cut.spice"
    cut.write_text("".join(line for line in open(FLAT) if not line.startswith(("X13 ", "X14 "))))
    with pytest.raises(waves.WaveError, match="top"):
        roles.roles(str(cut))
    with pytest.raises(waves.WaveError):
        roles.roles(str(tmp_path / "none.spice"))
    with pytest.raises(waves.WaveError):
        roles.roles(FLAT, cell="int2")


def show(path, values):
    """A `show m : vds vdsat` print, three devices to a block, names cut at 21 characters."""
    names = list(values)
    lines = []
    for start in range(0, len(names), 3):
        block = names[start:start + 3]
        lines.append(" BSIM4v5: Berkeley Short Channel IGFET Model-4")
        lines.append("     device " + " ".join(f"m.{name}.msky130_fd_pr__nfet_01v8"[:21] for name in block))
        lines.append("      model " + " ".join("nshort_model.30" for _ in block))
        lines.append("        vds " + " ".join(f"{values[name][0]:g}" for name in block))
        lines.append("      vdsat " + " ".join(f"{values[name][1]:g}" for name in block))
    path.write_text("\n".join(lines) + "\n")
    return str(path)


# (vds, vdsat): every margin 0.3 V but the ones a test changes; PMOS values negative
POINT = {f"xint1.x{index}": (0.5, 0.2) for index in range(17)}
POINT.update({f"xint1.x{index}": (-0.5, -0.2) for index in (0, 1, 2, 3, 4, 11, 12, 13, 14)})


def test_margins_take_the_worst_device_of_each_role(tmp_path):
    point = dict(POINT)
    point["xint1.x6"] = (0.25, 0.2)      # one upper sink at 0.05 V
    point["xint1.x13"] = (-0.3, -0.2)    # one top source at 0.1 V
    point["xint1.x7"] = (0.05, 0.2)      # a lower sink in triode, not an output device
    found = op.margins(op.read_show(show(tmp_path / "show.txt", point)), roles.roles(FLAT))
    assert found["sink_margin_v"] == pytest.approx(0.05)
    assert found["top_margin_v"] == pytest.approx(0.1)
    assert found["pair_margin_v"] == pytest.approx(0.3)
    assert found["out_margin_v"] == pytest.approx(0.05)


def test_worst_is_found_in_either_order(tmp_path):
    first = dict(POINT, **{"xint1.x11": (-0.26, -0.2), "xint1.x12": (-0.4, -0.2)})
    second = dict(POINT, **{"xint1.x11": (-0.4, -0.2), "xint1.x12": (-0.26, -0.2)})
    for point in first, second:
        found = op.margins(op.read_show(show(tmp_path / "show.txt", point)), roles.roles(FLAT))
        assert found["casp_margin_v"] == pytest.approx(0.06)
        assert found["out_margin_v"] == pytest.approx(0.06)


def test_cli_and_its_failures(tmp_path, capsys):
    good = show(tmp_path / "show.txt", POINT)
    assert op.main([good, "--cells", FLAT]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["tail_margin_v"]) == pytest.approx(0.3)
    short = show(tmp_path / "short.txt", {name: value for name, value in POINT.items() if name != "xint1.x9"})
    assert op.main([short, "--cells", FLAT]) == 1
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(open(good).read().replace("0.5 ", "nan? ", 1))
    assert op.main([str(garbled), "--cells", FLAT]) == 1
    assert op.main([str(tmp_path / "none.txt"), "--cells", FLAT]) == 1

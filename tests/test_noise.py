# ----------------------------------------------------------------------------
# test_noise.py  known answers of the OTA noise split
# ----------------------------------------------------------------------------
import math

import pytest

from measure import noise, roles, waves

FLAT = "tests/cases/roles/int1_flat.spice"
PFET = "msky130_fd_pr__pfet_01v8_lvt"
NFET = "msky130_fd_pr__nfet_01v8"

# V rms by (instance, source), on the flat int1 of tests/cases/roles: pair flicker 3 uV and
# thermal 1 uV per device, sinks 4 uV flicker, a switch outside the OTA 0.5 uV thermal
CONTRIBUTIONS = {
    (f"m.xint1.x3.{PFET}", "1overf"): 3e-6,
    (f"m.xint1.x3.{PFET}", "id"): 1e-6,
    (f"m.xint1.x4.{PFET}", "1overf"): 3e-6,
    (f"m.xint1.x4.{PFET}", "id"): 1e-6,
    (f"m.xint1.x5.{NFET}", "1overf"): 4e-6,
    (f"m.xint1.x6.{NFET}", "1overf"): 4e-6,
    (f"m.xint1.x8.{NFET}", "id"): 2e-6,
    (f"m.xint1.x13.{NFET}", "id"): 1e-6,
    (f"m.xint1.x9.{NFET}", "rd"): 1e-7,
    (f"m.xint1.x0.{PFET}", "id"): 0.0,
    (f"m.xint1.x16.{NFET}", "id"): 0.5e-6,
    ("r.xint1.xota.rprobep", "thermal"): 0.3e-6,
}


def dump(path, contributions=CONTRIBUTIONS, total=None, extra=""):
    lines = []
    devices = {}
    for (device, source), value in contributions.items():
        # as ngspice names them: a dot for transistors, an underscore for resistors
        mark = "_" if device.startswith("r.") else "."
        lines.append(f"inoise_total{mark}{device}{mark}{source} = {value:.10e}")
        devices[device] = devices.get(device, 0.0) + value**2
    for device, power in devices.items():
        mark = "_" if device.startswith("r.") else "."
        lines.append(f"inoise_total{mark}{device} = {math.sqrt(power):.10e}")
        lines.append(f"onoise_total{mark}{device} = {1e3 * math.sqrt(power):.10e}")
    if total is None:
        total = math.sqrt(sum(value**2 for value in contributions.values()))
    lines.append(f"inoise_total = {total:.10e}")
    path.write_text("\n".join(lines) + "\n" + extra)
    return str(path)


def test_roles_add_in_quadrature(tmp_path):
    parts, total = noise.read(dump(tmp_path / "n.txt"))
    found = noise.split(parts, roles.roles(FLAT))
    assert found[("pair", "flicker")] == pytest.approx(math.sqrt(2) * 3e-6)
    assert found[("pair", "thermal")] == pytest.approx(math.sqrt(2) * 1e-6)
    assert found[("sink", "flicker")] == pytest.approx(math.sqrt(2) * 4e-6)
    assert found[("sink", "thermal")] == pytest.approx(2e-6)
    assert found[("other", "thermal")] == pytest.approx(math.hypot(0.5e-6, 0.3e-6))
    assert total == pytest.approx(math.sqrt(2 * 9 + 2 + 2 * 16 + 4 + 1 + 0.01 + 0.25 + 0.09) * 1e-6)


def test_cli_prints_band_and_wide_totals(tmp_path, capsys):
    band = dump(tmp_path / "band.txt")
    wide = dump(tmp_path / "wide.txt", {key: value * 1.1 for key, value in CONTRIBUTIONS.items()})
    assert noise.main([band, wide, "--cells", FLAT]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    flicker = math.sqrt(2 * 9 + 2 * 16) * 1e-6
    assert float(printed["vn_flicker_uv"]) == pytest.approx(1e6 * flicker, abs=1e-3)
    assert float(printed["vn_flicker_1hz_uv"]) == pytest.approx(1.1e6 * flicker, abs=1e-3)
    assert float(printed["vn_pair_flicker_uv"]) == pytest.approx(1e6 * math.sqrt(2) * 3e-6, abs=1e-3)


def test_total_that_disagrees_with_the_parts_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        noise.read(dump(tmp_path / "n.txt", total=2 * 7.5e-6))


def test_another_instance_leaves_the_roles_empty(tmp_path):
    parts, _ = noise.read(dump(tmp_path / "n.txt"))
    other = {path.replace("xint1", "xint2"): role for path, role in roles.roles(FLAT).items()}
    with pytest.raises(waves.WaveError):
        noise.split(parts, other)


def test_missing_or_garbled_input_fails(tmp_path):
    wide = dump(tmp_path / "wide.txt")
    assert noise.main([str(tmp_path / "none.txt"), wide, "--cells", FLAT]) == 1
    (tmp_path / "empty.txt").write_text("onoise_total = 1e-3\n")
    assert noise.main([str(tmp_path / "empty.txt"), wide, "--cells", FLAT]) == 1
    garbled = dump(tmp_path / "garbled.txt", extra=f"inoise_total.m.xint1.xota.xinp.{PFET}.rs = nan\n")
    assert noise.main([garbled, wide, "--cells", FLAT]) == 1

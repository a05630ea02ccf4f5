# ----------------------------------------------------------------------------
# test_drift_kit.py  drift bench on the kit's ngspice library
# ----------------------------------------------------------------------------
import pytest

from aros import drift_kit
from aros.logvalues import BenchError


def test_header_takes_each_corner_files(tmp_path):
    cold = drift_kit.header("ss_cold", tmp_path)
    hot = drift_kit.header("ff_hot", tmp_path)
    assert f'"{tmp_path}/corners/ss.spice"' in cold
    assert f'"{tmp_path}/r+c/res_high__cap_high__lin.spice"' in cold
    assert ".temp -40" in cold.splitlines() and ".param vdd=1.62" in cold.splitlines()
    assert f'"{tmp_path}/corners/ff/specialized_cells.spice"' in hot
    assert f'"{tmp_path}/r+c/res_low__cap_low.spice"' in hot
    assert ".temp 125" in hot.splitlines() and ".param vdd=1.98" in hot.splitlines()


def test_header_refuses_unknown_corner(tmp_path):
    with pytest.raises(BenchError):
        drift_kit.header("nokit_corner", tmp_path)


def write_netlists(folder, skip=None, garble=None):
    for cell in drift_kit.CELLS:
        if cell == skip:
            continue
        name = "other" if cell == garble else cell
        (folder / f"{cell}.spice").write_text(f"** sch_path: x\n**.subckt {name} a b\nr1 a b 1k\n**.ends\n.end\n")


def test_cells_become_subcircuits_without_end(tmp_path):
    write_netlists(tmp_path)
    text = drift_kit.cells(tmp_path)
    assert text.count(".subckt ") == len(drift_kit.CELLS)
    assert ".subckt pole_zero a b" in text
    assert not any(line.strip() == ".end" for line in text.splitlines())


def test_missing_or_garbled_netlist_fails(tmp_path):
    write_netlists(tmp_path, skip="pole_zero")
    with pytest.raises(BenchError):
        drift_kit.cells(tmp_path)
    write_netlists(tmp_path, garble="bias")
    with pytest.raises(BenchError):
        drift_kit.cells(tmp_path)


def test_kit_folder_needs_pdk_root(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(BenchError):
        drift_kit.kit_folder()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(BenchError):
        drift_kit.kit_folder()

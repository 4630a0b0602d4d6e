# ==============================================================================
# tests/test_parasitics.py  Line loads read from an extracted tile
# ==============================================================================
import pathlib

import pytest

from nectile import emit, parasitics

CASES = pathlib.Path(__file__).parent / "cases" / "parasitics"


def test_per_cell_loads_of_a_small_tile():
    loads = parasitics.tile_loads(CASES / "tile_small.spice")
    assert loads["rbl"] == pytest.approx(1.0)
    assert loads["wbl"] == pytest.approx(0.5)
    assert loads["wblb"] == pytest.approx(0.8)
    assert loads["rwl"] == pytest.approx(1.2)
    assert loads["wwl"] == pytest.approx(1.5)
    assert loads["rbl_coupling"] == pytest.approx(0.1)


def test_garbled_capacitor_fails():
    with pytest.raises(parasitics.ParasiticsError, match=r"garbled.spice:8: unknown unit"):
        parasitics.tile_loads(CASES / "garbled.spice")


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(parasitics.ParasiticsError, match="missing extracted netlist"):
        parasitics.tile_loads(tmp_path / "nectile_tile.spice")


def test_missing_line_fails(tmp_path):
    text = (CASES / "tile_small.spice").read_text()
    path = tmp_path / "no_wwl61.spice"
    path.write_text("\n".join(line for line in text.splitlines() if " wwl61 " not in line) + "\n")
    with pytest.raises(parasitics.ParasiticsError, match="no capacitance on wwl61"):
        parasitics.tile_loads(path)


def test_netlist_without_capacitors_fails(tmp_path):
    path = tmp_path / "bare.spice"
    path.write_text(".subckt nectile_tile a b\n.ends\n")
    with pytest.raises(parasitics.ParasiticsError, match="no capacitors"):
        parasitics.tile_loads(path)


# ------------------------------------------------------------------------------
# Emitted netlists
# ------------------------------------------------------------------------------

def cellmap():
    return {(row, column): "rlvt_sstd" for row in range(emit.ROWS) for column in range(emit.COLUMNS)}


def test_macro_uses_the_tile_and_measured_loads(tmp_path):
    emit.write_macro(cellmap(), tmp_path, CASES / "tile_small.spice")
    text = (tmp_path / "nectile_macro.spice").read_text()
    assert text.count("\nxtile ") == 1
    assert "xcell_r63_c31 " not in text and "xcell_r60_c31 " not in text
    assert "xcell_r63_c27 " in text and "xcell_r59_c31 " in text
    assert "tile_small.spice" in text
    loads = (tmp_path / "nectile_loads.spice").read_text()
    # 63 cells of 1.0 fF wire, 0.30 fF junction and 2 x 0.1 fF coupling
    assert ".param rbl_load_ff = 94.5" in loads
    assert "cell8t_rlvt_sstd" in loads


def test_macro_is_not_written_without_extraction(tmp_path):
    (tmp_path / "nectile_macro.spice").write_text("stale\n")
    assert emit.write_macro(cellmap(), tmp_path) is None
    assert not (tmp_path / "nectile_macro.spice").exists()
    assert (tmp_path / "nectile_tile.spice").exists()

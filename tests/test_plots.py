# ==============================================================================
# test_plots.py  Inputs of the datasheet plot script
# ==============================================================================
import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "plots"

spec = importlib.util.spec_from_file_location("plot_datasheet", ROOT / "doc" / "plots" / "plot_datasheet.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def write_raw(path, names, columns):
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(columns[0])}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    data = np.column_stack(columns).astype("<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data)


# ------------------------------------------------------------------------------
# Record figures
# ------------------------------------------------------------------------------

def test_figures_in_both_forms():
    figures = plots.record_figures("bench ff: a_ns=1.5, b_mv = -2e-3\nc_pct = 40")
    assert figures == {"a_ns": 1.5, "b_mv": -0.002, "c_pct": 40.0}


def test_ranges_and_text_are_not_figures():
    figures = plots.record_figures("t_ns=0.41..0.52(sigma 0.02), note=failed, met: 70.5 %")
    assert figures == {}


def test_repeats_that_agree_are_kept_once():
    figures = plots.record_figures("x_na=180.01\nrun: x_na = 180.0123")
    assert figures["x_na"] == pytest.approx(180.01)


@pytest.mark.parametrize("text", ["x_na=180\nx_na=90", "x_na=90\nx_na=180"])
def test_repeats_that_differ_fail(text):
    with pytest.raises(plots.PlotError):
        plots.record_figures(text)


# ------------------------------------------------------------------------------
# Leakage table
# ------------------------------------------------------------------------------

def test_leakage_table_places_each_figure():
    figures = plots.record_figures((CASES / "leakage_record.txt").read_text())
    table, periphery = plots.leakage_table(figures)
    assert periphery == 180
    assert table[0].tolist() == [900, 910, 905]
    assert table[1].tolist() == [130, 140, 135]
    assert table[3].tolist() == [131, 141, 136]


def test_leakage_table_lists_what_is_missing():
    figures = plots.record_figures((CASES / "leakage_record.txt").read_text())
    del figures["leak_rstd_sstd_checker_na"]
    del figures["leak_periphery_na"]
    with pytest.raises(plots.PlotError, match="leak_rstd_sstd_checker_na, leak_periphery_na"):
        plots.leakage_table(figures)


def test_zero_leakage_fails():
    figures = plots.record_figures((CASES / "leakage_record.txt").read_text())
    figures["leak_rlvt_sstd_all1_na"] = 0.0
    with pytest.raises(plots.PlotError):
        plots.leakage_table(figures)


def test_missing_record_fails(tmp_path):
    assert plots.main(["leakage", str(tmp_path / "none.txt"), str(tmp_path / "x.png"), "--title", "t"]) == 1
    assert not (tmp_path / "x.png").exists()


def test_leakage_plot_is_written(tmp_path):
    png = tmp_path / "leakage.png"
    assert plots.main(["leakage", str(CASES / "leakage_record.txt"), str(png), "--title", "t"]) == 0
    assert 0 < png.stat().st_size < 100_000


# ------------------------------------------------------------------------------
# Read waveforms and butterflies
# ------------------------------------------------------------------------------

def test_read_without_dout_fails(tmp_path):
    raw = tmp_path / "read.raw"
    time = np.linspace(0, 30e-9, 400)
    ramp = np.linspace(0, 1.62, 400)
    write_raw(raw, ["time", "v(vdd)", "v(clk)", "v(rwl63_8)", "v(rbl31)"], [time, ramp, ramp, ramp, ramp])
    with pytest.raises(plots.PlotError, match="v\\(dout31\\)"):
        plots.plot_read(raw, tmp_path / "read.png", "t")


def test_read_outside_the_run_fails(tmp_path):
    raw = tmp_path / "read.raw"
    time = np.linspace(0, 10e-9, 400)
    level = np.full(400, 1.62)
    write_raw(raw, ["time", "v(vdd)", "v(clk)", "v(rwl63_8)", "v(rbl31)", "v(dout31)"],
              [time, level, level, level, level, level])
    with pytest.raises(plots.PlotError, match="too few points"):
        plots.plot_read(raw, tmp_path / "read.png", "t")


def test_butterfly_with_garbled_columns_fails(tmp_path):
    (tmp_path / "cells_open.spice").write_text(
        ".subckt cell8t_a_fwd a b\n.ends\n.subckt cell8t_a_bwd a b\n.ends\n")
    (tmp_path / "butterfly.txt").write_text("0 1.6 0\n0.1 1.5 0.1\n")
    with pytest.raises(plots.PlotError):
        plots.plot_butterfly(tmp_path, tmp_path / "b.png", "t")


def test_butterfly_without_cells_fails(tmp_path):
    (tmp_path / "cells_open.spice").write_text("* nothing\n")
    (tmp_path / "butterfly.txt").write_text("0 1.6 0 1.6\n")
    with pytest.raises(plots.PlotError):
        plots.plot_butterfly(tmp_path, tmp_path / "b.png", "t")

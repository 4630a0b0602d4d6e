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

RECORD = (CASES / "leakage_record.txt").read_text()


def edited(old, new, text=RECORD):
    assert text.count(old) == 1, old
    return text.replace(old, new)


def test_leakage_table_places_each_figure():
    totals, periphery, chosen = plots.leakage_table(RECORD)
    assert periphery == 40
    assert chosen == "rlvt_sstd"
    assert totals.tolist() == [[800, 810, 805], [200, 220, 210], [790, 780, 785], [190, 230, 215]]


def test_standby_table_reads_parts_and_savings():
    _, savings, _, parts = plots.standby_table(RECORD)
    assert parts["precharge"] == 5 and parts["buffers"] == 10 and len(parts) == 8
    assert savings[1].tolist() == [75.0, 72.8, 73.9]


def test_rows_in_either_order():
    lines = RECORD.splitlines()
    start = lines.index(plots.STANDBY_TITLE) + 2
    lines[start:start + 4] = reversed(lines[start:start + 4])
    totals, _, chosen = plots.leakage_table("\n".join(lines))
    assert chosen == "rlvt_sstd"
    assert totals[0].tolist() == [800, 810, 805]
    assert totals[3].tolist() == [190, 230, 215]


def test_idle_table_first_is_not_read():
    lines = RECORD.splitlines()
    standby = lines.index(plots.STANDBY_TITLE)
    idle = lines.index("# macro idle, rbl held high")
    block = lines[standby:idle]
    lines[standby:idle] = []
    after = lines.index("# macro idle, rbl held high") + len(block)
    lines[after:after] = block
    totals, periphery, _ = plots.leakage_table("\n".join(lines))
    assert periphery == 40
    assert totals[1].tolist() == [200, 220, 210]


def test_periphery_share_of_each_variant():
    totals, periphery, _ = plots.leakage_table(RECORD)
    shares = plots.periphery_shares(totals, periphery)
    assert shares == pytest.approx([5.0, 20.0, 100 * 40 / 780, 100 * 40 / 190])


@pytest.mark.parametrize("old, new, message", [
    ("# macro standby, rbl parked low\n", "", "no line"),
    ("parked low\n# variant             all0 nA", "parked low\n# variant             all_0 nA", "header"),
    ("# rstd_sstd             190.0            230.0            215.0"
     "                76.2%                71.6%                73.3%\n", "", "lacks rstd_sstd"),
    ("# rlvt_sstd             200.0", "# rlvt_sstd             2O0.0", "unreadable"),
    ("75.0%", "-75.0%", "savings"),
    ("73.9% chosen", "73.9%", "0 variants"),
    ("73.3%\n", "73.3% chosen\n", "2 variants"),
    ("# periphery by part (nA): precharge 5.0, wrdrv 10.0,", "# periphery by part (nA): precharge 5.0, wrdrv,",
     "unreadable periphery part"),
    ("periphery_na = 40.00", "periphery_na = 80.00", "periphery parts"),
    ("periphery_share_pct = 5.00", "periphery_share_pct = 10.00", "periphery share"),
    ("standby_all1_na = 220.00", "standby_all1_na = 110.00", "standby of rlvt_sstd"),
    ("standby_lvt_checkerboard_na = 805.00", "standby_lvt_checkerboard_na = 790.00", "standby of rlvt_slvt"),
    ("standby_lvt_all0_na = 800.00\n", "", "lacks standby_lvt_all0_na"),
])
def test_garbled_record_fails(old, new, message):
    with pytest.raises(plots.PlotError, match=message):
        plots.leakage_table(edited(old, new))


def test_repeated_row_fails():
    lines = RECORD.splitlines()
    start = lines.index(plots.STANDBY_TITLE) + 2
    lines[start + 3] = lines[start]
    with pytest.raises(plots.PlotError, match="repeated"):
        plots.leakage_table("\n".join(lines))


def test_record_cut_short_fails():
    text = RECORD[:RECORD.index("# periphery by part")]
    with pytest.raises(plots.PlotError, match="no line"):
        plots.leakage_table(text)


def test_committed_record_is_read():
    totals, periphery, chosen = plots.leakage_table((ROOT / "runs" / "leakage_model_ff.txt").read_text())
    assert chosen in plots.VARIANTS
    assert totals.shape == (4, 3) and 0 < periphery < totals.min()


def test_missing_record_fails(tmp_path):
    assert plots.main(["leakage", str(tmp_path / "none.txt"), str(tmp_path / "x.png"), "--title", "t"]) == 1
    assert not (tmp_path / "x.png").exists()


def test_garbled_record_writes_no_plot(tmp_path):
    record = tmp_path / "record.txt"
    record.write_text(edited("periphery_na = 40.00", "periphery_na = 20.00"))
    assert plots.main(["leakage", str(record), str(tmp_path / "x.png"), "--title", "t"]) == 1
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

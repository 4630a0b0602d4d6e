# ==============================================================================
# tests/test_selection.py  Variant choice, guard bands and cell map
# ==============================================================================
import csv
import json
import pathlib

import pytest

from nectile import selection

CASES = pathlib.Path(__file__).parent / "cases" / "selection"
PERIPHERY = (90.0, 90.0)   # standby and idle periphery of the cases, nA


def pick(case, excluded=()):
    predictions = selection.predict(selection.load_tables(CASES / case), periphery=PERIPHERY)
    return selection.choose(predictions, excluded), predictions


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

def test_limits_come_from_the_locked_rows():
    limits = {figure: (bound, limit, goal) for figure, bound, limit, goal in selection.load_limits()}
    assert limits["read_access.t_read_ns"] == ("max", 2.5, 2.0)
    assert limits["write_time.t_write_ns"] == ("max", 1.5, None)
    assert limits["rbl_margin.margin_mv"] == ("min", 300, None)
    assert limits["hold_snm.snm_mv"] == ("min", 200, None)
    assert limits["leakage_model.saving_pct"] == ("min", 50, 65)


def test_missing_limit_row_is_named():
    with pytest.raises(selection.SelectionError, match=r"missing row write_time"):
        selection.load_limits(CASES / "limits_missing_row.toml")


def test_limit_row_without_bound_fails():
    with pytest.raises(selection.SelectionError, match=r"row rbl_margin needs exactly one of max and min"):
        selection.load_limits(CASES / "limits_missing_bound.toml")


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(selection.SelectionError, match="missing limits file"):
        selection.load_limits(tmp_path / "nectile.limits.toml")


def test_selection_stops_on_missing_limit_row(tmp_path, capsys):
    code = selection.main(["--tables", str(CASES / "base.json"), "--out", str(tmp_path),
                           "--limits", str(CASES / "limits_missing_row.toml")])
    assert code == 1
    assert "missing row write_time" in capsys.readouterr().err
    assert not (tmp_path / "cellmap.csv").exists()


# ------------------------------------------------------------------------------
# Table checks
# ------------------------------------------------------------------------------

def test_missing_entry_is_named():
    with pytest.raises(selection.SelectionError, match=r"missing entry rstd_slvt at ss_hot, t_rbl_ns"):
        selection.load_tables(CASES / "missing_entry.json")


def test_failed_entry_is_named():
    with pytest.raises(selection.SelectionError, match=r"failed entry rlvt_sstd at ff, leak1_na"):
        selection.load_tables(CASES / "failed_entry.json")


def test_missing_file_fails(tmp_path):
    with pytest.raises(selection.SelectionError, match="missing tables"):
        selection.load_tables(tmp_path / "tables.json")


def test_missing_rbl_load_fails(tmp_path):
    table = json.loads((CASES / "base.json").read_text())
    del table["loads"]
    path = tmp_path / "tables.json"
    path.write_text(json.dumps(table))
    with pytest.raises(selection.SelectionError, match="rbl load"):
        selection.load_tables(path)


# ------------------------------------------------------------------------------
# Predictions
# ------------------------------------------------------------------------------

def test_prediction_equations():
    _, predictions = pick("base.json")
    entry = predictions["rstd_sstd"]
    # periphery budget 1.25 ns; the table's 55 fF rbl scaled to the extracted 65.6 fF
    assert entry["read_access.t_read_ns"]["ss"] == pytest.approx((1.25 + 0.40 * 65.6 / 55) * 1.2)
    assert entry["read_access.t_read_ns"]["ss_hot"] == pytest.approx((1.25 + 0.38 * 65.6 / 55) * 1.2)
    assert entry["write_time.t_write_ns"]["ss"] == pytest.approx(0.45 * 1.2)
    droop = 63 * 0.3e-9 * 2.5e-9 / 65.6e-15
    # two neighbours, each 1 fF against 65.6 fF of bitline and both couplings
    coupling = 2 * 1.98 * 1.0 / (65.6 + 2 * 1.0)
    assert entry["rbl_margin.margin_mv"]["ff"] == pytest.approx(1e3 * (1.98 - droop - coupling - 1.55))
    assert entry["hold_snm.snm_mv"]["fs"] == pytest.approx(580 - 120)
    expected = 100 * (1 - (2048 * 0.0702 + 90) / (2048 * 0.455 + 90))
    assert entry["leakage_model.saving_pct"]["ff"] == pytest.approx(expected)
    assert predictions["rlvt_slvt"]["leakage_model.saving_pct"]["ff"] == pytest.approx(0)


def test_saving_takes_worst_pattern():
    _, predictions = pick("base.json")
    # rbl held high, rlvt_sstd: all 1 gives the least saving
    worst = 100 * (1 - (2048 * 0.174 + 90) / (2048 * 0.56 + 90))
    assert predictions["rlvt_sstd"]["leakage_model.saving_rblhigh_pct"]["ff"] == pytest.approx(worst)


def test_discharge_time_scales_with_table_load(tmp_path):
    table = json.loads((CASES / "base.json").read_text())
    table["loads"]["rbl_ff"] = 110.0
    path = tmp_path / "tables.json"
    path.write_text(json.dumps(table))
    predictions = selection.predict(selection.load_tables(path), periphery=PERIPHERY)
    assert predictions["rstd_sstd"]["read_access.t_read_ns"]["ss"] == pytest.approx((1.25 + 0.40 * 65.6 / 110) * 1.2)


# ------------------------------------------------------------------------------
# Choice
# ------------------------------------------------------------------------------

def test_base_pick():
    chosen, predictions = pick("base.json")
    assert chosen == "rlvt_sstd"
    assert selection.misses(predictions["rlvt_slvt"]) == ["leakage_model.saving_pct at ff"]


def test_hot_read_miss_is_not_picked():
    chosen, predictions = pick("hot_read.json")
    misses = selection.misses(predictions["rstd_sstd"])
    assert misses == ["read_access.t_read_ns at ss_hot"]
    assert predictions["rstd_sstd"]["read_access.t_read_ns"]["ss"] < 2.5
    assert predictions["rstd_sstd"]["standby_na"] < predictions["rlvt_sstd"]["standby_na"]
    assert chosen == "rlvt_sstd"


@pytest.mark.parametrize("case, winner", [
    ("tie_lvt_read.json", "rlvt_sstd"),
    ("tie_std_read.json", "rstd_sstd"),
])
def test_near_tie_takes_more_read_slack(case, winner):
    chosen, predictions = pick(case)
    leaks = sorted(predictions[name]["standby_na"] for name in ("rlvt_sstd", "rstd_sstd"))
    assert leaks[1] <= leaks[0] * 1.02
    assert chosen == winner
    loser = "rstd_sstd" if winner == "rlvt_sstd" else "rlvt_sstd"
    assert predictions[winner]["standby_na"] > predictions[loser]["standby_na"]
    assert predictions[winner]["read_slack_ns"] > predictions[loser]["read_slack_ns"]


def test_outside_tie_window_least_leaky_wins():
    chosen, predictions = pick("no_tie.json")
    assert chosen == "rstd_sstd"
    assert predictions["rstd_sstd"]["read_slack_ns"] < predictions["rlvt_sstd"]["read_slack_ns"]


def test_exclusion():
    assert pick("base.json", excluded=["rlvt_sstd"])[0] == "rstd_sstd"
    _, predictions = pick("base.json")
    with pytest.raises(selection.SelectionError, match="no variant meets"):
        selection.choose(predictions, ["rlvt_sstd", "rstd_sstd"])
    with pytest.raises(selection.SelectionError, match="unknown variant"):
        selection.choose(predictions, ["rlvt_sstd_typo"])


# ------------------------------------------------------------------------------
# Cell map
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("chosen", selection.VARIANTS)
def test_cellmap(chosen):
    cells = selection.cellmap(chosen)
    grid = {(row, column): variant for row, column, variant in cells}
    assert len(cells) == len(grid) == 64 * 32

    tile = {(row, column) for row in range(60, 64) for column in range(28, 32)}
    outside = {variant for place, variant in grid.items() if place not in tile}
    assert outside == {chosen}
    assert {grid[place] for place in tile} == set(selection.VARIANTS)
    assert grid[(63, 31)] == chosen

    across = {frozenset((grid[(row, column)], grid[(row, column + 1)]))
              for row in range(60, 64) for column in range(28, 31)}
    down = {frozenset((grid[(row, column)], grid[(row + 1, column)]))
            for row in range(60, 63) for column in range(28, 32)}
    pairs = {frozenset((a, b)) for a in selection.VARIANTS for b in selection.VARIANTS if a != b}
    assert pairs <= across
    assert pairs <= down


def test_main_writes_outputs(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(selection, "emit_macro", lambda cells, out: None)
    code = selection.main(["--tables", str(CASES / "base.json"), "--out", str(tmp_path),
                           "--periphery", str(CASES / "periphery.json"),
                           "--exclude", "cell8t_rlvt_slvt"])
    assert code == 0
    printed = capsys.readouterr().out
    for variant in selection.VARIANTS:
        assert variant in printed
    assert "chosen: rlvt_sstd" in printed

    with open(tmp_path / "cellmap.csv", newline="") as handle:
        records = list(csv.DictReader(handle))
    assert len(records) == 64 * 32
    assert records[-1] == {"row": "63", "column": "31", "variant": "rlvt_sstd"}
    summary = json.loads((tmp_path / "selection.json").read_text())
    assert summary["chosen"] == "rlvt_sstd"
    assert summary["excluded"] == ["rlvt_slvt"]


def test_main_stops_on_missing_entry(tmp_path, capsys):
    code = selection.main(["--tables", str(CASES / "missing_entry.json"), "--out", str(tmp_path),
                           "--periphery", str(CASES / "periphery.json")])
    assert code == 1
    assert "rstd_slvt at ss_hot, t_rbl_ns" in capsys.readouterr().err
    assert not (tmp_path / "cellmap.csv").exists()


# ------------------------------------------------------------------------------
# Periphery table
# ------------------------------------------------------------------------------

def test_periphery_table_read():
    assert selection.load_periphery(CASES / "periphery.json") == (90.0, 90.0)


def test_periphery_moves_saving():
    tables = selection.load_tables(CASES / "base.json")
    light = selection.predict(tables, periphery=(10.0, 10.0))
    heavy = selection.predict(tables, periphery=(500.0, 500.0))
    expected = 100 * (1 - (2048 * 0.0702 + 500) / (2048 * 0.455 + 500))
    assert heavy["rstd_sstd"]["leakage_model.saving_pct"]["ff"] == pytest.approx(expected)
    assert light["rstd_sstd"]["leakage_model.saving_pct"]["ff"] > expected


@pytest.mark.parametrize("text", [
    None,
    "{not json",
    '{"condition": "ff", "periphery_na": 90.0}',
    '{"condition": "tt", "periphery_na": 90.0, "periphery_idle_na": 90.0}',
    '{"condition": "ff", "periphery_na": -1.0, "periphery_idle_na": 90.0}',
])
def test_periphery_table_missing_or_garbled_fails(tmp_path, text):
    path = tmp_path / "periphery.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(selection.SelectionError):
        selection.load_periphery(path)

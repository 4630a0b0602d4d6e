# ==============================================================================
# tests/test_model.py  Leakage and bit-failure model equations
# ==============================================================================
import math
import pathlib

import numpy as np
import pytest

from nectile import emit, model

CASES = pathlib.Path(__file__).parent / "cases" / "model"


# ------------------------------------------------------------------------------
# Equations against hand-worked values
# ------------------------------------------------------------------------------

def test_cell_pattern():
    assert model.cell_pattern_na(1.0, 3.0, "all0") == pytest.approx(1.0)
    assert model.cell_pattern_na(1.0, 3.0, "all1") == pytest.approx(3.0)
    assert model.cell_pattern_na(1.0, 3.0, "checkerboard") == pytest.approx(2.0)


def test_macro_sum():
    assert model.macro_na(0.5, 100.0) == pytest.approx(2048 * 0.5 + 100.0)


def test_saving_and_share():
    assert model.saving_pct(20.0, 100.0) == pytest.approx(80.0)
    assert model.saving_pct(100.0, 20.0) == pytest.approx(-400.0)
    assert model.share_pct(25.0, 200.0) == pytest.approx(12.5)


def test_error_is_relative_to_transistors():
    assert model.error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert model.error_pct(90.0, 100.0) == pytest.approx(10.0)
    assert model.error_pct(100.0, 50.0) == pytest.approx(100.0)


def test_gaussian_tail():
    assert model.gaussian_tail(0.3, 0.1) == pytest.approx(1.3499e-3, rel=1e-3)
    assert model.gaussian_tail(0.0, 0.1) == pytest.approx(0.5)
    assert model.gaussian_tail(-0.3, 0.1) == pytest.approx(1 - 1.3499e-3, rel=1e-4)
    assert model.sigmas_reached(0.45, 0.04) == pytest.approx(11.25)


def test_failure_combination():
    assert model.either_fails(0.1, 0.2) == pytest.approx(0.28)
    assert model.macro_failure(1e-6) == pytest.approx(1 - (1 - 1e-6) ** 2048, rel=1e-9)
    assert model.macro_failure(1e-12) == pytest.approx(2048e-12, rel=1e-6)
    assert model.macro_failure(0.5, bits=2) == pytest.approx(0.75)


# ------------------------------------------------------------------------------
# Worst picks, both orders
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values, expected", [
    ({"all0": 80.0, "all1": 60.0, "checkerboard": 70.0}, ("all1", 60.0)),
    ({"all0": 60.0, "all1": 80.0, "checkerboard": 70.0}, ("all0", 60.0)),
])
def test_smallest_over_patterns(values, expected):
    assert model.smallest(values) == expected


def cells(zero, one):
    """All four variants, the reference leaking 1 nA either way."""
    table = {variant: {"leak0_na": zero, "leak1_na": one, "leak_rblhigh0_na": zero,
                       "leak_rblhigh1_na": one} for variant in model.VARIANTS}
    table[model.REFERENCE] = {name: 1.0 for name in model.CELL_FIGURES}
    return table


def blocks(value=0.0):
    return {block: value for block in model.PERIPHERY_BLOCKS}


@pytest.mark.parametrize("zero, one, pattern", [(0.1, 0.3, "all1"), (0.3, 0.1, "all0")])
def test_standby_saving_takes_leakiest_pattern(zero, one, pattern):
    _, totals, savings = model.standby(cells(zero, one), blocks())
    chosen = savings["rlvt_sstd"]
    assert model.smallest(chosen) == (pattern, pytest.approx(100 * (1 - max(zero, one))))
    assert totals["rlvt_sstd"]["checkerboard"] == pytest.approx(2048 * (zero + one) / 2)


def test_standby_counts_periphery_once():
    periphery, totals, savings = model.standby(cells(0.1, 0.1), blocks(1.0))
    parts = model.periphery_parts(blocks(1.0))
    # 32 precharge, 32 wrdrv, 32 sense, coltiming, the clock gates, 64 rows,
    # 2 predecoders, 42 kit buffers and the controller
    assert periphery == pytest.approx(32 + 32 + 32 + 1 + 1 + 64 + 2 + 42 + 1)
    assert sum(parts.values()) == pytest.approx(periphery)
    assert savings["rlvt_sstd"]["all0"] == pytest.approx(
        100 * (1 - (204.8 + periphery) / (2048 + periphery)))


@pytest.mark.parametrize("low, high", [("write_ss", "write_sf"), ("write_sf", "write_ss")])
def test_worse_write_both_orders(low, high):
    summary = {"hold": {"sigmas": 1.0}, low: {"sigmas": 5.0}, high: {"sigmas": 9.0}}
    assert model.worse_write(summary) == low


def test_periphery_takes_leakier_open_input():
    table = blocks(1.0)
    table["wrdrv_d1"] = 3.0
    assert model.periphery_parts(table)["wrdrv"] == pytest.approx(96.0)
    table["wrdrv_d1"], table["wrdrv_d0"] = 1.0, 3.0
    assert model.periphery_parts(table)["wrdrv"] == pytest.approx(96.0)


# ------------------------------------------------------------------------------
# Macro netlist census
# ------------------------------------------------------------------------------

def test_census_counts_real_cells():
    cellmap = {(row, column): "rlvt_sstd" for row in range(64) for column in range(32)}
    cellmap[(60, 28)] = "rstd_slvt"
    census = model.netlist_census(cellmap)
    assert sum(census.values()) == 32 + 63 - 7 + 16
    assert census[("rstd_slvt", model.row_value(60, 28))] == 1
    written = sum(model.row_value(63, column) for column in range(32))
    assert written == bin(model.AGREE_WORD).count("1")


# ------------------------------------------------------------------------------
# Write trip
# ------------------------------------------------------------------------------

def test_write_trip_known_crossing():
    wordline = np.linspace(0, 1.8, 19)
    q = 1.8 - wordline
    qb = wordline
    assert model.write_trip(wordline, q, qb) == pytest.approx(0.9)


def test_write_trip_never_writes():
    wordline = np.linspace(0, 1.8, 10)
    assert model.write_trip(wordline, np.full(10, 1.8), np.zeros(10)) is None


def test_write_trip_wrong_start_fails():
    wordline = np.linspace(0, 1.8, 10)
    with pytest.raises(model.ModelError):
        model.write_trip(wordline, np.zeros(10), np.full(10, 1.8))


def test_failure_summary():
    summary = model.failure_summary({"hold": np.array([0.40, 0.50, 0.45, 0.45])})
    entry = summary["hold"]
    assert entry["mean"] == pytest.approx(0.45)
    assert entry["sigma"] == pytest.approx(math.sqrt(0.005 / 3))
    assert entry["p"] == pytest.approx(model.gaussian_tail(0.45, math.sqrt(0.005 / 3)))


@pytest.mark.parametrize("values", [np.array([0.4]), np.array([0.4, 0.4, 0.4])])
def test_failure_summary_without_spread_fails(values):
    with pytest.raises(model.ModelError):
        model.failure_summary({"hold": values})


# ------------------------------------------------------------------------------
# Missing or garbled results
# ------------------------------------------------------------------------------

def test_figures_read():
    log = "noise\nleak0_na = 0.0604\nleak1_na = 0.0605\n"
    assert model.read_figures(log, ("leak0_na", "leak1_na"), "cell") == {
        "leak0_na": 0.0604, "leak1_na": 0.0605}


@pytest.mark.parametrize("log", [
    "leak0_na = 0.0604\n",
    "leak0_na = 0.0604\nleak1_na = nan\n",
    "leak0_na = 0.0604\nleak1_na = garbled\n",
    "",
])
def test_missing_or_garbled_figure_fails(log):
    with pytest.raises(model.ModelError):
        model.read_figures(log, ("leak0_na", "leak1_na"), "cell")


def test_non_positive_leakage_fails():
    with pytest.raises(model.ModelError):
        model.check_positive({"leak0_na": -0.01}, "cell")


def test_lost_state_fails():
    model.check_levels({"q_park1_v": 1.95}, {"q_park1_v": 1}, 1.98, "cell")
    with pytest.raises(model.ModelError):
        model.check_levels({"q_park1_v": 0.9}, {"q_park1_v": 1}, 1.98, "cell")


# ------------------------------------------------------------------------------
# Controller gates and Liberty
# ------------------------------------------------------------------------------

def test_controller_subckt_maps_ports():
    verilog = (CASES / "ctrl_gates.v").read_text()
    orders = model.port_orders((CASES / "cells.spice").read_text())
    text, count = model.controller_subckt(verilog, orders)
    assert count == 3
    assert "xg0 en_l vss vss vdd vdd park sky130_fd_sc_hd__clkinv_1" in text
    assert "xg1 en clk vss vss vdd vdd en_l sky130_fd_sc_hd__dlxtn_1" in text
    assert "xg2 pins clk vss vss vdd vdd addr_l_1 sky130_fd_sc_hd__dlxtn_1" in text


def test_controller_cell_missing_from_netlist_fails():
    verilog = (CASES / "ctrl_gates.v").read_text()
    orders = model.port_orders((CASES / "cells.spice").read_text())
    del orders["sky130_fd_sc_hd__dlxtn_1"]
    with pytest.raises(model.ModelError):
        model.controller_subckt(verilog, orders)


def test_garbled_gate_netlist_fails():
    with pytest.raises(model.ModelError):
        model.gate_instances("module nectile_ctrl(); endmodule")


def test_liberty_leakage():
    total, states = model.liberty_leakage(CASES / "tiny.lib", "sky130_fd_sc_hd__buf_2")
    assert total == pytest.approx(4.0)
    assert states == {"A": 2.0, "!A": 6.0}
    with pytest.raises(model.ModelError):
        model.liberty_leakage(CASES / "tiny.lib", "sky130_fd_sc_hd__buf_4")
    with pytest.raises(model.ModelError):
        model.liberty_leakage(CASES / "tiny.lib", "sky130_fd_sc_hd__buf_8")


def test_emit_agrees_on_the_macro():
    assert model.BITS == emit.ROWS * emit.COLUMNS == 2048

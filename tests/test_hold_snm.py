# ==============================================================================
# test_hold_snm.py  Loop cutting and butterfly columns of the hold SNM bench
# ==============================================================================
import numpy as np
import pytest

from nectile import hold_snm

CELL = """\
.subckt cell8t_test wwl rwl wbl wblb rbl vdd vss
XMPL q qb vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=0.42
XMPR qb q vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=0.42
XMNL q qb vss vss sky130_fd_pr__nfet_01v8 L=0.15
+ W=0.84
XMNR qb q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XMWL wbl wwl q vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMWR wblb wwl qb vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMRD stack q vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42
.ends
"""


def test_subcircuit_lines_are_joined():
    body = hold_snm.subcircuits(CELL)["cell8t_test"]
    assert body["ports"] == ["wwl", "rwl", "wbl", "wblb", "rbl", "vdd", "vss"]
    assert any(line.startswith("XMNL") and "W=0.84" in line for line in body["lines"])


def test_forward_cut_moves_only_gates_on_q():
    body = hold_snm.subcircuits(CELL)["cell8t_test"]
    text = hold_snm.open_loop("cell8t_test", body, "q")
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}
    assert lines["XMPR"][2] == "q_in" and lines["XMNR"][2] == "q_in" and lines["XMRD"][2] == "q_in"
    assert lines["XMPL"][2] == "qb" and lines["XMNL"][2] == "qb"
    assert lines["XMWL"][3] == "q"
    assert text.splitlines()[0].endswith("q_in q qb")


def test_backward_cut_moves_only_gates_on_qb():
    body = hold_snm.subcircuits(CELL)["cell8t_test"]
    text = hold_snm.open_loop("cell8t_test", body, "qb")
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}
    assert lines["XMPL"][2] == "qb_in" and lines["XMNL"][2] == "qb_in"
    assert lines["XMPR"][2] == "q"


def test_a_cell_without_a_loop_fails():
    broken = CELL.replace("XMPR qb q", "XMPR qb vdd").replace("XMNR qb q", "XMNR qb vss").replace(
        "XMRD stack q", "XMRD stack vss")
    body = hold_snm.subcircuits(broken)["cell8t_test"]
    with pytest.raises(hold_snm.HoldError):
        hold_snm.open_loop("cell8t_test", body, "q")


def test_butterfly_columns_in_order():
    sweep = np.linspace(0, 1.8, 10)
    # two cells, columns: sweep, forward qb, sweep, backward q for each
    data = np.column_stack([sweep, 1.8 - sweep, sweep, 1.7 - sweep,
                            sweep, 1.6 - sweep, sweep, 1.5 - sweep])
    curves = hold_snm.butterflies(data, ["a", "b"])
    assert curves["a"][0][1][0] == pytest.approx(1.8)
    assert curves["a"][1][1][0] == pytest.approx(1.7)
    assert curves["b"][0][1][0] == pytest.approx(1.6)
    assert curves["b"][1][1][0] == pytest.approx(1.5)
    with pytest.raises(hold_snm.HoldError):
        hold_snm.butterflies(data[:, :6], ["a", "b"])

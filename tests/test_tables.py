# ==============================================================================
# tests/test_tables.py  Hold SNM measurement and table run checks
# ==============================================================================
import numpy as np
import pytest

from nectile import snm, spice, tables

VDD = 1.8


def inverter(x, trip, gain):
    """Piecewise-linear inverter crossing VDD/2 at its trip point."""
    return np.clip(VDD / 2 - gain * (x - trip), 0, VDD)


def butterfly(trip_forward, trip_backward, gain, points=361):
    x = np.linspace(0, VDD, points)
    return (x, inverter(x, trip_forward, gain)), (x, inverter(x, trip_backward, gain))


# ------------------------------------------------------------------------------
# Known butterflies
# ------------------------------------------------------------------------------

def test_symmetric_butterfly():
    # A gain-g symmetric cell has SNM = VDD/2 (1 - 1/g), 0.675 V for g = 4.
    forward, backward = butterfly(0.9, 0.9, 4)
    assert snm.hold_snm(forward, backward) == pytest.approx(0.675, rel=0.01)


def test_steep_butterfly_is_half_supply():
    forward, backward = butterfly(0.9, 0.9, 500)
    assert snm.hold_snm(forward, backward) == pytest.approx(0.9, rel=0.01)


# Near-step inverters: the lobes are rectangles of sides trip_f by VDD - trip_b
# and VDD - trip_f by trip_b, each holding a square of its shorter side.
@pytest.mark.parametrize("trip_forward, trip_backward, small, large", [
    (0.6, 0.9, 0.6, 0.9),
    (1.2, 0.9, 0.6, 0.9),
    (0.9, 0.5, 0.5, 0.9),
    (0.9, 1.3, 0.5, 0.9),
])
def test_unequal_lobes_in_both_orders(trip_forward, trip_backward, small, large):
    forward, backward = butterfly(trip_forward, trip_backward, 300)
    assert snm.hold_snm(forward, backward) == pytest.approx(small, rel=0.02)
    assert snm.hold_snm(backward, forward) == pytest.approx(small, rel=0.02)
    assert snm.hold_snm(forward, backward) < 0.8 * large


def test_coarse_and_fine_sweeps_agree():
    coarse = snm.hold_snm(*butterfly(0.7, 1.0, 6, points=91))
    fine = snm.hold_snm(*butterfly(0.7, 1.0, 6, points=1801))
    assert coarse == pytest.approx(fine, rel=0.01)


def test_monostable_cell_has_no_margin():
    forward, backward = butterfly(0.2, 1.6, 1.2)
    assert snm.hold_snm(forward, backward) == 0.0


# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------

def test_garbled_curves_fail():
    forward, backward = butterfly(0.9, 0.9, 4)
    x, y = forward
    cases = [
        (x, y[:-1]),
        (x, np.where(x > 1.0, np.nan, y)),
        (x[::-1], y),
        (x, y[::-1]),
        (x[:5], y[:5]),
        ("abc", y),
        (x, np.stack([y, y])),
    ]
    for case in cases:
        with pytest.raises(snm.ButterflyError):
            snm.hold_snm(case, backward)
        with pytest.raises(snm.ButterflyError):
            snm.hold_snm(backward, case)


def test_curves_without_overlap_fail():
    x = np.linspace(0, VDD, 101)
    with pytest.raises(snm.ButterflyError, match="overlap"):
        snm.hold_snm((x, inverter(x, 0.9, 4)), (x + 10, inverter(x, 0.9, 4)))


def test_butterfly_file(tmp_path):
    forward, backward = butterfly(0.8, 0.9, 5)
    path = tmp_path / "butterfly.txt"
    data = np.column_stack([forward[0], forward[1], backward[1]])
    np.savetxt(path, data, header="v-sweep v(xleft.qb) v(xright.q)", comments="")
    read_forward, read_backward = snm.read_butterfly(path)
    assert snm.hold_snm(read_forward, read_backward) == pytest.approx(snm.hold_snm(forward, backward))

    with pytest.raises(snm.ButterflyError, match="missing"):
        snm.read_butterfly(tmp_path / "absent.txt")
    path.write_text("v-sweep v(xleft.qb)\n0 1.8\n0.1 1.7\n")
    with pytest.raises(snm.ButterflyError, match="3 columns"):
        snm.read_butterfly(path)
    path.write_text("v-sweep v(xleft.qb) v(xright.q)\n0 1.8 oops\n")
    with pytest.raises(snm.ButterflyError, match="unreadable"):
        snm.read_butterfly(path)


# ------------------------------------------------------------------------------
# Table runs
# ------------------------------------------------------------------------------

def test_conditions_cover_every_judged_row():
    assert tables.CONDITIONS["ss_hot"] == ("ss", 1.62, 85)
    for name in ("tt_lowv", "ss", "ff_lowv", "sf", "fs"):
        assert tables.CONDITIONS[name][1] == 1.62
    for corner, vdd, temp in tables.CONDITIONS.values():
        entry = spice.condition(corner, vdd, temp)
        assert (entry["vdd"], entry["temp"]) == (vdd, temp)


def test_deck_loads():
    assert tables.deck_load_ff("read", "crbl") == 65.6
    assert tables.deck_load_ff("write", "cwire") == 72.2


def test_every_deck_has_its_cell_token():
    for deck in tables.MEASURES:
        text = (tables.DECKS / f"{deck}.sp").read_text()
        assert "@cell" in text
        assert ".include" not in text


def test_lost_state_is_reported():
    tables.check_state("leak", {"q_park0_v": 0.0, "q_park1_v": 1.98,
                                "q_high0_v": 0.0, "q_high1_v": 1.98}, 1.98)
    with pytest.raises(tables.TableError, match="q_high1_v"):
        tables.check_state("leak", {"q_park0_v": 0.0, "q_park1_v": 1.98,
                                    "q_high0_v": 0.0, "q_high1_v": 0.99}, 1.98)


def fake_log(text):
    def run(deck_text, folder, entry, cells=(), stdcells=False, timeout=1800):
        return text
    return run


def test_missing_figure_names_variant_condition_and_measure(tmp_path, monkeypatch):
    log = "leak0_na = 0.45\nleak1_na = 0.45\nleak_rblhigh0_na = 0.48\n" \
          "q_park0_v = 0\nq_park1_v = 1.98\nq_high0_v = 0\nq_high1_v = 1.98\n"
    monkeypatch.setattr(spice, "run", fake_log(log))
    variant, condition, deck, result, error = tables.measure(("rlvt_sstd", "ff", "leak", tmp_path))
    assert result is None
    assert "leak_rblhigh1_na missing" in error

    monkeypatch.setattr(spice, "NETLIST_DIR", tmp_path)
    for variant in tables.VARIANTS:
        (tmp_path / f"cell8t_{variant}.spice").write_text("")
    with pytest.raises(tables.TableError) as caught:
        tables.build(tmp_path, 1, variants=("rlvt_sstd",), conditions=("ff",))
    message = str(caught.value)
    assert "rlvt_sstd at ff, leak0_na, leak1_na, leak_rblhigh0_na, leak_rblhigh1_na" in message


def test_failed_run_is_reported(tmp_path, monkeypatch):
    def failing(*args, **kwargs):
        raise spice.SpiceError("ngspice failed in somewhere: see run.log")
    monkeypatch.setattr(spice, "run", failing)
    _, _, _, result, error = tables.measure(("rstd_slvt", "ss_hot", "read", tmp_path))
    assert result is None and "ngspice failed" in error


def test_missing_netlist_stops_the_run(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "NETLIST_DIR", tmp_path)
    with pytest.raises(tables.TableError, match="cell8t_rlvt_slvt"):
        tables.build(tmp_path, 1)

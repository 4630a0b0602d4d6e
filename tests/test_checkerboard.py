# ==============================================================================
# test_checkerboard.py  Judging of checkerboard waveforms
# ==============================================================================
import numpy as np
import pytest

from nectile import checkerboard, emit, measure, stimulus
from nectile.stimulus import Cycle

VDD = 1.8
STEP = 50e-12


def ideal_run(pattern, bench="checkerboard"):
    """Waveforms of a macro that does exactly what the sequence asks."""
    if bench == "checkerboard":
        cycles = stimulus.checkerboard_sequence()
        preload = stimulus.checkerboard_preload
    else:
        cycles, _ = stimulus.falling_edges_bench()
        preload = checkerboard.falling_edges_preload()
    time = np.arange(0.0, stimulus.rise(len(cycles)) + 1e-9, STEP)
    vectors = {"time": time, "v(pat)": np.full(time.size, float(pattern))}
    for kind in ("rwl", "wwl"):
        for row in range(emit.ROWS):
            vectors[f"v({kind}{row})"] = np.zeros(time.size)
    douts = np.zeros((emit.COLUMNS, time.size))
    reads = {index: word for index, row, word in
             stimulus.expected_reads(cycles, preload, pattern)}
    word = 0
    for k, cycle in enumerate(cycles):
        start, stop = stimulus.rise(k), stimulus.rise(k + 1)
        pulse = (time > start + 0.5e-9) & (time < stimulus.fall(k) + 0.325e-9)
        if cycle.op == "read":
            vectors[f"v(rwl{cycle.row})"][pulse] = VDD
            early = (time >= start) & (time < start + 1.5e-9)
            for column in range(emit.COLUMNS):
                douts[column, early] = VDD * ((word >> column) & 1)
            word = reads[k]
        elif cycle.op == "write":
            vectors[f"v(wwl{cycle.row})"][pulse] = VDD
        settle = time >= start + 1.5e-9 if cycle.op == "read" else time >= start
        span = settle & (time < stop)
        for column in range(emit.COLUMNS):
            douts[column, span] = VDD * ((word >> column) & 1)
    after = time >= stimulus.rise(len(cycles))
    for column in range(emit.COLUMNS):
        douts[column, after] = VDD * ((word >> column) & 1)
        vectors[f"v(dout{column})"] = douts[column]
    add_control(vectors, cycles)
    return vectors


# Ideal control edges after the clock fall, in seconds: the wordline's far end
# falls 50 ps after its driver end, so the intervals of a clean run are known.
# Edges lie half a sample off the time grid, so that no edge depends on the
# rounding of a sample time. Interpolated, a square edge then crosses half
# supply at the edge and 10% or 90% of supply 0.4 of a sample (20 ps) from it,
# later when it leaves the high rail's side last, earlier when it leaves first.
FAR_LAG       = 0.05e-9
LE_FALL       = 0.125e-9
PRE_ON        = 0.625e-9
PARK_ON       = 0.725e-9
RELEASE       = 0.825e-9
PREDECODE     = 0.625e-9
WORDLINE_FALL = 0.325e-9 + FAR_LAG
LAG_10        = 0.4 * STEP
TOLERANCE_PS  = 2.0


def add_control(vectors, cycles):
    """Far ends, le, the shared delayed buses and the predecoded lines of an ideal macro."""
    time = vectors["time"]
    for kind in ("rwl", "wwl"):
        for row in range(emit.ROWS):
            near = vectors[f"v({kind}{row})"]
            vectors[f"v({kind}{row}_{emit.SEGMENTS})"] = np.interp(time - FAR_LAG, time, near, left=0.0)
    le = np.zeros(time.size)
    pre_dly = np.full(time.size, VDD)
    park_dly = np.full(time.size, VDD)
    wen_dly = np.zeros(time.size)
    lines = {name: np.zeros(time.size) for name in
             [f"pa{k}" for k in range(8)] + [f"pb{k}" for k in range(8)]}
    row = 0
    for k, cycle in enumerate(cycles):
        high = (time >= stimulus.rise(k)) & (time < stimulus.fall(k))
        if cycle.op == "read":
            le[(time >= stimulus.rise(k) + 0.2e-9) & (time < stimulus.fall(k) + LE_FALL)] = VDD
        if cycle.op == "write":
            wen_dly[(time >= stimulus.rise(k) + 0.2e-9) & (time < stimulus.fall(k) + RELEASE)] = VDD
        # from this cycle's fall to the next fall, the next cycle's en decides
        following = cycles[k + 1] if k + 1 < len(cycles) else Cycle("idle")
        low_phase = (time >= stimulus.fall(k) + PRE_ON) & (time < stimulus.rise(k + 1) + 0.1e-9)
        if following.op != "idle":
            pre_dly[low_phase] = 0.0
        park_span = (time >= stimulus.fall(k) + PARK_ON) & (time < stimulus.fall(k + 1) + PARK_ON)
        park_dly[park_span] = VDD if following.op == "idle" else 0.0
        if k == 0:
            park_dly[time < stimulus.fall(0) + PARK_ON] = VDD
        if cycle.op == "write":
            pre_dly[high] = 0.0
        if cycle.op != "idle":
            row = cycle.row
        span = (time >= stimulus.fall(k - 1) + PREDECODE) & (time < stimulus.fall(k) + PREDECODE)
        lines[f"pa{row % 8}"][span] = VDD
        lines[f"pb{row // 8}"][span] = VDD
    vectors["v(sense_le)"] = le
    vectors["v(pre_dly)"] = pre_dly
    vectors["v(park_dly)"] = park_dly
    vectors["v(wen_dly)"] = wen_dly
    for name, value in lines.items():
        vectors[f"v({name})"] = value


@pytest.fixture(scope="module", params=[0, 1])
def clean(request):
    return request.param, ideal_run(request.param)


def copy(vectors):
    return {name: value.copy() for name, value in vectors.items()}


def test_clean_run_has_no_errors(clean):
    pattern, vectors = clean
    result = checkerboard.judge(vectors, VDD)
    assert result["pattern"] == pattern
    assert result["errors"] == 0
    assert result["bits_checked"] == 95


def test_wrong_bit_is_counted(clean):
    pattern, vectors = clean
    vectors = copy(vectors)
    cycles = stimulus.checkerboard_sequence()
    index = next(k for k, c in enumerate(cycles) if c.op == "read" and c.row == 17)
    at = (vectors["time"] > stimulus.rise(index) + 2e-9) & (vectors["time"] < stimulus.rise(index + 1))
    vectors["v(dout31)"][at] = VDD - vectors["v(dout31)"][at]
    result = checkerboard.judge(vectors, VDD)
    assert len(result["data_errors"]) == 1
    assert result["errors"] >= 1


def test_aliased_wordline_is_counted(clean):
    pattern, vectors = clean
    vectors = copy(vectors)
    cycles = stimulus.checkerboard_sequence()
    index = next(k for k, c in enumerate(cycles) if c.op == "write" and c.row == 40)
    window = (vectors["time"] > stimulus.rise(index) + 0.5e-9) & (vectors["time"] < stimulus.fall(index))
    # the write lands on row 44 as well: one unselected wordline rose
    vectors["v(wwl44)"][window] = VDD
    result = checkerboard.judge(vectors, VDD)
    assert len(result["wordline_misses"]) == 1


def test_missing_wordline_is_counted(clean):
    pattern, vectors = clean
    vectors = copy(vectors)
    cycles = stimulus.checkerboard_sequence()
    index = next(k for k, c in enumerate(cycles) if c.op == "read" and c.row == 5)
    vectors["v(rwl5)"][:] = 0.4 * VDD * (vectors["v(rwl5)"] > 0)
    result = checkerboard.judge(vectors, VDD)
    assert any(k == index for k, _ in result["wordline_misses"])


def test_dout_glitch_in_idle_is_counted(clean):
    pattern, vectors = clean
    vectors = copy(vectors)
    cycles = stimulus.checkerboard_sequence()
    index = next(k for k, c in enumerate(cycles) if c.op == "idle" and k > 100)
    glitch = (vectors["time"] > stimulus.rise(index) + 3e-9) & (vectors["time"] < stimulus.rise(index) + 3.4e-9)
    vectors["v(dout3)"][glitch] = VDD - vectors["v(dout3)"][glitch]
    result = checkerboard.judge(vectors, VDD)
    assert len(result["hold_errors"]) == 2


def test_short_run_fails(clean):
    pattern, vectors = clean
    keep = vectors["time"] < 300e-9
    short = {name: value[keep] for name, value in vectors.items()}
    with pytest.raises(measure.MeasureError):
        checkerboard.judge(short, VDD)


def test_missing_node_fails(clean):
    pattern, vectors = clean
    vectors = copy(vectors)
    del vectors["v(dout12)"]
    with pytest.raises(KeyError):
        checkerboard.judge(vectors, VDD)


def test_pattern_source_must_read_0_or_1(clean):
    pattern, vectors = clean
    vectors = copy(vectors)
    vectors["v(pat)"][:] = 0.5
    with pytest.raises(measure.MeasureError):
        checkerboard.judge(vectors, VDD)


def test_clean_run_gives_the_known_intervals(clean):
    pattern, vectors = clean
    result = checkerboard.judge(vectors, VDD)
    known = {
        "fall_le_to_precharge_ps": PRE_ON - LE_FALL - LAG_10,
        "fall_rwl_to_precharge_ps": PRE_ON - WORDLINE_FALL - LAG_10,
        "fall_le_to_park_ps": PARK_ON - LE_FALL - LAG_10,
        "fall_wwl_to_release_ps": RELEASE - WORDLINE_FALL - LAG_10,
        "fall_wl_to_predecode_ps": PREDECODE - WORDLINE_FALL - 2 * LAG_10,
    }
    for name, value in known.items():
        assert result["intervals"][name] == pytest.approx(value * 1e12, abs=TOLERANCE_PS), name
    assert result["intervals_skipped"] == 0


def test_early_precharge_gives_a_negative_interval(clean):
    pattern, vectors = clean
    vectors = copy(vectors)
    cycles = stimulus.checkerboard_sequence()
    index = next(k for k, c in enumerate(cycles) if c.op == "read" and c.row == 20)
    early = (vectors["time"] >= stimulus.fall(index) + 0.125e-9) & (vectors["time"] < stimulus.rise(index + 1))
    vectors["v(pre_dly)"][early] = 0.0
    result = checkerboard.judge(vectors, VDD)
    expected = (0.125e-9 - WORDLINE_FALL - LAG_10) * 1e12
    assert result["intervals"]["fall_rwl_to_precharge_ps"] == pytest.approx(expected, abs=TOLERANCE_PS)
    assert result["intervals"]["fall_rwl_to_precharge_ps"] < 0


def test_late_wordline_far_end_shortens_the_release_interval(clean):
    pattern, vectors = clean
    vectors = copy(vectors)
    cycles = stimulus.checkerboard_sequence()
    index = next(k for k, c in enumerate(cycles) if c.op == "write" and c.row == 9)
    late = (vectors["time"] >= stimulus.fall(index)) & (vectors["time"] < stimulus.fall(index) + 0.725e-9)
    vectors["v(wwl9_8)"][late] = VDD
    result = checkerboard.judge(vectors, VDD)
    assert result["intervals"]["fall_wwl_to_release_ps"] == pytest.approx(100.0 - LAG_10 * 1e12, abs=TOLERANCE_PS)


def test_missing_delayed_bus_fails(clean):
    pattern, vectors = clean
    vectors = copy(vectors)
    del vectors["v(park_dly)"]
    with pytest.raises(KeyError):
        checkerboard.judge(vectors, VDD)


def test_interval_left_out_only_behind_a_counted_miss(clean):
    # Reads before an idle cycle all address row 63, so a dead rwl63 leaves
    # no cycle for the park interval; the misses carry the failure.
    pattern, vectors = clean
    vectors = copy(vectors)
    vectors["v(rwl63)"][:] = 0.0
    vectors["v(rwl63_8)"][:] = 0.0
    result = checkerboard.judge(vectors, VDD)
    assert result["intervals"]["fall_le_to_park_ps"] is None
    assert result["intervals"]["fall_le_to_precharge_ps"] is not None
    assert result["errors"] >= 3  # the three reads of row 63


# ------------------------------------------------------------------------------
# Falling-edge bench
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def edges():
    vectors = ideal_run(0, "falling_edges")
    del vectors["v(pat)"]
    return vectors


def test_falling_edges_clean_run(edges):
    result = checkerboard.judge(edges, VDD, "falling_edges")
    assert result["errors"] == 0
    # row 63 is real in every column, row 0 only in the critical column
    assert result["bits_checked"] == 33
    assert result["intervals"]["fall_wl_to_predecode_ps"] == pytest.approx(
        (PREDECODE - WORDLINE_FALL - 2 * LAG_10) * 1e12, abs=TOLERANCE_PS)
    assert result["intervals"]["fall_le_to_park_ps"] == pytest.approx(
        (PARK_ON - LE_FALL - LAG_10) * 1e12, abs=TOLERANCE_PS)


def test_falling_edges_wrong_bit_is_counted(edges):
    vectors = copy(edges)
    cycles, _ = stimulus.falling_edges_bench()
    index = next(k for k, c in enumerate(cycles) if c.op == "read" and c.row == 0)
    at = (vectors["time"] > stimulus.rise(index) + 2e-9) & (vectors["time"] < stimulus.rise(index + 1))
    vectors["v(dout31)"][at] = VDD - vectors["v(dout31)"][at]
    result = checkerboard.judge(vectors, VDD, "falling_edges")
    assert len(result["data_errors"]) == 1


def test_falling_edges_early_release_is_negative(edges):
    vectors = copy(edges)
    cycles, _ = stimulus.falling_edges_bench()
    index = next(k for k, c in enumerate(cycles) if c.op == "write" and c.row == 0)
    early = (vectors["time"] >= stimulus.fall(index) + 0.125e-9) & (vectors["time"] < stimulus.rise(index + 1))
    vectors["v(wen_dly)"][early] = 0.0
    result = checkerboard.judge(vectors, VDD, "falling_edges")
    expected = (0.125e-9 - WORDLINE_FALL - LAG_10) * 1e12
    assert result["intervals"]["fall_wwl_to_release_ps"] == pytest.approx(expected, abs=TOLERANCE_PS)

# ==============================================================================
# test_checkerboard.py  Judging of checkerboard waveforms
# ==============================================================================
import numpy as np
import pytest

from nectile import checkerboard, emit, measure, stimulus

VDD = 1.8
STEP = 50e-12


def ideal_run(pattern):
    """Waveforms of a macro that does exactly what the sequence asks."""
    cycles = stimulus.checkerboard_sequence()
    time = np.arange(0.0, stimulus.rise(len(cycles)) + 1e-9, STEP)
    vectors = {"time": time, "v(pat)": np.full(time.size, float(pattern))}
    for kind in ("rwl", "wwl"):
        for row in range(emit.ROWS):
            vectors[f"v({kind}{row})"] = np.zeros(time.size)
    douts = np.zeros((emit.COLUMNS, time.size))
    reads = {index: word for index, row, word in
             stimulus.expected_reads(cycles, stimulus.checkerboard_preload, pattern)}
    word = 0
    for k, cycle in enumerate(cycles):
        start, stop = stimulus.rise(k), stimulus.rise(k + 1)
        pulse = (time > start + 0.5e-9) & (time < stimulus.fall(k) + 0.3e-9)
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
    return vectors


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

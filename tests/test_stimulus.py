# ==============================================================================
# test_stimulus.py  Sequences, sources and expected data
# ==============================================================================
import re

import pytest

from nectile import emit, stimulus


def test_checkerboard_words():
    assert stimulus.checkerboard_word(0) == 0xAAAAAAAA
    assert stimulus.checkerboard_word(1) == 0x55555555
    assert stimulus.invert(0xAAAAAAAA) == 0x55555555


def test_sequence_writes_downward_and_reads_upward():
    cycles = stimulus.checkerboard_sequence()
    writes = [c.row for c in cycles[:66] if c.op == "write"]
    reads = [c.row for c in cycles[66:130] if c.op == "read"]
    assert writes == list(range(63, -1, -1))
    assert reads == list(range(64))


@pytest.mark.parametrize("pattern", [0, 1])
def test_sweep_reads_back_what_it_wrote(pattern):
    cycles = stimulus.checkerboard_sequence()
    reads = stimulus.expected_reads(cycles, stimulus.checkerboard_preload, pattern)
    mask = 0xFFFFFFFF if pattern else 0
    for index, row, word in reads[:64]:
        assert word == stimulus.checkerboard_word(row) ^ mask


@pytest.mark.parametrize("pattern", [0, 1])
def test_preload_is_the_inverse_of_the_sweep(pattern):
    for row in (0, 5, 63):
        for column in (0, 30, 31):
            written = (stimulus.checkerboard_word(row) >> column) & 1 ^ pattern
            assert stimulus.checkerboard_preload(row, column, pattern) == 1 - written


def test_tail_replays_its_own_writes():
    cycles = stimulus.checkerboard_sequence()
    reads = stimulus.expected_reads(cycles, stimulus.checkerboard_preload, 0)
    tail = {row: word for index, row, word in reads[64:]}
    assert tail[40] == stimulus.invert(stimulus.checkerboard_word(40))
    assert tail[63] == stimulus.invert(stimulus.checkerboard_word(63))


def test_pwl_times_increase_and_edges_take_one_step():
    text = stimulus.pwl([(1e-9, "{vdd}"), (2e-9, "{vdd}"), (3e-9, "0")], "0")
    numbers = [float(x) for x in text.split()[0::2]]
    assert numbers == sorted(numbers)
    assert numbers == pytest.approx([0, 1e-9, 1.1e-9, 3e-9, 3.1e-9])


def test_late_enable_rises_at_its_setup_time():
    lines = stimulus.input_sources(stimulus.checkerboard_sequence())
    en = next(line for line in lines if line.startswith("vsrc_en"))
    cycles = stimulus.checkerboard_sequence()
    late = next(k for k, c in enumerate(cycles) if c.late_en)
    assert f"{stimulus.rise(late) - stimulus.EN_SETUP:.4e}" in en


def test_include_uses_the_pattern_and_every_real_cell():
    text = stimulus.bench_include("checkerboard")
    assert "{vdd*pattern}" in text
    outside = re.findall(r"^\.ic v\(xcell_", text, re.M)
    inside = re.findall(r"^\.ic v\(xtile\.xcell_", text, re.M)
    tile = len(emit.TILE_ROWS) * len(emit.TILE_COLUMNS)
    critical_in_tile = len(emit.TILE_ROWS) + len(emit.TILE_COLUMNS) - 1
    assert len(outside) == emit.ROWS + emit.COLUMNS - 1 - critical_in_tile
    assert len(inside) == tile
    assert ".ic v(xtile.xcell_r63_c31.q)=" in text


def test_include_starts_every_sense_latch_with_dout_low():
    text = stimulus.bench_include("checkerboard")
    for column in (0, emit.CRITICAL_COLUMN):
        assert f".ic v(xsa{column}.latch_n)={{vdd}} v(dout{column})=0" in text
    assert len(re.findall(r"^\.ic v\(xsa", text, re.M)) == emit.COLUMNS


def test_read_access_reads_a_one_after_a_one():
    cycles, bits = stimulus.read_access_bench()
    reads = stimulus.expected_reads(cycles, lambda row, column, pattern: bits(row, column), 0)
    timed = [(index, (word >> emit.CRITICAL_COLUMN) & 1) for index, row, word in reads if row == emit.CRITICAL_ROW]
    assert timed == [(4, 1), (5, 1), (10, 0)]
    assert [cycle.op for cycle in cycles[2:4]] == ["idle", "idle"]
    assert [cycle.op for cycle in cycles[8:10]] == ["idle", "idle"]

# ==============================================================================
# nectile/checkerboard.py  Judging of the checkerboard bench's waveforms
# ==============================================================================
import argparse
import os
import pathlib
import sys

from nectile import emit, measure, rawfile, stimulus

SELECTED_SHARE   = 0.5
UNSELECTED_SHARE = 0.1
SAMPLE_BEFORE    = 0.1e-9
LATCH_SETTLE     = 1.0e-9


def compared_bits(row):
    """Bits whose cells are real: every bit of the critical row, bit 31 elsewhere."""
    if row == emit.CRITICAL_ROW:
        return list(range(emit.COLUMNS))
    return [emit.CRITICAL_COLUMN]


def pattern_of(vectors):
    values = vectors["v(pat)"]
    pattern = round(float(values[0]))
    if pattern not in (0, 1) or abs(float(values[0]) - pattern) > 1e-6:
        raise measure.MeasureError(f"pattern source reads {values[0]}, not 0 or 1")
    return pattern


def wordline_misses(vectors, cycles, vdd):
    """Cycles in which a wordline other than the addressed one rose, or the addressed one did not."""
    time = vectors["time"]
    misses = []
    for k, cycle in enumerate(cycles):
        start, stop = stimulus.rise(k), stimulus.rise(k + 1)
        for kind in ("rwl", "wwl"):
            selected = (cycle.op == "read" and kind == "rwl") or (cycle.op == "write" and kind == "wwl")
            for row in range(emit.ROWS):
                peak = measure.window_max(time, vectors[f"v({kind}{row})"], start, stop)
                if selected and row == cycle.row:
                    if peak < SELECTED_SHARE * vdd:
                        misses.append((k, f"{kind}{row} reached only {peak:.3f} V"))
                elif peak > UNSELECTED_SHARE * vdd:
                    misses.append((k, f"{kind}{row} rose to {peak:.3f} V"))
    return misses


def data_errors(vectors, cycles, pattern, vdd):
    """Wrong bits read back, and the bits compared in the upward sweep."""
    time = vectors["time"]
    reads = stimulus.expected_reads(cycles, stimulus.checkerboard_preload, pattern)
    errors = []
    sweep_bits = 0
    sweep_rows = set()
    for index, row, word in reads:
        at = stimulus.rise(index + 1) - SAMPLE_BEFORE
        in_sweep = row not in sweep_rows
        sweep_rows.add(row)
        for column in compared_bits(row):
            level = measure.sample(time, vectors[f"v(dout{column})"], at)
            bit = 1 if level > vdd / 2 else 0
            expected = (word >> column) & 1
            if in_sweep:
                sweep_bits += 1
            if bit != expected:
                errors.append((index, f"row {row} bit {column} read {bit}, expected {expected}"))
    return errors, sweep_bits


def hold_errors(vectors, cycles, vdd):
    """dout edges outside a read's own window, on every bit."""
    time = vectors["time"]
    allowed = [(stimulus.rise(k), stimulus.fall(k) + LATCH_SETTLE)
               for k, cycle in enumerate(cycles) if cycle.op == "read"]
    start = stimulus.rise(0)
    stop = stimulus.rise(len(cycles))
    errors = []
    for column in range(emit.COLUMNS):
        for t in measure.crossings(time, vectors[f"v(dout{column})"], vdd / 2, "either", start, stop):
            if not any(low <= t <= high for low, high in allowed):
                errors.append((t, f"dout{column} moved at {t * 1e9:.3f} ns"))
    return errors


def judge(vectors, vdd):
    cycles = stimulus.checkerboard_sequence()
    if vectors["time"][-1] < stimulus.rise(len(cycles)) - SAMPLE_BEFORE:
        raise measure.MeasureError("the run stopped before the last cycle ended")
    pattern = pattern_of(vectors)
    misses = wordline_misses(vectors, cycles, vdd)
    wrong, bits = data_errors(vectors, cycles, pattern, vdd)
    moved = hold_errors(vectors, cycles, vdd)
    return {
        "pattern": pattern,
        "wordline_misses": misses,
        "data_errors": wrong,
        "hold_errors": moved,
        "bits_checked": bits,
        "errors": len(misses) + len(wrong) + len(moved),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Judge a checkerboard run")
    parser.add_argument("--raw", default=None, help="default: $SIGNOFF_DIR/checkerboard.raw")
    parser.add_argument("--vdd", type=float, default=None, help="default: $SIGNOFF_VDD")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    raw = pathlib.Path(args.raw or pathlib.Path(folder) / "checkerboard.raw")
    vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    result = judge(rawfile.read(raw), vdd)
    for label in ("wordline_misses", "data_errors", "hold_errors"):
        for where, text in result[label][:20]:
            print(f"# {label}: {text}")
    print(f"pattern_read = {result['pattern']}")
    print(f"wordline_misses = {len(result['wordline_misses'])}")
    print(f"data_errors = {len(result['data_errors'])}")
    print(f"hold_errors = {len(result['hold_errors'])}")
    print(f"bits_checked = {result['bits_checked']}")
    print(f"errors = {result['errors']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

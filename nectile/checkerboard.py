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


def data_errors(vectors, cycles, pattern, vdd, preload=stimulus.checkerboard_preload):
    """Wrong bits read back, and the bits compared in each row's first read."""
    time = vectors["time"]
    reads = stimulus.expected_reads(cycles, preload, pattern)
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


# ------------------------------------------------------------------------------
# Falling-edge intervals
# ------------------------------------------------------------------------------
# The plan's timing table orders the events after the clock fall. Each interval
# runs from a wordline or le at 10% of supply (its far end for a wordline) to
# the shared delayed signal that lets the next action start, crossing half
# supply: pre_dly falling turns precharge on, park_dly rising turns the park
# device on, wen_dly falling releases the write drivers. A predecoded line
# changes when it leaves the rail that it sat on, at 10% or 90% of supply.
# Taking the delayed bus at half supply, before the column's own gate, makes
# each interval a little shorter than the real one.

FALL_INTERVALS = (
    "fall_le_to_precharge_ps",
    "fall_rwl_to_precharge_ps",
    "fall_le_to_park_ps",
    "fall_wwl_to_release_ps",
    "fall_wl_to_predecode_ps",
)


def predecode_change(vectors, start, stop, vdd):
    """First time after start at which any pa or pb line leaves its rail, or None."""
    time = vectors["time"]
    first = None
    for name in [f"v(pa{k})" for k in range(8)] + [f"v(pb{k})" for k in range(8)]:
        found = measure.crossings(time, vectors[name], UNSELECTED_SHARE * vdd, "either", start, stop) + \
            measure.crossings(time, vectors[name], (1 - UNSELECTED_SHARE) * vdd, "either", start, stop)
        if found and (first is None or min(found) < first):
            first = min(found)
    return first


def fall_intervals(vectors, cycles, vdd, misses):
    """Smallest interval of each kind over the cycles, in ps, and the cycles left out.

    A cycle whose wordline selection already failed has no defined interval and
    is left out; it is counted among the errors as a wordline miss.
    """
    time = vectors["time"]
    low, half = UNSELECTED_SHARE * vdd, 0.5 * vdd
    failed = {k for k, _ in misses}
    found = {name: [] for name in FALL_INTERVALS}
    skipped = 0
    for k, cycle in enumerate(cycles[:-1]):
        if cycle.op == "idle":
            continue
        if k in failed:
            skipped += 1
            continue
        start, stop = stimulus.fall(k), stimulus.rise(k + 1)
        kind = "rwl" if cycle.op == "read" else "wwl"
        wl_low = measure.first_crossing(time, vectors[f"v({kind}{cycle.row}_{emit.SEGMENTS})"],
                                        low, "fall", start, stop)
        if cycle.op == "read":
            le_low = measure.first_crossing(time, vectors["v(sense_le)"], low, "fall", start, stop)
            if cycles[k + 1].op == "idle":
                # Nothing uses rbl in the idle cycle, so park may turn on
                # until that cycle's clock falls. At ss, behind park's
                # 1.50 ns bound, it turns on just after the rising edge.
                park_on = measure.first_crossing(time, vectors["v(park_dly)"], half, "rise",
                                                 start, stimulus.fall(k + 1))
                found["fall_le_to_park_ps"].append(park_on - le_low)
            else:
                pre_on = measure.first_crossing(time, vectors["v(pre_dly)"], half, "fall", start, stop)
                found["fall_le_to_precharge_ps"].append(pre_on - le_low)
                found["fall_rwl_to_precharge_ps"].append(pre_on - wl_low)
        else:
            release = measure.first_crossing(time, vectors["v(wen_dly)"], half, "fall", start, stop)
            found["fall_wwl_to_release_ps"].append(release - wl_low)
        # With the enables' rise held back, the address of the next access
        # may settle after the next rising edge, before the enables reach
        # the feet, so the search runs on to the next clock fall.
        change = predecode_change(vectors, start, stop + stimulus.HIGH, vdd)
        if change is not None:
            found["fall_wl_to_predecode_ps"].append(change - wl_low)
    result = {}
    for name, values in found.items():
        if values:
            result[name] = min(values) * 1e12
        elif not skipped:
            raise measure.MeasureError(f"no cycle of the sequence gives {name}")
        else:
            # Every cycle that gives it had a wordline miss, already an error.
            result[name] = None
    return result, skipped


def falling_edges_preload():
    _, bits = stimulus.falling_edges_bench()
    return lambda row, column, pattern: bits(row, column)


def judge(vectors, vdd, bench="checkerboard"):
    if bench == "checkerboard":
        cycles = stimulus.checkerboard_sequence()
        preload = stimulus.checkerboard_preload
    else:
        cycles, _ = stimulus.falling_edges_bench()
        preload = falling_edges_preload()
    if vectors["time"][-1] < stimulus.rise(len(cycles)) - SAMPLE_BEFORE:
        raise measure.MeasureError("the run stopped before the last cycle ended")
    pattern = pattern_of(vectors) if bench == "checkerboard" else 0
    misses = wordline_misses(vectors, cycles, vdd)
    wrong, bits = data_errors(vectors, cycles, pattern, vdd, preload)
    moved = hold_errors(vectors, cycles, vdd)
    intervals, skipped = fall_intervals(vectors, cycles, vdd, misses)
    return {
        "intervals": intervals,
        "intervals_skipped": skipped,
        "pattern": pattern,
        "wordline_misses": misses,
        "data_errors": wrong,
        "hold_errors": moved,
        "bits_checked": bits,
        "errors": len(misses) + len(wrong) + len(moved),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Judge a checkerboard or falling-edge run")
    parser.add_argument("--bench", choices=["checkerboard", "falling_edges"], default="checkerboard")
    parser.add_argument("--raw", default=None, help="default: $SIGNOFF_DIR/BENCH.raw")
    parser.add_argument("--vdd", type=float, default=None, help="default: $SIGNOFF_VDD")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    raw = pathlib.Path(args.raw or pathlib.Path(folder) / f"{args.bench}.raw")
    vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    result = judge(rawfile.read(raw), vdd, args.bench)
    for label in ("wordline_misses", "data_errors", "hold_errors"):
        for where, text in result[label][:20]:
            print(f"# {label}: {text}")
    if args.bench == "checkerboard":
        print(f"pattern_read = {result['pattern']}")
    print(f"wordline_misses = {len(result['wordline_misses'])}")
    print(f"data_errors = {len(result['data_errors'])}")
    print(f"hold_errors = {len(result['hold_errors'])}")
    if args.bench == "checkerboard":
        # The checkerboard's 500 ps longest step leaves too few points on a
        # falling edge to time it, so the falling_edges bench prints these.
        print("# falling-edge intervals not printed: see the falling_edges bench")
        print(f"bits_checked = {result['bits_checked']}")
        print(f"errors = {result['errors']}")
        return 0
    for name, value in result["intervals"].items():
        if value is None:
            print(f"# {name} not measured: every cycle that gives it had a wordline miss")
        else:
            print(f"{name} = {value:.1f}")
    print(f"fall_cycles_skipped = {result['intervals_skipped']}")
    print(f"bits_checked = {result['bits_checked']}")
    print(f"errors = {result['errors']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

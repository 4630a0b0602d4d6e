# ==============================================================================
# nectile/stimulus.py  Cycle sequences, PWL sources and expected data
# ==============================================================================
import argparse
import dataclasses
import pathlib
import sys

from nectile import emit

# ------------------------------------------------------------------------------
# Bench timing
# ------------------------------------------------------------------------------
PERIOD      = 5.0e-9
HIGH        = 2.5e-9
EDGE        = 100e-12
FIRST_RISE  = 3.0e-9
HOLD        = 0.3e-9
EN_SETUP    = 2.0e-9
WORD_MASK   = (1 << emit.COLUMNS) - 1


@dataclasses.dataclass(frozen=True)
class Cycle:
    op: str                   # read, write or idle
    row: int = 0
    word: int = 0
    flip: bool = False        # data inverted when pattern is 1
    late_en: bool = False     # en raised at its setup time, not at the hold time


def rise(k):
    return FIRST_RISE + k * PERIOD


def fall(k):
    return rise(k) + HIGH


def checkerboard_word(row):
    return sum(((row + column) % 2) << column for column in range(emit.COLUMNS))


def invert(word):
    return ~word & WORD_MASK


# ------------------------------------------------------------------------------
# Sequences
# ------------------------------------------------------------------------------

def checkerboard_sequence():
    """Write the checkerboard downward, read it upward, then a mixed tail."""
    cycles = [Cycle("idle"), Cycle("idle")]
    for row in range(emit.ROWS - 1, -1, -1):
        cycles.append(Cycle("write", row, checkerboard_word(row), flip=True))
    for row in range(emit.ROWS):
        cycles.append(Cycle("read", row))
    cycles += [
        Cycle("read", 62),
        Cycle("write", 40, invert(checkerboard_word(40)), flip=True),
        Cycle("idle"),
        Cycle("idle"),
        Cycle("read", 63, late_en=True),
        Cycle("idle"),
        Cycle("idle"),
        Cycle("read", 40),
        Cycle("write", 63, invert(checkerboard_word(63)), flip=True),
        Cycle("read", 63),
        Cycle("idle"),
        Cycle("idle"),
    ]
    return cycles


def checkerboard_preload(row, column, pattern):
    """Stored bit before the sweep: the inverse of what the sweep writes."""
    return 1 - (((row + column) % 2) ^ pattern)


def actual_word(cycle, pattern):
    return cycle.word ^ (WORD_MASK if cycle.flip and pattern else 0)


def expected_reads(cycles, preload, pattern):
    """Replay the sequence on a word model and give (cycle index, row, word) per read."""
    memory = {row: sum(preload(row, column, pattern) << column
                       for column in range(emit.COLUMNS)) for row in range(emit.ROWS)}
    reads = []
    for index, cycle in enumerate(cycles):
        if cycle.op == "write":
            memory[cycle.row] = actual_word(cycle, pattern)
        elif cycle.op == "read":
            reads.append((index, cycle.row, memory[cycle.row]))
    return reads


# ------------------------------------------------------------------------------
# PWL sources
# ------------------------------------------------------------------------------

def level(bit, flip):
    """A source level as text: a number, or an expression of the pattern."""
    if not flip:
        return "{vdd}" if bit else "0"
    return "{vdd*(1-pattern)}" if bit else "{vdd*pattern}"


def pwl(events, initial):
    """events: (time, level text) in time order; each change takes one edge."""
    points = [f"0 {initial}"]
    current = initial
    for time, value in events:
        if value == current:
            continue
        points.append(f"{time:.4e} {current}")
        points.append(f"{time + EDGE:.4e} {value}")
        current = value
    return " ".join(points)


def clock_source():
    return f"vsrc_clk src_clk 0 pulse(0 {{vdd}} {FIRST_RISE - EDGE / 2:.4e} {EDGE:.4e} {EDGE:.4e} " \
           f"{HIGH - EDGE:.4e} {PERIOD:.4e})"


def input_sources(cycles):
    """PWL sources on src_en, src_we, src_addr*, src_din*; inputs of cycle k move after rise k-1."""
    def when(k):
        return 0.0 if k == 0 else rise(k - 1) + HOLD

    en_events, we_events = [], []
    addr_events = {bit: [] for bit in range(6)}
    din_events = {column: [] for column in range(emit.COLUMNS)}
    row = 0
    data = (0, False)
    for k, cycle in enumerate(cycles):
        enabled = cycle.op != "idle"
        previous_idle = k == 0 or cycles[k - 1].op == "idle"
        en_time = rise(k) - EN_SETUP if cycle.late_en and enabled and previous_idle else when(k)
        en_events.append((en_time, "{vdd}" if enabled else "0"))
        we_events.append((when(k), "{vdd}" if cycle.op == "write" else "0"))
        if enabled:
            row = cycle.row
        for bit in range(6):
            addr_events[bit].append((when(k), "{vdd}" if (row >> bit) & 1 else "0"))
        if cycle.op == "write":
            data = (cycle.word, cycle.flip)
        for column in range(emit.COLUMNS):
            din_events[column].append((when(k), level((data[0] >> column) & 1, data[1])))

    def start(events):
        return events[0][1] if events else "0"

    lines = [clock_source()]
    lines.append(f"vsrc_en src_en 0 pwl({pwl(en_events[1:], start(en_events))})")
    lines.append(f"vsrc_we src_we 0 pwl({pwl(we_events[1:], start(we_events))})")
    for bit in range(6):
        events = addr_events[bit]
        lines.append(f"vsrc_addr{bit} src_addr{bit} 0 pwl({pwl(events[1:], start(events))})")
    for column in range(emit.COLUMNS):
        events = din_events[column]
        lines.append(f"vsrc_din{column} src_din{column} 0 pwl({pwl(events[1:], start(events))})")
    return lines


def wrap(line, width=100):
    """Split a long source line into SPICE continuation lines."""
    words = line.split(" ")
    out, current = [], ""
    for word in words:
        if current and len(current) + len(word) + 1 > width:
            out.append(current)
            current = "+ " + word
        else:
            current = f"{current} {word}" if current else word
    out.append(current)
    return "\n".join(out)


def preload_lines(preload):
    """.ic lines for every real cell; preload(row, column) gives a level text for q."""
    lines = []
    for row in range(emit.ROWS):
        for column in range(emit.COLUMNS):
            if not emit.is_real(row, column) and not emit.in_tile(row, column):
                continue
            q, qb = preload(row, column)
            q_node, qb_node = emit.cell_node(row, column, "q"), emit.cell_node(row, column, "qb")
            lines.append(f".ic v({q_node})={q} v({qb_node})={qb}")
    return lines


def sense_ic_lines(high=()):
    """.ic lines that start every sense latch with dout low, or high for the columns listed.

    dout has no defined level before the first read. Without a level the
    operating point can leave a latch near its midpoint, from which it drifts
    to a rail within the first cycles at ss, 0 C.
    """
    lines = []
    for column in range(emit.COLUMNS):
        if column in high:
            lines.append(f".ic v(xsa{column}.latch_n)=0 v(dout{column})={{vdd}}")
        else:
            lines.append(f".ic v(xsa{column}.latch_n)={{vdd}} v(dout{column})=0")
    return lines


def checkerboard_ic(row, column):
    # Preload is 1 - ((r + c) % 2 ^ pattern): for an even r + c that is 1 - pattern.
    if (row + column) % 2 == 0:
        return "{vdd*(1-pattern)}", "{vdd*pattern}"
    return "{vdd*pattern}", "{vdd*(1-pattern)}"


def saved_nodes():
    """Nodes that nectile/checkerboard.py reads, and no others."""
    nodes = ["pat", "sense_le", "pre_dly", "park_dly", "wen_dly"]
    nodes += [f"rwl{row}" for row in range(emit.ROWS)]
    nodes += [f"wwl{row}" for row in range(emit.ROWS)]
    nodes += [f"rwl{row}_{emit.SEGMENTS}" for row in range(emit.ROWS)]
    nodes += [f"wwl{row}_{emit.SEGMENTS}" for row in range(emit.ROWS)]
    nodes += [f"dout{column}" for column in range(emit.COLUMNS)]
    nodes += [f"pa{k}" for k in range(8)] + [f"pb{k}" for k in range(8)]
    return nodes


def constant_ic(bits):
    """Preload from a function bits(row, column) -> 0 or 1."""
    def preload(row, column):
        return ("{vdd}", "0") if bits(row, column) else ("0", "{vdd}")
    return preload


def word_bits(words, default=0):
    """bits(row, column) from a word a row, for rows that are listed."""
    def bits(row, column):
        return (words.get(row, default) >> column) & 1
    return bits


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------
# Each bench is its sequence, its preload as .ic levels, and the bits that the
# preload stores (for the expected data of a replay).

CHECKERBOARD = checkerboard_word(63)


def read_access_bench():
    # The read of row 62 sets the sense latches to 0, since their power-up
    # state is arbitrary and a latch already at 1 would hide the timed read.
    # The second read of row 63 finds dout31 at 1 already: the latch opens on
    # the precharged bitline and dout dips before the cell discharges it.
    cycles = [Cycle("idle"), Cycle("read", 62)] + [Cycle("idle")] * 2 + [Cycle("read", 63)] * 2 + \
        [Cycle("idle")] + [Cycle("write", 63, CHECKERBOARD)] + [Cycle("idle")] * 2 + \
        [Cycle("read", 63)] + [Cycle("idle")]
    words = {62: CHECKERBOARD, 63: invert(CHECKERBOARD)}
    return cycles, word_bits(words)


def write_time_bench():
    cycles = [Cycle("idle")] * 2 + [Cycle("write", 63, invert(CHECKERBOARD))] + [Cycle("idle")] + \
        [Cycle("write", 63, CHECKERBOARD)] + [Cycle("idle")]
    words = {63: CHECKERBOARD}
    return cycles, word_bits(words)


def rbl_margin_bench():
    # Far cell stores 0, the 63 cells above it store 1 and leak; column 30 of
    # the critical row stores 1 and discharges beside the victim. The victim
    # is read after idle, after a read of itself, and right after a read of
    # row 62 that discharged rbl31.
    cycles = [Cycle("idle")] * 2 + [Cycle("read", 63)] * 2 + [Cycle("read", 62), Cycle("read", 63)] + \
        [Cycle("idle")]
    victim = 1 << 30

    def bits(row, column):
        if row == 63:
            return (victim >> column) & 1
        return 1
    return cycles, bits


def power_bench():
    cycles = [Cycle("idle")] * 2
    for k in range(10):
        word = CHECKERBOARD if k % 2 == 0 else invert(CHECKERBOARD)
        cycles += [Cycle("write", 63, word), Cycle("read", 63)]
    cycles += [Cycle("idle")]
    words = {63: invert(CHECKERBOARD)}
    return cycles, word_bits(words)


def falling_edges_bench():
    # Rows 63 and 0 differ in every address bit, so each change of row moves
    # both predecoders. Every kind of cycle follows every other once, and the
    # read of cycle 12 comes after idle cycles with en at its setup time.
    cycles = [Cycle("idle")] * 2 + [
        Cycle("write", 63, CHECKERBOARD),
        Cycle("write", 0, invert(CHECKERBOARD)),
        Cycle("read", 63),
        Cycle("read", 0),
        Cycle("write", 63, invert(CHECKERBOARD)),
        Cycle("read", 63),
        Cycle("idle"),
        Cycle("idle"),
        Cycle("write", 0, CHECKERBOARD),
        Cycle("idle"),
        Cycle("read", 63, late_en=True),
        Cycle("read", 0),
        Cycle("idle"),
    ]
    words = {63: invert(CHECKERBOARD), 0: CHECKERBOARD}
    return cycles, word_bits(words)


BENCHES = {
    "falling_edges": falling_edges_bench,
    "read_access": read_access_bench,
    "write_time": write_time_bench,
    "rbl_margin": rbl_margin_bench,
    "power": power_bench,
}

COMMON_NODES = ["vdd", "clk", "sense_le", "pre_n", "park", "wen", "rwlen_g3", "wwlen_g3", "rwl63", "rwl63_8",
                "rwl62_8", "wwl63", "wwl63_8", "rbl31", "rbl31_8", "rbl30", "wbl31", "wblb31"] + \
    [f"dout{column}" for column in range(emit.COLUMNS)]

# Columns whose dout starts high. In the margin bench dout29 reads a 0 over a
# 1, the earliest output change, as the latch opens on the precharged bitline.
DOUT_HIGH = {"rbl_margin": (29,)}


def bench_include(name):
    if name == "checkerboard":
        cycles = checkerboard_sequence()
        preload = checkerboard_ic
        saves = [f"v({node})" for node in saved_nodes()]
    elif name == "falling_edges":
        cycles, bits = falling_edges_bench()
        preload = constant_ic(bits)
        saves = [f"v({node})" for node in saved_nodes() if node != "pat"]
    else:
        cycles, bits = BENCHES[name]()
        preload = constant_ic(bits)
        saves = [f"v({node})" for node in COMMON_NODES + [emit.cell_node(63, 31, "q"), emit.cell_node(63, 31, "qb")]]
        saves.append("i(vdd)")
    lines = [
        f"* {name}_stimulus.spice  Sources and preload of the {name} bench",
        "* Generated by nectile/stimulus.py; do not edit.",
        f"* {len(cycles)} cycles of {PERIOD * 1e9:g} ns from the first rise at {FIRST_RISE * 1e9:g} ns,"
        f" ending at {sequence_end(cycles) * 1e9:g} ns",
    ]
    lines += input_sources(cycles)
    lines += preload_lines(preload)
    lines += sense_ic_lines(DOUT_HIGH.get(name, ()))
    lines.append(".save " + " ".join(saves))
    return "\n".join(wrap(line) for line in lines) + "\n"


def sequence_end(cycles):
    return rise(len(cycles))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a bench's stimulus include")
    parser.add_argument("bench", choices=["checkerboard"] + sorted(BENCHES))
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    path = pathlib.Path(args.out)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(bench_include(args.bench))
    print(f"{args.bench}: stimulus written to {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ==============================================================================
# doc/plots/plot_datasheet.py  Datasheet plots from recorded runs
# ==============================================================================
import argparse
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from nectile import hold_snm, rawfile, snm, stimulus  # noqa: E402
from nectile.selection import VARIANTS  # noqa: E402

FIGURE_SIZE = (6.0, 3.5)
DPI         = 100
TILE_COLORS = 64

# Timed read of the read_access bench: cycle 4 reads the far cell, which
# stores 1, after two idle cycles.
READ_CYCLE  = 4
READ_BEFORE = 0.5e-9
READ_AFTER  = 4.5e-9
READ_TRACES = (
    ("v(clk)",     "clk"),
    ("v(rwl63_8)", "rwl63, far end"),
    ("v(rbl31)",   "rbl31"),
    ("v(dout31)",  "dout31"),
)

# Standby table of the leakage model's record, ff, 1.98 V, 85 C
PATTERNS = (
    ("all0",         "all 0"),
    ("all1",         "all 1"),
    ("checkerboard", "checkerboard"),
)
REFERENCE        = "rlvt_slvt"
STANDBY_TITLE    = "# macro standby, rbl parked low"
PARTS_TITLE      = "# periphery by part (nA):"
TABLE_HEADER     = (["variant"] + [word for pattern, _ in PATTERNS for word in (pattern, "nA")]
                    + [word for pattern, _ in PATTERNS for word in ("saving", pattern)])
TABLE_ROUNDING   = 0.06     # nA, the table prints 0.1 nA
SAVING_TOLERANCE = 0.1      # percentage points

VALUE     = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
NUMBER    = re.compile(rf"([A-Za-z_]\w*)\s*=\s*({VALUE})(?=[,;\s]|$)")
TABLE_ROW = re.compile(r"#\s+(?P<variant>\w+)" + rf"\s+({VALUE})" * len(PATTERNS)
                       + rf"\s+({VALUE})%" * len(PATTERNS) + r"(?P<chosen>\s+chosen)?")
PART      = re.compile(rf"(?P<name>\w+) (?P<value>{VALUE})")
AGREEMENT = 1e-3


class PlotError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Record reading
# ------------------------------------------------------------------------------

def record_figures(text):
    """Every 'name = number' or 'name=number' of a run record.

    A figure may be printed more than once (the row summary and the run's own
    lines). Repeats must agree to 0.1%, so two runs mixed in one record fail.
    """
    figures = {}
    for line in text.splitlines():
        for name, value in NUMBER.findall(line):
            number = float(value)
            if name in figures:
                known = figures[name]
                if abs(number - known) > AGREEMENT * max(abs(number), abs(known)):
                    raise PlotError(f"{name} is printed as both {known:g} and {number:g}")
                continue
            figures[name] = number
    return figures


def leakage_table(figures):
    """Cell array leakage by variant and pattern, and the periphery, in nA."""
    wanted = [f"leak_{variant}_{pattern}_na" for variant in VARIANTS for pattern, _ in PATTERNS]
    wanted.append(PERIPHERY_FIGURE)
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise PlotError("the leakage record lacks " + ", ".join(missing))
    table = np.array([[figures[f"leak_{variant}_{pattern}_na"] for pattern, _ in PATTERNS]
                      for variant in VARIANTS])
    periphery = figures[PERIPHERY_FIGURE]
    if np.any(table <= 0) or periphery <= 0:
        raise PlotError("a leakage figure is zero or negative")
    return table, periphery


def read_text(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"missing {path}")
    return path.read_text()


# ------------------------------------------------------------------------------
# Read at ss
# ------------------------------------------------------------------------------

def plot_read(raw, png, title):
    try:
        vectors = rawfile.read(raw)
    except FileNotFoundError as error:
        raise PlotError(f"missing {raw}") from error
    needed = ["time", "v(vdd)"] + [name for name, _ in READ_TRACES]
    missing = [name for name in needed if name not in vectors]
    if missing:
        raise PlotError(f"{raw} does not hold {', '.join(missing)}")

    time = vectors["time"]
    start = stimulus.rise(READ_CYCLE) - READ_BEFORE
    stop = stimulus.rise(READ_CYCLE) + READ_AFTER
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 20:
        raise PlotError(f"{raw} has too few points between {start * 1e9:g} and {stop * 1e9:g} ns")
    supply = vectors["v(vdd)"][0]

    figure, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    for name, label in READ_TRACES:
        axes.plot((time[window] - start) * 1e9, vectors[name][window], label=label, linewidth=1.2)
    axes.axhline(0.9 * supply, color="grey", linestyle=":", linewidth=0.8)
    axes.text((stop - start) * 1e9, 0.9 * supply, "90% ", color="grey", fontsize=7, ha="right", va="bottom")
    axes.set_xlim(0, (stop - start) * 1e9)
    axes.set_xlabel(f"time from {start * 1e9:g} ns (ns)")
    axes.set_ylabel("voltage (V)")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7, loc="center right")
    axes.grid(alpha=0.3)
    save(figure, png)


# ------------------------------------------------------------------------------
# Hold butterflies
# ------------------------------------------------------------------------------

def butterfly_cells(folder):
    """Variant names in the column order of the hold bench's wrdata file."""
    opened = hold_snm.subcircuits(read_text(folder / "cells_open.spice"))
    cells = sorted(name.removesuffix("_fwd") for name in opened if name.endswith("_fwd"))
    if not cells:
        raise PlotError(f"{folder / 'cells_open.spice'} holds no opened cell")
    return cells


def plot_butterfly(folder, png, title):
    folder = pathlib.Path(folder)
    cells = butterfly_cells(folder)
    read_text(folder / "butterfly.txt")
    try:
        data = np.loadtxt(folder / "butterfly.txt", ndmin=2)
        curves = hold_snm.butterflies(data, cells)
        margins = {name: snm.hold_snm(*pair) for name, pair in curves.items()}
    except (ValueError, hold_snm.HoldError, snm.ButterflyError) as error:
        raise PlotError(f"{folder / 'butterfly.txt'}: {error}") from error

    # Variants with the same storage devices give the same curves, so each
    # later one is drawn thinner over the one before.
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    for index, name in enumerate(cells):
        (q_swept, qb), (qb_swept, q) = curves[name]
        width = 1.0 + 0.6 * (len(cells) - 1 - index)
        label = f"{name.removeprefix('cell8t_')}, SNM {margins[name] * 1e3:.0f} mV"
        axes.plot(q_swept, qb, color=f"C{index}", linewidth=width, label=label)
        axes.plot(q, qb_swept, color=f"C{index}", linewidth=width, linestyle="--")
    axes.set_aspect("equal")
    axes.set_xlabel("q (V)")
    axes.set_ylabel("qb (V)")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.02, 0.5))
    axes.grid(alpha=0.3)
    save(figure, png)


# ------------------------------------------------------------------------------
# Standby leakage
# ------------------------------------------------------------------------------
# The model prints its standby table as comment lines of the record, next to
# the named figures. The table is read for every variant, and the named
# figures check it, so a record cut short or edited by hand fails here.

def standby_table(text):
    """(totals, savings, chosen, parts) of the record's standby table, in nA and %."""
    lines = [line.rstrip() for line in text.splitlines()]
    if STANDBY_TITLE not in lines:
        raise PlotError(f"the leakage record has no line '{STANDBY_TITLE}'")
    start = lines.index(STANDBY_TITLE) + 1
    header = lines[start].lstrip("#").split() if start < len(lines) else []
    if header != TABLE_HEADER:
        raise PlotError(f"the standby table's header reads {' '.join(header)!r}")

    rows = {}
    chosen = []
    index = start + 1
    while index < len(lines) and not lines[index].startswith(PARTS_TITLE):
        match = TABLE_ROW.fullmatch(lines[index])
        if not match:
            raise PlotError(f"unreadable standby row {lines[index]!r}")
        variant = match["variant"]
        if variant not in VARIANTS or variant in rows:
            raise PlotError(f"standby row of {variant} is unknown or repeated")
        rows[variant] = [float(value) for value in match.group(*range(2, 2 + 2 * len(PATTERNS)))]
        if match["chosen"]:
            chosen.append(variant)
        index += 1
    if index == len(lines):
        raise PlotError(f"the standby table has no line '{PARTS_TITLE}'")
    missing = [variant for variant in VARIANTS if variant not in rows]
    if missing:
        raise PlotError("the standby table lacks " + ", ".join(missing))
    if len(chosen) != 1:
        raise PlotError(f"the standby table marks {len(chosen)} variants as chosen")

    parts = {}
    for item in lines[index].removeprefix(PARTS_TITLE).split(","):
        match = PART.fullmatch(item.strip())
        if not match:
            raise PlotError(f"unreadable periphery part {item.strip()!r}")
        parts[match["name"]] = float(match["value"])

    table = np.array([rows[variant] for variant in VARIANTS])
    count = len(PATTERNS)
    return table[:, :count], table[:, count:], chosen[0], parts


def agree(what, found, printed, tolerance):
    if np.any(np.abs(np.asarray(found) - np.asarray(printed)) > tolerance):
        raise PlotError(f"{what}: the table gives {np.round(found, 2)}, the record {np.round(printed, 2)}")


def leakage_table(text):
    """Macro standby by variant and pattern, the periphery and the chosen variant, in nA."""
    totals, savings, chosen, parts = standby_table(text)
    figures = record_figures(text)
    wanted = ["periphery_na", "periphery_share_pct"]
    wanted += [f"standby{kind}_{pattern}_na" for pattern, _ in PATTERNS for kind in ("", "_lvt")]
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise PlotError("the leakage record lacks " + ", ".join(missing))
    periphery = figures["periphery_na"]
    if np.any(totals <= 0) or not 0 < periphery < totals.min():
        raise PlotError("a standby figure is zero, negative or below the periphery")

    reference = totals[VARIANTS.index(REFERENCE)]
    agree("periphery parts", sum(parts.values()), periphery, len(parts) * TABLE_ROUNDING)
    agree("savings", 100 * (1 - totals / reference), savings, SAVING_TOLERANCE)
    agree(f"standby of {chosen}", totals[VARIANTS.index(chosen)],
          [figures[f"standby_{pattern}_na"] for pattern, _ in PATTERNS], TABLE_ROUNDING)
    agree(f"standby of {REFERENCE}", reference,
          [figures[f"standby_lvt_{pattern}_na"] for pattern, _ in PATTERNS], TABLE_ROUNDING)
    agree("periphery share", 100 * periphery / reference[0], figures["periphery_share_pct"],
          SAVING_TOLERANCE)
    return totals, periphery, chosen


def periphery_shares(totals, periphery):
    """Periphery share of each variant's smallest standby, in %."""
    return 100 * periphery / totals.min(axis=1)


def plot_leakage(record, png, title):
    totals, periphery, chosen = leakage_table(read_text(record))
    shares = periphery_shares(totals, periphery)

    figure, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    width = 0.8 / len(PATTERNS)
    positions = np.arange(len(VARIANTS))
    for index, (_, label) in enumerate(PATTERNS):
        offset = positions + (index - (len(PATTERNS) - 1) / 2) * width
        axes.bar(offset, np.full(len(VARIANTS), periphery), width, color="lightgrey", edgecolor="grey",
                 label="periphery" if index == 0 else None)
        axes.bar(offset, totals[:, index] - periphery, width, bottom=periphery, color=f"C{index}",
                 label=f"cells, {label}")
    for position, total, share in zip(positions, totals.max(axis=1), shares):
        axes.text(position, total, f"periphery {share:.1f}%", ha="center", va="bottom", fontsize=7)
    names = [f"{variant}\n(chosen)" if variant == chosen else variant for variant in VARIANTS]
    axes.set_xticks(positions, names, fontsize=8)
    axes.set_ylim(0, 1.15 * totals.max())
    axes.set_ylabel("standby current (nA)")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(axis="y", alpha=0.3)
    save(figure, png)


# ------------------------------------------------------------------------------
# Tile layout
# ------------------------------------------------------------------------------
# The layout render of layout/plot_tile.py holds few colours, so a palette of
# 64 keeps it legible at under half the size.

def shrink_tile(source, png):
    source = pathlib.Path(source)
    if not source.is_file():
        raise PlotError(f"missing {source}")
    image = Image.open(source).convert("RGB")
    image.quantize(colors=TILE_COLORS, method=Image.Quantize.MEDIANCUT).save(png, optimize=True)
    print(f"wrote {png} ({pathlib.Path(png).stat().st_size} bytes)")


def save(figure, png):
    figure.tight_layout()
    figure.savefig(png, dpi=DPI)
    plt.close(figure)
    print(f"wrote {png} ({pathlib.Path(png).stat().st_size} bytes)")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write one datasheet plot")
    commands = parser.add_subparsers(dest="plot", required=True)
    read = commands.add_parser("read", help="read waveforms from a read_access raw file")
    read.add_argument("raw")
    read.add_argument("png")
    read.add_argument("--title", required=True)
    butterfly = commands.add_parser("butterfly", help="hold butterflies from a hold_snm run folder")
    butterfly.add_argument("folder")
    butterfly.add_argument("png")
    butterfly.add_argument("--title", required=True)
    leakage = commands.add_parser("leakage", help="standby leakage from the leakage model's run record")
    leakage.add_argument("record")
    leakage.add_argument("png")
    leakage.add_argument("--title", required=True)
    tile = commands.add_parser("tile", help="palette copy of the tile's layout render")
    tile.add_argument("source")
    tile.add_argument("png")
    args = parser.parse_args(argv)

    try:
        if args.plot == "read":
            plot_read(args.raw, args.png, args.title)
        elif args.plot == "butterfly":
            plot_butterfly(args.folder, args.png, args.title)
        elif args.plot == "leakage":
            plot_leakage(args.record, args.png, args.title)
        else:
            shrink_tile(args.source, args.png)
    except (PlotError, rawfile.RawError, OSError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

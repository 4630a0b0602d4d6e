# ==============================================================================
# nectile/selection.py  Bitcell variant choice and cell map
# ==============================================================================
import argparse
import csv
import functools
import json
import math
import pathlib
import sys
import tomllib

from nectile import emit, spice

VARIANTS  = ("rlvt_slvt", "rlvt_sstd", "rstd_slvt", "rstd_sstd")
REFERENCE = "rlvt_slvt"

ROWS    = 64
COLUMNS = 32
CELLS   = ROWS * COLUMNS

# ------------------------------------------------------------------------------
# Model constants
# ------------------------------------------------------------------------------

# read access at ss, 0 C and 85 C: the read path's stage budget, and the
# extracted rbl of the drawn tile
T_CLOCK_TO_FEET_NS  = 0.50
T_WORDLINE_NS       = 0.25
T_SENSE_NS          = 0.50
T_PERIPHERY_NS      = T_CLOCK_TO_FEET_NS + T_WORDLINE_NS + T_SENSE_NS
C_RBL_FF            = 65.6
READ_GUARD          = 1.2
READ_CONDITIONS     = ("ss", "ss_hot")

# write time at ss, 0 C
WRITE_GUARD         = 1.2
WRITE_CONDITIONS    = ("ss",)

# read bitline margin at ff
VDD_FF              = 1.98
LEAKING_CELLS       = ROWS - 1
T_HIGH_NS           = 2.5
V_TRIP_FF           = 1.55
MARGIN_CONDITIONS   = ("ff",)

# Every inner column has a discharging neighbour on each side, so two are
# counted. Each couples through the estimate that the macro netlist carries.
AGGRESSORS          = 2
COUPLING_V          = VDD_FF * emit.RBL_COUPLING_FF / (C_RBL_FF + AGGRESSORS * emit.RBL_COUPLING_FF)

# hold SNM at 1.62 V, mean minus 3 sigma of mismatch
SNM_SIGMA_MV        = 40.0
SNM_SIGMAS          = 3
SNM_CONDITIONS      = ("tt_lowv", "ss", "ff_lowv", "sf", "fs")

# standby leakage at ff, against the all-lvt macro, with the periphery from
# the leakage model's block runs at the same condition
PERIPHERY_TABLE     = "build/model/periphery.json"
LEAK_CONDITIONS     = ("ff",)
TIE_FRACTION        = 0.02

# Table entries that the predictions read, by condition.
REQUIRED = {
    "t_rbl_ns":         READ_CONDITIONS,
    "t_write_ns":       WRITE_CONDITIONS,
    "i_rbl_leak_na":    MARGIN_CONDITIONS,
    "snm_hold_mv":      SNM_CONDITIONS,
    "leak0_na":         LEAK_CONDITIONS,
    "leak1_na":         LEAK_CONDITIONS,
    "leak_rblhigh0_na": LEAK_CONDITIONS,
    "leak_rblhigh1_na": LEAK_CONDITIONS,
}

# Rows of the locked limits file that the predictions are judged against
# figure                        row               stretch row
LIMIT_ROWS = (
    ("read_access.t_read_ns",     "read_access",    "read_access_stretch"),
    ("write_time.t_write_ns",     "write_time",     None),
    ("rbl_margin.margin_mv",      "rbl_margin",     None),
    ("hold_snm.snm_mv",           "hold_snm",       None),
    ("leakage_model.saving_pct",  "leakage_saving", "leakage_saving_stretch"),
)

# Test tile at the end of the critical column. Label 0 is the chosen variant
# and sits at the far corner. Every ordered pair of labels occurs once along a
# row and once down a column.
TILE_ROWS    = range(60, 64)
TILE_COLUMNS = range(28, 32)
TILE = (
    (0, 1, 2, 3),
    (1, 3, 0, 2),
    (2, 0, 3, 1),
    (3, 2, 1, 0),
)


class SelectionError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

def row_bound(rows, name, figure, path):
    """(bound, limit) of a named row, which must judge the figure against one bound."""
    if name not in rows:
        raise SelectionError(f"{path}: missing row {name}")
    row = rows[name]
    if row.get("figure") != figure:
        raise SelectionError(f"{path}: row {name} judges {row.get('figure')!r}, not {figure}")
    bounds = [bound for bound in ("max", "min") if bound in row]
    if len(bounds) != 1:
        raise SelectionError(f"{path}: row {name} needs exactly one of max and min")
    limit = row[bounds[0]]
    if not isinstance(limit, (int, float)) or isinstance(limit, bool):
        raise SelectionError(f"{path}: row {name} has a bound that is not a number: {limit!r}")
    return bounds[0], limit


@functools.cache
def load_limits(path=spice.LIMITS):
    """(figure, bound, limit, stretch limit) for each predicted figure, from the locked rows."""
    path = pathlib.Path(path)
    try:
        with open(path, "rb") as handle:
            spec = tomllib.load(handle).get("spec", [])
    except FileNotFoundError as error:
        raise SelectionError(f"missing limits file {path}") from error
    except tomllib.TOMLDecodeError as error:
        raise SelectionError(f"unreadable limits file {path}: {error}") from error
    rows = {row.get("name"): row for row in spec}

    limits = []
    for figure, name, stretch_name in LIMIT_ROWS:
        bound, limit = row_bound(rows, name, figure, path)
        goal = None
        if stretch_name:
            stretch_bound, goal = row_bound(rows, stretch_name, figure, path)
            if stretch_bound != bound:
                raise SelectionError(f"{path}: rows {name} and {stretch_name} bound {figure} from "
                                     f"opposite sides")
        limits.append((figure, bound, limit, goal))
    return tuple(limits)


def read_limit_ns(limits):
    return next(limit for figure, bound, limit, goal in limits if figure == "read_access.t_read_ns")


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def load_tables(path):
    """Tables written by nectile.tables, with every entry the predictions need."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SelectionError(f"missing tables {path}; run python3 -m nectile.tables")
    try:
        tables = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SelectionError(f"unreadable tables {path}: {error}") from error

    load = tables.get("loads", {}).get("rbl_ff")
    if not isinstance(load, (int, float)) or load <= 0:
        raise SelectionError(f"{path}: no rbl load (loads.rbl_ff) for the discharge time")
    variants = tables.get("variants", {})
    for variant in VARIANTS:
        for measure, conditions in REQUIRED.items():
            for condition in conditions:
                entry = variants.get(variant, {}).get(condition, {})
                if measure not in entry:
                    raise SelectionError(f"{path}: missing entry {variant} at {condition}, {measure}")
                value = entry[measure]
                if not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise SelectionError(f"{path}: failed entry {variant} at {condition}, "
                                         f"{measure} = {value!r}")
    return tables


# ------------------------------------------------------------------------------
# Predictions
# ------------------------------------------------------------------------------

def cell_leak_na(entry, high=False):
    """Cell leakage for the all-0, all-1 and checkerboard patterns."""
    zero = entry["leak_rblhigh0_na" if high else "leak0_na"]
    one = entry["leak_rblhigh1_na" if high else "leak1_na"]
    return {"all0": zero, "all1": one, "checkerboard": (zero + one) / 2}


def saving_pct(entry, reference, periphery_na, high=False):
    cell = cell_leak_na(entry, high)
    base = cell_leak_na(reference, high)
    return min(
        100 * (1 - (CELLS * cell[pattern] + periphery_na) / (CELLS * base[pattern] + periphery_na))
        for pattern in cell)


def load_periphery(path=PERIPHERY_TABLE):
    """(standby, idle) periphery leakage in nA from the leakage model's table at ff."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SelectionError(f"missing periphery table {path}; run make {PERIPHERY_TABLE}")
    try:
        table = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SelectionError(f"unreadable periphery table {path}: {error}") from error
    if table.get("condition") not in LEAK_CONDITIONS:
        raise SelectionError(f"{path}: periphery taken at {table.get('condition')!r}, not at "
                             f"{', '.join(LEAK_CONDITIONS)}")
    values = []
    for name in ("periphery_na", "periphery_idle_na"):
        value = table.get(name)
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SelectionError(f"{path}: {name} = {value!r} is not a leakage")
        values.append(value)
    return tuple(values)


def predict(tables, limits=None, periphery=None):
    """Predicted rows of every variant; periphery is (standby, idle) in nA."""
    if periphery is None:
        periphery = load_periphery()
    periphery_na, periphery_idle_na = periphery
    limits = limits or load_limits()
    rbl_scale = C_RBL_FF / tables["loads"]["rbl_ff"]
    reference = tables["variants"][REFERENCE]
    predictions = {}
    for variant in VARIANTS:
        rows = tables["variants"][variant]

        t_read_ns = {
            condition: (T_PERIPHERY_NS + rows[condition]["t_rbl_ns"] * rbl_scale) * READ_GUARD
            for condition in READ_CONDITIONS}

        t_write_ns = {
            condition: rows[condition]["t_write_ns"] * WRITE_GUARD
            for condition in WRITE_CONDITIONS}

        margin_mv = {}
        for condition in MARGIN_CONDITIONS:
            droop_leak_v = (LEAKING_CELLS * rows[condition]["i_rbl_leak_na"] * 1e-9
                            * T_HIGH_NS * 1e-9 / (C_RBL_FF * 1e-15))
            margin_mv[condition] = 1e3 * (VDD_FF - droop_leak_v - AGGRESSORS * COUPLING_V - V_TRIP_FF)

        snm_mv = {
            condition: rows[condition]["snm_hold_mv"] - SNM_SIGMAS * SNM_SIGMA_MV
            for condition in SNM_CONDITIONS}

        saving = {condition: saving_pct(rows[condition], reference[condition], periphery_na)
                  for condition in LEAK_CONDITIONS}
        saving_high = {condition: saving_pct(rows[condition], reference[condition],
                                             periphery_idle_na, high=True)
                       for condition in LEAK_CONDITIONS}
        standby_na = max(
            CELLS * leak + periphery_na
            for condition in LEAK_CONDITIONS
            for leak in cell_leak_na(rows[condition]).values())

        predictions[variant] = {
            "read_access.t_read_ns": t_read_ns,
            "write_time.t_write_ns": t_write_ns,
            "rbl_margin.margin_mv": margin_mv,
            "hold_snm.snm_mv": snm_mv,
            "leakage_model.saving_pct": saving,
            "leakage_model.saving_rblhigh_pct": saving_high,
            "standby_na": standby_na,
            "read_slack_ns": read_limit_ns(limits) - max(t_read_ns.values()),
        }
    return predictions


def misses(prediction, stretch=False, limits=None):
    """Rows that a prediction misses, as 'figure at condition' strings."""
    failed = []
    for figure, bound, limit, goal in limits or load_limits():
        if stretch:
            limit = goal
        if limit is None:
            continue
        for condition, value in prediction[figure].items():
            if (value > limit) if bound == "max" else (value < limit):
                failed.append(f"{figure} at {condition}")
    return failed


# ------------------------------------------------------------------------------
# Choice
# ------------------------------------------------------------------------------

def choose(predictions, excluded=(), limits=None):
    """Least-leaky variant that meets every row, read slack breaking near ties."""
    unknown = sorted(set(excluded) - set(predictions))
    if unknown:
        raise SelectionError(f"cannot exclude unknown variant {', '.join(unknown)}")
    passing = [variant for variant in sorted(predictions)
               if variant not in excluded and not misses(predictions[variant], limits=limits)]
    if not passing:
        reasons = "; ".join(
            f"{variant}: " + ("excluded" if variant in excluded else ", ".join(misses(prediction, limits=limits)))
            for variant, prediction in sorted(predictions.items()))
        raise SelectionError(f"no variant meets every row ({reasons})")

    least = min(predictions[variant]["standby_na"] for variant in passing)
    close = [variant for variant in passing
             if predictions[variant]["standby_na"] <= least * (1 + TIE_FRACTION)]
    return max(close, key=lambda variant: predictions[variant]["read_slack_ns"])


def cellmap(chosen):
    """(row, column, variant) of every cell, one variant outside the test tile."""
    if chosen not in VARIANTS:
        raise SelectionError(f"unknown variant {chosen}")
    labels = [chosen] + [variant for variant in VARIANTS if variant != chosen]
    cells = []
    for row in range(ROWS):
        for column in range(COLUMNS):
            variant = chosen
            if row in TILE_ROWS and column in TILE_COLUMNS:
                variant = labels[TILE[row - TILE_ROWS.start][column - TILE_COLUMNS.start]]
            cells.append((row, column, variant))
    return cells


# ------------------------------------------------------------------------------
# Report and outputs
# ------------------------------------------------------------------------------

def format_predictions(predictions, chosen=None, excluded=(), limits=None):
    head = (f"{'variant':<10} {'read ss0':>8} {'read ss85':>9} {'write':>6} {'rbl mgn':>7} "
            f"{'snm min':>7} {'standby':>8} {'saving':>6} {'sv rbl hi':>9} {'slack':>6}  verdict")
    units = (f"{'':<10} {'ns':>8} {'ns':>9} {'ns':>6} {'mV':>7} "
             f"{'mV':>7} {'nA':>8} {'%':>6} {'%':>9} {'ns':>6}")
    lines = [head, units, "-" * len(head)]
    for variant in sorted(predictions):
        entry = predictions[variant]
        failed = misses(entry, limits=limits)
        if variant in excluded:
            verdict = "excluded"
        elif failed:
            verdict = "misses " + ", ".join(failed)
        else:
            short = misses(entry, stretch=True, limits=limits)
            verdict = "meets" + (", short of stretch " + ", ".join(short) if short else ", stretch too")
        if variant == chosen:
            verdict = "CHOSEN, " + verdict
        lines.append(
            f"{variant:<10} {entry['read_access.t_read_ns']['ss']:8.3f} "
            f"{entry['read_access.t_read_ns']['ss_hot']:9.3f} "
            f"{entry['write_time.t_write_ns']['ss']:6.3f} "
            f"{entry['rbl_margin.margin_mv']['ff']:7.1f} "
            f"{min(entry['hold_snm.snm_mv'].values()):7.0f} "
            f"{entry['standby_na']:8.1f} "
            f"{round(entry['leakage_model.saving_pct']['ff'], 1) + 0.0:6.1f} "
            f"{round(entry['leakage_model.saving_rblhigh_pct']['ff'], 1) + 0.0:9.1f} "
            f"{entry['read_slack_ns']:6.3f}  {verdict}")
    return "\n".join(lines)


def write_outputs(out, chosen, excluded, predictions, cells, limits=None):
    out.mkdir(parents=True, exist_ok=True)
    with open(out / "cellmap.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("row", "column", "variant"))
        writer.writerows(cells)
    summary = {
        "chosen": chosen,
        "excluded": sorted(excluded),
        "reference": REFERENCE,
        "limits": {figure: {"bound": bound, "limit": limit, "stretch": goal}
                   for figure, bound, limit, goal in limits or load_limits()},
        "predictions": predictions,
    }
    (out / "selection.json").write_text(json.dumps(summary, indent=1) + "\n")


def emit_macro(cells, out):
    emit.write_macro(cells, out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Pick the bitcell variant and write the cell map")
    parser.add_argument("--tables", default="build/tables/tables.json")
    parser.add_argument("--out", default="build/macro")
    parser.add_argument("--exclude", nargs="*", default=[], metavar="VARIANT")
    parser.add_argument("--limits", default=spice.LIMITS, help="locked limits file")
    parser.add_argument("--periphery", default=PERIPHERY_TABLE, help="periphery leakage table at ff")
    args = parser.parse_args(argv)
    excluded = [name.removeprefix("cell8t_") for name in args.exclude]

    try:
        limits = load_limits(args.limits)
        periphery = load_periphery(args.periphery)
        print(f"periphery at ff: {periphery[0]:.1f} nA parked, {periphery[1]:.1f} nA with rbl high "
              f"({args.periphery})")
        predictions = predict(load_tables(args.tables), limits, periphery)
        print(format_predictions(predictions, excluded=excluded, limits=limits))
        chosen = choose(predictions, excluded, limits)
    except SelectionError as error:
        print(f"selection: {error}", file=sys.stderr)
        return 1

    out = pathlib.Path(args.out)
    cells = cellmap(chosen)
    write_outputs(out, chosen, excluded, predictions, cells, limits)
    print(f"\nchosen: {chosen} (standby {predictions[chosen]['standby_na']:.1f} nA, "
          f"saving {predictions[chosen]['leakage_model.saving_pct']['ff']:.1f}%)")
    print(f"wrote {out / 'cellmap.csv'} and {out / 'selection.json'}")
    emit_macro(cells, out)
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ==============================================================================
# nectile/tables.py  Characterisation tables of the bitcell variants
# ==============================================================================
import argparse
import json
import math
import multiprocessing
import os
import pathlib
import re
import sys
import time

from nectile import snm, spice

DECKS = spice.ROOT / "benches" / "tables"

VARIANTS = ("rlvt_slvt", "rlvt_sstd", "rstd_slvt", "rstd_sstd")

# name         corner  vdd   temp
CONDITIONS = {
    "tt":      ("tt",   1.80, 27),
    "ss":      ("ss",   1.62, 0),
    "ss_hot":  ("ss",   1.62, 85),
    "ff":      ("ff",   1.98, 85),
    "sf":      ("sf",   1.62, 0),
    "fs":      ("fs",   1.62, 85),
    "tt_lowv": ("tt",   1.62, 27),
    "ff_lowv": ("ff",   1.62, 85),
}

MEASURES = {
    "read":  ("i_read_ua", "t_rbl_ns", "i_rbl_leak_na"),
    "write": ("t_write_ns",),
    "snm":   ("snm_hold_mv",),
    "leak":  ("leak0_na", "leak1_na", "leak_rblhigh0_na", "leak_rblhigh1_na"),
}

# Storage node checks, 1 for a node that must sit high and 0 for one that must
# sit low. A run whose cell lost its state measured the wrong thing.
STATE_CHECKS = {
    "read":  {"q_dis_v": 1, "q_read_v": 1, "q_leak_v": 1},
    "write": {"q_start_v": 0, "qb_end_v": 0},
    "leak":  {"q_park0_v": 0, "q_park1_v": 1, "q_high0_v": 0, "q_high1_v": 1},
}
STATE_FRACTION = 0.1

STDCELL_DECKS = ("read", "write")


def cell_name(variant):
    return f"cell8t_{variant}"


class TableError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Deck loads
# ------------------------------------------------------------------------------

def deck_load_ff(deck, parameter):
    """A capacitance parameter of a deck in fF, so the tables carry the load they used."""
    text = (DECKS / f"{deck}.sp").read_text()
    found = re.search(rf"^\.param\s+{parameter}\s*=\s*([0-9.]+)f\s*$", text, re.MULTILINE)
    if not found:
        raise TableError(f"{deck}.sp has no .param {parameter} in fF")
    return float(found.group(1))


# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------

def check_state(deck, values, vdd):
    for name, level in STATE_CHECKS.get(deck, {}).items():
        if name not in values:
            raise TableError(f"state check {name} missing from the log")
        voltage = values[name]
        held = voltage > (1 - STATE_FRACTION) * vdd if level else voltage < STATE_FRACTION * vdd
        if not held:
            raise TableError(f"cell lost its state ({name} = {voltage:.4g} V)")


def measure(job):
    """Run one deck for one variant at one condition; never raises."""
    variant, condition, deck, out = job
    corner, vdd, temp = CONDITIONS[condition]
    folder = pathlib.Path(out) / "runs" / variant / condition / deck
    cell = cell_name(variant)
    text = (DECKS / f"{deck}.sp").read_text().replace("@cell", cell)
    try:
        entry = spice.condition(corner, vdd, temp)
        log = spice.run(text, folder, entry, [cell], stdcells=deck in STDCELL_DECKS)
        values = spice.figures(log)
        check_state(deck, values, vdd)
        if deck == "snm":
            forward, backward = snm.read_butterfly(folder / "butterfly.txt")
            values["snm_hold_mv"] = 1e3 * snm.hold_snm(forward, backward)
        result = {}
        for name in MEASURES[deck]:
            value = values.get(name)
            if value is None or not math.isfinite(value):
                raise TableError(f"{name} missing from the log")
            if value < 0 or (value == 0 and name != "snm_hold_mv"):
                raise TableError(f"{name} = {value:g} is not a physical value")
            result[name] = value
    except (spice.SpiceError, snm.ButterflyError, TableError, OSError) as error:
        return variant, condition, deck, None, str(error)
    return variant, condition, deck, result, None


# ------------------------------------------------------------------------------
# Whole table
# ------------------------------------------------------------------------------

def build(out, jobs, variants=VARIANTS, conditions=tuple(CONDITIONS)):
    for variant in variants:
        cell = cell_name(variant)
        if not (spice.NETLIST_DIR / f"{cell}.spice").is_file():
            raise TableError(f"missing netlist {cell}.spice; run make build/netlist/{cell}.spice")

    work = [(variant, condition, deck, str(out))
            for variant in variants for condition in conditions for deck in MEASURES]
    table = {variant: {condition: {} for condition in conditions} for variant in variants}
    failures = []
    with multiprocessing.Pool(jobs) as pool:
        for variant, condition, deck, result, error in pool.imap_unordered(measure, work):
            if error:
                names = ", ".join(MEASURES[deck])
                failures.append(f"{variant} at {condition}, {names}: {error}")
            else:
                table[variant][condition].update(result)
    if failures:
        raise TableError("table entries failed:\n  " + "\n  ".join(sorted(failures)))
    return {
        "conditions": {name: dict(zip(("corner", "vdd", "temp"), CONDITIONS[name]))
                       for name in conditions},
        "loads": {"rbl_ff": deck_load_ff("read", "crbl"),
                  "wbl_ff": deck_load_ff("write", "cwire")},
        "variants": table,
    }


# ------------------------------------------------------------------------------
# Printed table
# ------------------------------------------------------------------------------

COLUMNS = (
    ("i_read_ua",        "i_read uA",  "{:9.1f}"),
    ("t_rbl_ns",         "t_rbl ns",   "{:8.3f}"),
    ("i_rbl_leak_na",    "rbl lk nA",  "{:9.4f}"),
    ("t_write_ns",       "t_wr ns",    "{:7.3f}"),
    ("snm_hold_mv",      "snm mV",     "{:6.0f}"),
    ("leak0_na",         "leak0 nA",   "{:8.4f}"),
    ("leak1_na",         "leak1 nA",   "{:8.4f}"),
    ("leak_rblhigh0_na", "lkhi0 nA",   "{:8.4f}"),
    ("leak_rblhigh1_na", "lkhi1 nA",   "{:8.4f}"),
)


def format_table(tables):
    head = f"{'variant':<10} {'condition':<8} " + " ".join(
        f"{title:>{len(form.format(0))}}" for _, title, form in COLUMNS)
    lines = [head, "-" * len(head)]
    for variant, rows in tables["variants"].items():
        for condition, entry in rows.items():
            cells = " ".join(form.format(entry[name]) for name, _, form in COLUMNS)
            lines.append(f"{variant:<10} {condition:<8} {cells}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise every bitcell variant at every condition")
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    args = parser.parse_args(argv)

    out = pathlib.Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)

    # A stale table must never stand in for a failed run.
    result = out / "tables.json"
    result.unlink(missing_ok=True)

    start = time.monotonic()
    try:
        tables = build(out, max(1, args.jobs))
    except TableError as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    result.write_text(json.dumps(tables, indent=1) + "\n")
    print(format_table(tables))
    print(f"\nwrote {result} in {time.monotonic() - start:.0f} s with {args.jobs} jobs")
    return 0


if __name__ == "__main__":
    sys.exit(main())

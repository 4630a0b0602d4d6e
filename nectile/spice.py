# ==============================================================================
# nectile/spice.py  Corner headers and batch ngspice runs
# ==============================================================================
import argparse
import os
import pathlib
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "nectile.limits.toml"
NETLIST_DIR = ROOT / "build" / "netlist"
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "sky130A" / "libs.tech" / "combined"
STDCELLS = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"

RESCAP = {
    None: "res_typical__cap_typical",
    "high": "res_high__cap_high",
    "low": "res_low__cap_low",
}


class SpiceError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

def corners():
    """Corners of the locked limits file, by name, with the extra conditions."""
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    table = {}
    for entry in limits["corner"]:
        table[entry["name"]] = {
            "process": entry["process"],
            "vdd": entry["vdd"],
            "temp": entry["temp"],
            "rescap": entry.get("res"),
            "params": dict(entry.get("params", {})),
        }
    return table


def condition(name, vdd=None, temp=None):
    """A corner with its supply or temperature moved, as locked rows do with at = {...}."""
    table = corners()
    if name not in table:
        raise SpiceError(f"unknown corner {name!r}")
    entry = dict(table[name])
    if vdd is not None:
        entry["vdd"] = vdd
    if temp is not None:
        entry["temp"] = temp
    return entry


def header(entry):
    """Model and parameter lines for one condition, the same files that signoff loads."""
    process = entry["process"]
    rescap = RESCAP[entry["rescap"]]
    lines = [
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0",
        ".param corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {MODELS}/continuous/parameters_fet_{process}.spice",
        f".include {MODELS}/continuous/parameters_res_{'nom' if entry['rescap'] is None else entry['rescap']}.spice",
        f".include {MODELS}/continuous/parameters_cap_{'nom' if entry['rescap'] is None else entry['rescap']}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {MODELS}/continuous/models_{part}.spice")
    lines += [
        f".include {MODELS}/corners/{process}.spice",
        f".include {MODELS}/corners/{process}/specialized_cells.spice",
        f".include {MODELS}/rescap/{rescap}.spice",
        f".include {MODELS}/rescap/{rescap}__lin.spice",
        f".temp {entry['temp']}",
        f".param vdd={entry['vdd']}",
    ]
    for key, value in entry["params"].items():
        lines.append(f".param {key}={value}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Batch runs
# ------------------------------------------------------------------------------

def cell_includes(cells):
    lines = []
    for cell in cells:
        path = NETLIST_DIR / f"{cell}.spice"
        if not path.is_file():
            raise SpiceError(f"missing netlist {path}; run make netlist")
        lines.append(f".include {path}")
    return "\n".join(lines) + "\n"


def run(deck_text, folder, entry, cells=(), stdcells=False, timeout=1800):
    """Write header, cells and deck into folder, run ngspice on one thread, return its log."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    title, _, body = deck_text.partition("\n")
    text = title + "\n" + header(entry) + cell_includes(cells)
    if stdcells:
        text += f".include {STDCELLS}\n"
    text += body
    deck = folder / "run.sp"
    deck.write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    try:
        result = subprocess.run(
            ["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
            text=True, timeout=timeout,
        )
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"ngspice timed out in {folder}") from error
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0 or "Simulation interrupted" in log or "Error:" in log:
        raise SpiceError(f"ngspice failed in {folder}: see run.log")
    return log


def figures(log):
    """Every 'name = number' line of a log, as floats."""
    values = {}
    for line in log.splitlines():
        name, sep, value = line.partition("=")
        name = name.strip()
        if not sep or not name.replace("_", "").isalnum():
            continue
        try:
            values[name] = float(value.split()[0])
        except (ValueError, IndexError):
            continue
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run one deck at one corner outside signoff")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--cells", default="", help="comma-separated project cells to include")
    parser.add_argument("--folder", default=None)
    args = parser.parse_args(argv)
    entry = condition(args.corner, args.vdd, args.temp)
    deck = pathlib.Path(args.deck)
    folder = args.folder or ROOT / "build" / "sim" / f"{deck.stem}.{args.corner}"
    cells = [c for c in args.cells.split(",") if c]
    try:
        log = run(deck.read_text(), folder, entry, cells, stdcells=True)
    except SpiceError as error:
        print(error, file=sys.stderr)
        return 1
    for name, value in figures(log).items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

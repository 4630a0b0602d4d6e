# ==============================================================================
# nectile/hold_snm.py  Hold SNM of every placed cell variant
# ==============================================================================
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from nectile import snm

CELL_PATTERN = re.compile(r"^cell8t_\w+$")
SWEEP_STEP = 2e-3


class HoldError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Netlist surgery
# ------------------------------------------------------------------------------

def subcircuits(text):
    """Subcircuit bodies by name, with continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    found = {}
    current = None
    for line in joined:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = words[1]
            found[current] = {"ports": words[2:], "lines": []}
        elif head == ".ends":
            current = None
        elif current is not None and not line.startswith("*"):
            found[current]["lines"].append(line)
    return found


def open_loop(name, body):
    """The cell with both inverter inputs cut from the storage nodes.

    Every gate on q is moved to q_in and every gate on qb to qb_in, so q is
    driven only by the inverter whose input is qb_in, and qb only by the one
    whose input is q_in. Sources and drains keep their nets, so the access
    devices still load the storage nodes as in hold.
    """
    if "q" not in body["ports"] and not any(" q " in f" {line} " for line in body["lines"]):
        raise HoldError(f"{name} has no storage node q")
    lines = []
    moved = 0
    for line in body["lines"]:
        words = line.split()
        if words[0][0].lower() == "x" and len(words) > 5:
            if words[2] == "q":
                words[2] = "q_in"
                moved += 1
            elif words[2] == "qb":
                words[2] = "qb_in"
                moved += 1
        lines.append(" ".join(words))
    if moved < 4:
        raise HoldError(f"{name}: only {moved} gates on q or qb, not a cross-coupled cell")
    ports = body["ports"] + ["q_in", "qb_in", "q", "qb"]
    return "\n".join([f".subckt {name}_open {' '.join(ports)}"] + lines + [f".ends {name}_open"])


# ------------------------------------------------------------------------------
# Deck and run
# ------------------------------------------------------------------------------

def deck(cells, header):
    """Hold state: wordlines low, write bitlines high, rbl parked low."""
    lines = ["hold snm butterflies", f".include {header}", "vdd vdd 0 {vdd}", "vsweep sweep 0 0"]
    for index, name in enumerate(cells):
        lines.append(f"x{index} 0 0 vdd vdd 0 vdd 0 sweep sweep q{index} qb{index} {name}_open")
    lines.append(f".dc vsweep 0 {{vdd}} {SWEEP_STEP}")
    saved = " ".join(f"v(qb{index}) v(q{index})" for index in range(len(cells)))
    lines += [".control", "run", f"wrdata butterfly.txt {saved}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def butterflies(data, cells):
    """Forward (q swept, qb) and backward (qb swept, q) curves per cell from wrdata columns."""
    if data.ndim != 2 or data.shape[1] != 4 * len(cells):
        raise HoldError(f"butterfly data has shape {data.shape}, expected 4 columns a cell")
    curves = {}
    for index, name in enumerate(cells):
        sweep = data[:, 4 * index]
        qb = data[:, 4 * index + 1]
        q = data[:, 4 * index + 3]
        curves[name] = ((sweep, qb), (sweep, q))
    return curves


def run(folder, netlist, header):
    folder = pathlib.Path(folder)
    cells = sorted(name for name in subcircuits(netlist.read_text()) if CELL_PATTERN.match(name))
    if not cells:
        raise HoldError(f"{netlist} holds no cell8t subcircuit")
    bodies = subcircuits(netlist.read_text())
    opened = "\n".join(open_loop(name, bodies[name]) for name in cells)
    (folder / "cells_open.spice").write_text(opened + "\n")
    text = deck(cells, header).replace(f".include {header}", f".include {header}\n.include cells_open.spice")
    (folder / "snm.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "snm.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=600)
    log = result.stdout + result.stderr
    (folder / "snm.log").write_text(log)
    if result.returncode != 0 or "rror" in log:
        raise HoldError(f"ngspice failed in {folder}: see snm.log")
    data = np.loadtxt(folder / "butterfly.txt", ndmin=2)
    margins = {name: snm.hold_snm(*curves) for name, curves in butterflies(data, cells).items()}
    return margins


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        header = os.environ["SIGNOFF_HEADER"]
    except KeyError as error:
        print(f"hold_snm: {error.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        margins = run(folder, netlist, header)
    except (HoldError, snm.ButterflyError, OSError, ValueError) as error:
        print(f"hold_snm: {error}", file=sys.stderr)
        return 1
    for name, value in margins.items():
        print(f"snm_{name.removeprefix('cell8t_')}_mv = {value * 1e3:.2f}")
    print(f"snm_mv = {min(margins.values()) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

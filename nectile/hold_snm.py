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


def open_loop(name, body, node):
    """The cell with the loop cut at one storage node.

    Every gate on node (q or qb) is moved to a new port node_in, and all else is
    kept, so the other storage node becomes the output of whatever the cell
    drives from node_in, faults included. Sources and drains keep their nets,
    so the access devices still load the storage nodes as in hold.
    """
    lines = []
    moved = 0
    for line in body["lines"]:
        words = line.split()
        if words[0][0].lower() == "x" and len(words) > 5 and words[2] == node:
            words[2] = f"{node}_in"
            moved += 1
        lines.append(" ".join(words))
    if moved < 2:
        raise HoldError(f"{name}: only {moved} gates on {node}, not a cross-coupled cell")
    if not any(word in ("q", "qb") for line in lines for word in line.split()[1:2]):
        raise HoldError(f"{name} has no storage node q or qb")
    ports = body["ports"] + [f"{node}_in", "q", "qb"]
    suffix = "fwd" if node == "q" else "bwd"
    return "\n".join([f".subckt {name}_{suffix} {' '.join(ports)}"] + lines + [f".ends {name}_{suffix}"])


# ------------------------------------------------------------------------------
# Deck and run
# ------------------------------------------------------------------------------
# The forward curve (q swept, qb read) and the backward curve (qb swept, q read)
# come from two instances, so each device of the butterfly is used once and
# keeps its own mismatch draw.

def deck(cells, header):
    """Hold state: wordlines low, write bitlines high, rbl parked low."""
    lines = ["hold snm butterflies", f".include {header}", ".include cells_open.spice",
             "vdd vdd 0 {vdd}", "vsweep sweep 0 0"]
    for index, name in enumerate(cells):
        lines.append(f"xf{index} 0 0 vdd vdd 0 vdd 0 sweep qf{index} qbf{index} {name}_fwd")
        lines.append(f"xb{index} 0 0 vdd vdd 0 vdd 0 sweep qbw{index} qbbw{index} {name}_bwd")
    lines.append(f".dc vsweep 0 {{vdd}} {SWEEP_STEP}")
    saved = " ".join(f"v(qbf{index}) v(qbw{index})" for index in range(len(cells)))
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
    opened = "\n".join(open_loop(name, bodies[name], node) for name in cells for node in ("q", "qb"))
    (folder / "cells_open.spice").write_text(opened + "\n")
    (folder / "snm.sp").write_text(deck(cells, header))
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

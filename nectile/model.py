# ==============================================================================
# nectile/model.py  Standby leakage and bit-failure model
# ==============================================================================
import argparse
import csv
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

import numpy as np

from nectile import emit, hold_snm, snm, spice, stimulus

ROOT       = spice.ROOT
DECKS      = ROOT / "benches" / "leakage"
RTL        = ROOT / "rtl" / "nectile_ctrl.sv"
LIBERTY    = spice.PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
MAP_LIB    = LIBERTY / "sky130_fd_sc_hd__tt_025C_1v80.lib"
MACRO_DIR  = ROOT / "build" / "macro"

ROWS       = emit.ROWS
COLUMNS    = emit.COLUMNS
BITS       = ROWS * COLUMNS
VARIANTS   = emit.VARIANTS
REFERENCE  = "rlvt_slvt"
PATTERNS   = ("all0", "all1", "checkerboard")
ONES_SHARE = {"all0": 0.0, "all1": 1.0, "checkerboard": 0.5}

GMIN       = 1e-15
GMIN_CHECK = 1e-17
GMIN_SHIFT_PCT = 1.0

# ------------------------------------------------------------------------------
# Statistics settings
# ------------------------------------------------------------------------------
# Each sample is one cell instance with its own mismatch draw, so a whole run
# is one deck. Seeds are fixed and named.
SAMPLES          = 30
SEED_HOLD        = 5101
SEED_WRITE_SS    = 5102
SEED_WRITE_SF    = 5103
HOLD_CONDITION   = ("sf", 1.62, None)
WRITE_CONDITIONS = {"ss": ("ss", 1.62, None), "sf": ("sf", 1.62, None)}
HOLD_STEP_V      = 5e-3
WRITE_RAMP_NS    = 100.0

# ------------------------------------------------------------------------------
# Agreement transient
# ------------------------------------------------------------------------------
# One idle cycle and a write of row 63 over a preloaded checkerboard, then the
# clock stops low. The standby current is averaged over the last window and
# compared with the window before it, to show that the nodes have settled.
AGREE_ROW       = ROWS - 1
AGREE_WORD      = stimulus.invert(stimulus.CHECKERBOARD)
AGREE_CYCLES    = (stimulus.Cycle("idle"), stimulus.Cycle("write", AGREE_ROW, AGREE_WORD),
                   stimulus.Cycle("idle"))
STANDBY_US      = 3.0
MAX_STEP_NS     = 20.0
WINDOW_US       = 0.3
SETTLE_PCT      = 2.0

KIT_CELLS = ("buf_2", "buf_8", "buf_16", "inv_1")


class ModelError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Equations
# ------------------------------------------------------------------------------

def cell_pattern_na(leak0_na, leak1_na, pattern):
    """Mean cell leakage when a share of the cells store 1."""
    ones = ONES_SHARE[pattern]
    return (1 - ones) * leak0_na + ones * leak1_na


def macro_na(cell_na, periphery_na, bits=BITS):
    return bits * cell_na + periphery_na


def saving_pct(chosen_na, reference_na):
    return 100 * (1 - chosen_na / reference_na)


def share_pct(part_na, whole_na):
    return 100 * part_na / whole_na


def error_pct(model_na, measured_na):
    return 100 * abs(model_na - measured_na) / measured_na


def sigmas_reached(mean, sigma):
    return mean / sigma


def gaussian_tail(mean, sigma):
    """Probability that a Gaussian margin falls below zero."""
    return 0.5 * math.erfc(sigmas_reached(mean, sigma) / math.sqrt(2))


def either_fails(*probabilities):
    """Probability that at least one of independent failures occurs."""
    return -math.expm1(sum(math.log1p(-p) for p in probabilities))


def macro_failure(bit_probability, bits=BITS):
    """Probability that at least one of the macro's bits fails."""
    return -math.expm1(bits * math.log1p(-bit_probability))


def smallest(values):
    """(key, value) of the smallest value."""
    if not values:
        raise ModelError("nothing to choose from")
    key = min(values, key=lambda name: values[name])
    return key, values[key]


# ------------------------------------------------------------------------------
# Figures from a log
# ------------------------------------------------------------------------------

def read_figures(log, names, what):
    """Named figures of an ngspice log, every one present and finite."""
    values = spice.figures(log)
    found = {}
    for name in names:
        if name not in values:
            raise ModelError(f"{what}: {name} missing from the log")
        value = values[name]
        if not math.isfinite(value):
            raise ModelError(f"{what}: {name} = {value} is not a number")
        found[name] = value
    return found


def check_positive(values, what):
    for name, value in values.items():
        if value <= 0:
            raise ModelError(f"{what}: {name} = {value:g} is not a leakage")


# ------------------------------------------------------------------------------
# Controller gates
# ------------------------------------------------------------------------------

def synthesise(folder, rtl=RTL, liberty=MAP_LIB):
    """Gate netlist of the controller, mapped to the kit's cells by yosys."""
    if shutil.which("yosys") is None:
        raise ModelError("yosys is not installed")
    out = pathlib.Path(folder) / "controller_gates.v"
    script = (f"read_verilog -sv {rtl}; synth -top nectile_ctrl -flatten; "
              f"dfflibmap -liberty {liberty}; abc -liberty {liberty}; opt_clean; "
              f"write_verilog -noattr {out}")
    result = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True,
                            timeout=300)
    (pathlib.Path(folder) / "yosys.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not out.is_file():
        raise ModelError(f"yosys failed on {rtl}: see {folder}/yosys.log")
    return out.read_text()


def net_name(text):
    text = text.strip()
    bit = re.fullmatch(r"\\?([A-Za-z_][\w$]*)\s*\[(\d+)\]", text)
    if bit:
        return f"{bit.group(1)}_{bit.group(2)}"
    if re.fullmatch(r"\\?[A-Za-z_][\w$]*", text):
        return text.lstrip("\\").replace("$", "_")
    raise ModelError(f"gate netlist: cannot read net {text!r}")


def gate_instances(verilog):
    """(cell, {pin: net}) of every kit cell instance, with assigned nets merged."""
    aliases = {}
    for left, right in re.findall(r"assign\s+(.+?)\s*=\s*(.+?)\s*;", verilog):
        if re.fullmatch(r"\d+'[bh][01xz]+", right):
            raise ModelError(f"gate netlist ties {left} to a constant, which the deck cannot drive")
        aliases[net_name(left)] = net_name(right)
    instances = []
    for cell, body in re.findall(r"(sky130_fd_sc_hd__\w+)\s+\S+\s*\((.*?)\);", verilog, re.DOTALL):
        pins = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(([^)]*)\)", body):
            node = net_name(net)
            pins[pin] = aliases.get(node, node)
        instances.append((cell, pins))
    if not instances:
        raise ModelError("gate netlist holds no kit cell")
    return instances


def port_orders(netlist_text):
    return {name: body["ports"] for name, body in hold_snm.subcircuits(netlist_text).items()}


SUPPLY_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}


def controller_subckt(verilog, orders):
    """Controller in standby: clk, en, we, and every address and data pin on one port."""
    lines = [".subckt nectile_ctrl_standby clk en we pins vdd vss"]
    pins_in = re.compile(r"(addr|din)_\d+$")
    for index, (cell, pins) in enumerate(gate_instances(verilog)):
        if cell not in orders:
            raise ModelError(f"controller uses {cell}, which the bench's netlist does not hold")
        nodes = []
        for port in orders[cell]:
            if port in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[port])
            elif port in pins:
                net = pins[port]
                nodes.append("pins" if pins_in.match(net) else net)
            else:
                raise ModelError(f"controller cell {cell} leaves port {port} open")
        lines.append(f"xg{index} {' '.join(nodes)} {cell}")
    lines.append(".ends nectile_ctrl_standby")
    return "\n".join(lines) + "\n", len(lines) - 2


# ------------------------------------------------------------------------------
# Deck runs
# ------------------------------------------------------------------------------

SPICEINIT = ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
             "set ngbehavior=hsa\nsetcs sourcepath = ( $sourcepath '{root}' )\n")


def run_deck(folder, name, text, header, netlist, timeout=3600):
    """Run one deck with the corner header and the cells; return its log and CPU time."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    title, _, body = text.partition("\n")
    deck = f"{title}\n.include {header}\n.include {netlist}\n{body}"
    (folder / f"{name}.sp").write_text(deck)
    return run_ngspice(folder, name, timeout)


def run_ngspice(folder, name, timeout=3600):
    """Run the deck name.sp already written in folder; return its log and CPU time."""
    folder = pathlib.Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT.format(root=ROOT))
    before = os.times()
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise ModelError(f"{name}: ngspice timed out in {folder}") from error
    after = os.times()
    cpu = after.children_user - before.children_user + after.children_system - before.children_system
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    failed = ("Error:" in log or "error:" in log or "Simulation interrupted" in log
              or "Timestep too small" in log or "no convergence" in log.lower())
    if result.returncode != 0 or failed:
        raise ModelError(f"{name}: ngspice failed in {folder}: see {name}.log")
    return log, cpu


def deck_text(name, **tokens):
    text = (DECKS / f"{name}.sp").read_text()
    for token, value in tokens.items():
        text = text.replace(f"@{token}", value)
    return text


# ------------------------------------------------------------------------------
# Cell and periphery leakage
# ------------------------------------------------------------------------------

CELL_FIGURES  = ("leak0_na", "leak1_na", "leak_rblhigh0_na", "leak_rblhigh1_na")
CELL_STATES   = {"q_park0_v": 0, "q_park1_v": 1, "q_high0_v": 0, "q_high1_v": 1}
STATE_SHARE   = 0.1


def check_levels(values, levels, vdd, what):
    for name, level in levels.items():
        voltage = values[name]
        held = voltage > (1 - STATE_SHARE) * vdd if level else voltage < STATE_SHARE * vdd
        if not held:
            raise ModelError(f"{what}: {name} = {voltage:.4g} V, the block lost its standby state")


def cell_leakage(folder, header, netlist, vdd, variants=VARIANTS, gmin=GMIN):
    """Leakage of each variant for each stored value, rbl parked and rbl held high."""
    table = {}
    for variant in variants:
        text = deck_text("cell", cell=f"cell8t_{variant}")
        if gmin != GMIN:
            text = text.replace(f"gmin={GMIN:g}", f"gmin={gmin:g}")
        log, _ = run_deck(folder, f"cell_{variant}_{gmin:g}", text, header, netlist)
        values = read_figures(log, CELL_FIGURES + tuple(CELL_STATES), f"cell {variant}")
        check_levels(values, CELL_STATES, vdd, f"cell {variant}")
        figures = {name: values[name] for name in CELL_FIGURES}
        check_positive(figures, f"cell {variant}")
        table[variant] = figures
    return table


PERIPHERY_BLOCKS = (
    "clkgate", "clkgate_idle", "coltiming", "coltiming_idle", "precharge", "precharge_idle", "wrdrv_d0", "wrdrv_d1",
    "sense_dout0", "sense_dout1", "sense_idle_dout0", "sense_idle_dout1",
    "rowdrv_11", "rowdrv_10", "rowdrv_01", "rowdrv_00",
) + tuple(f"predec_{address}" for address in range(8)) + tuple(
    f"{cell}_in{level}" for cell in KIT_CELLS for level in (0, 1)) + (
    "controller_pins0", "controller_pins1")

PERIPHERY_STATES = {
    "dout0_v": 0, "dout1_v": 1, "dout_idle0_v": 0, "dout_idle1_v": 1,
    "rbl_parked_v": 0, "rbl_high_v": 1, "wbl_d0_v": 1, "wblb_d1_v": 1,
}


def periphery_leakage(folder, header, netlist, vdd):
    """Standby leakage of every periphery block and kit cell in each of its states."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    verilog = synthesise(folder)
    subckt, gates = controller_subckt(verilog, port_orders(pathlib.Path(netlist).read_text()))
    (folder / "controller.spice").write_text(subckt)
    log, _ = run_deck(folder, "periphery", deck_text("periphery"), header, netlist)
    names = [f"leak_{block}" for block in PERIPHERY_BLOCKS]
    values = read_figures(log, names + list(PERIPHERY_STATES), "periphery")
    check_levels(values, PERIPHERY_STATES, vdd, "periphery")
    blocks = {block: values[f"leak_{block}"] for block in PERIPHERY_BLOCKS}
    check_positive(blocks, "periphery")
    return blocks, gates


# ------------------------------------------------------------------------------
# Macro standby
# ------------------------------------------------------------------------------
# Counts of the whole macro's periphery. Inputs that standby leaves open take
# the leakier level, so the periphery is never understated. The idle set
# precharges rbl high instead of parking it.

def rowdrv_na(blocks):
    """64 rows: one with both predecoded lines high, 7 with each alone, 49 with none."""
    return (blocks["rowdrv_11"] + 7 * blocks["rowdrv_10"] + 7 * blocks["rowdrv_01"]
            + 49 * blocks["rowdrv_00"])


def worst(blocks, *names):
    return max(blocks[name] for name in names)


def control_buffers_na(blocks, high):
    """Kit buffers behind the controller's qualifiers, pre_n and park, as the emitter places them.

    The qualifiers are low in standby, pre_n and park at high.
    """
    level = {"read_q": 0, "write_q": 0, "pre_n": high, "park": high}
    return sum(blocks[f"buf_{size}_in{level[name]}"] for name, (size, _) in emit.CONTROL_BUFFERS.items())


def periphery_parts(blocks, idle=False):
    """Standby leakage of the macro's periphery by part, in nA."""
    suffix = "_idle" if idle else ""
    high = 0 if idle else 1          # pre_n and park buffers
    return {
        "precharge":  COLUMNS * blocks[f"precharge{suffix}"],
        "wrdrv":      COLUMNS * worst(blocks, "wrdrv_d0", "wrdrv_d1"),
        "sense":      COLUMNS * worst(blocks, f"sense{suffix}_dout0", f"sense{suffix}_dout1"),
        "coltiming":  blocks[f"coltiming{suffix}"],
        "clkgate":    blocks[f"clkgate{suffix}"],
        "rowdrv":     rowdrv_na(blocks),
        "predec":     2 * worst(blocks, *(f"predec_{address}" for address in range(8))),
        "buffers":    38 * worst(blocks, "buf_2_in0", "buf_2_in1") + control_buffers_na(blocks, high),
        "controller": worst(blocks, "controller_pins0", "controller_pins1"),
    }


def standby(cells, blocks, idle=False):
    """Macro standby by variant and pattern, with the periphery share and saving."""
    periphery = sum(periphery_parts(blocks, idle).values())
    zero, one = ("leak_rblhigh0_na", "leak_rblhigh1_na") if idle else ("leak0_na", "leak1_na")
    totals = {variant: {pattern: macro_na(cell_pattern_na(entry[zero], entry[one], pattern), periphery)
                        for pattern in PATTERNS}
              for variant, entry in cells.items()}
    savings = {variant: {pattern: saving_pct(totals[variant][pattern], totals[REFERENCE][pattern])
                         for pattern in PATTERNS}
               for variant in totals}
    return periphery, totals, savings


def chosen_variant(cellmap):
    return cellmap[(emit.CRITICAL_ROW, emit.CRITICAL_COLUMN)]


# ------------------------------------------------------------------------------
# Agreement with the macro netlist
# ------------------------------------------------------------------------------

def preload_bits(row, column):
    return ((row + column) % 2) ^ 1


def netlist_census(cellmap):
    """Real cells of the macro netlist by (variant, stored value)."""
    census = {}
    for row in range(ROWS):
        for column in range(COLUMNS):
            if not (emit.is_real(row, column) or emit.in_tile(row, column)):
                continue
            key = (cellmap[(row, column)], row_value(row, column))
            census[key] = census.get(key, 0) + 1
    return census


def row_value(row, column):
    if row == AGREE_ROW:
        return (AGREE_WORD >> column) & 1
    return preload_bits(row, column)


def netlist_model_na(cellmap, cells, blocks):
    """Model leakage of the macro netlist in standby after the agreement sequence."""
    parts = {}
    census = netlist_census(cellmap)
    parts["cells"] = sum(count * cells[variant][f"leak{value}_na"]
                         for (variant, value), count in census.items())
    # The pins keep the last cycle's address and data, but with en low the
    # controller holds addr_l and din_l at 0, so the predecoders sit at row 0
    # and every write driver holds a 0.
    pins = [(AGREE_ROW >> bit) & 1 for bit in range(6)] + [(AGREE_WORD >> column) & 1 for column in range(COLUMNS)]
    latched = [0] * (6 + COLUMNS)
    parts["precharge"] = COLUMNS * blocks["precharge"]
    parts["wrdrv"] = COLUMNS * blocks["wrdrv_d0"]
    parts["sense"] = COLUMNS * blocks["sense_dout0"]
    parts["coltiming"] = blocks["coltiming"]
    parts["clkgate"] = blocks["clkgate"]
    parts["rowdrv"] = rowdrv_na(blocks)
    parts["predec"] = 2 * blocks["predec_0"]
    parts["buffers"] = sum(blocks[f"buf_2_in{bit}"] for bit in latched) + control_buffers_na(blocks, 1)
    # input drivers (clk, en, we low) and dout loads (dout low) on vdrv
    parts["harness"] = (3 * blocks["buf_2_in0"] + sum(blocks[f"buf_2_in{bit}"] for bit in pins)
                        + COLUMNS * blocks["inv_1_in0"])
    return parts, census


def agreement_stimulus(cycles=AGREE_CYCLES):
    """Sources, preload and saves of the agreement transient."""
    edge = stimulus.EDGE
    points = ["0 0"]
    for k in range(len(cycles)):
        start = stimulus.rise(k) - edge / 2
        points += [f"{start:.4e} 0", f"{start + edge:.4e} {{vdd}}",
                   f"{start + stimulus.HIGH:.4e} {{vdd}}", f"{start + stimulus.HIGH + edge:.4e} 0"]
    lines = [f"vsrc_clk src_clk 0 pwl({' '.join(points)})"]
    lines += stimulus.input_sources(list(cycles))[1:]
    # The tile is flattened by its extraction, so its inner nodes read x1_n.
    lines += [re.sub(r"(xtile\.xcell_r\d+_c\d+)\.(qb?)\b", r"\1_\2", line)
              for line in stimulus.preload_lines(stimulus.constant_ic(preload_bits))]
    lines += stimulus.sense_ic_lines()
    high = ["vdd", "vdrv"] + [f"vsrc_{name}" for name in emit.CTRL_INPUTS if final_level(name)]
    lines.append(".save " + " ".join(f"i({source})" for source in high))
    return "\n".join(stimulus.wrap(line) for line in lines) + "\n", high


def final_level(pin):
    """Level of a macro pin once the agreement sequence has ended."""
    if pin.startswith("addr"):
        return (AGREE_ROW >> int(pin[4:])) & 1
    if pin.startswith("din"):
        return (AGREE_WORD >> int(pin[3:])) & 1
    return 0


def agreement_transient(folder, header, netlist, vdd):
    """Standby current of the macro netlist after a known write, from every source."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    controller = (MACRO_DIR / "nectile_ctrl.spice")
    for path in (controller, MACRO_DIR / "nectile_macro.spice", MACRO_DIR / "nectile_harness.spice"):
        if not path.is_file():
            raise ModelError(f"missing {path}; run make all")
    (folder / "controller_cosim.spice").write_text(controller.read_text().replace("$ROOT", str(ROOT)))
    text, sources = agreement_stimulus()
    (folder / "agreement_stimulus.spice").write_text(text)
    end = stimulus.sequence_end(list(AGREE_CYCLES)) + STANDBY_US * 1e-6
    power = " + ".join(f"i({source})" for source in sources)
    deck = deck_text("agreement", root=str(ROOT), stop=f"{end:.4e}", max_step=f"{MAX_STEP_NS:g}n",
                     from_late=f"{end - WINDOW_US * 1e-6:.4e}",
                     from_early=f"{end - 2 * WINDOW_US * 1e-6:.4e}", end=f"{end:.4e}",
                     power=power)
    log, cpu = run_deck(folder, "agreement", deck, header, netlist)
    values = read_figures(log, ("standby_late_na", "standby_early_na"), "agreement")
    check_positive(values, "agreement")
    late, early = values["standby_late_na"], values["standby_early_na"]
    drift = error_pct(early, late)
    if drift > SETTLE_PCT:
        raise ModelError(f"agreement: standby current still moves by {drift:.2f}% between the last "
                         f"two windows, the nodes have not settled")
    return late, drift, cpu


# ------------------------------------------------------------------------------
# Mismatch statistics
# ------------------------------------------------------------------------------

def statistics_header(folder, condition, seed, name):
    corner, vdd, temp = condition
    entry = spice.condition(corner, vdd, temp)
    text = spice.header(entry).replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1")
    text += f".option seed={seed}\n"
    path = pathlib.Path(folder) / f"header_{name}.spice"
    path.write_text(text)
    return path, entry["vdd"]


def hold_margins(folder, netlist, variant, samples=SAMPLES):
    """Hold SNM of each mismatch sample of the variant, in V."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = f"cell8t_{variant}"
    bodies = hold_snm.subcircuits(pathlib.Path(netlist).read_text())
    if name not in bodies:
        raise ModelError(f"{netlist} holds no {name}")
    opened = "\n".join(hold_snm.open_loop(name, bodies[name], node) for node in ("q", "qb"))
    (folder / "cells_open.spice").write_text(opened + "\n")
    header, _ = statistics_header(folder, HOLD_CONDITION, SEED_HOLD, "hold")
    text = hold_snm.deck([name] * samples, header.name)
    text = text.replace(f".dc vsweep 0 {{vdd}} {hold_snm.SWEEP_STEP}",
                        f".options klu\n.dc vsweep 0 {{vdd}} {HOLD_STEP_V}")
    if f"{HOLD_STEP_V}" not in text:
        raise ModelError("hold deck: sweep line not found")
    (folder / "hold.sp").write_text(text)
    log, _ = run_ngspice(folder, "hold", timeout=1800)
    if "rror" in log:
        raise ModelError(f"hold statistics: ngspice failed in {folder}: see hold.log")
    data = np.loadtxt(folder / "butterfly.txt", ndmin=2)
    if data.shape[1] != 4 * samples:
        raise ModelError(f"hold statistics: {data.shape[1]} columns for {samples} samples")
    margins = []
    for index in range(samples):
        sweep = data[:, 4 * index]
        margins.append(snm.hold_snm((sweep, data[:, 4 * index + 1]), (sweep, data[:, 4 * index + 3])))
    return np.array(margins)


def write_trip(wordline, q, qb):
    """Wordline voltage at which q first falls below qb; None if it never does."""
    difference = np.asarray(q) - np.asarray(qb)
    if difference[0] <= 0:
        raise ModelError("write statistics: a cell started without its 1")
    below = np.nonzero(difference <= 0)[0]
    if below.size == 0:
        return None
    k = below[0]
    fraction = difference[k - 1] / (difference[k - 1] - difference[k])
    return wordline[k - 1] + fraction * (wordline[k] - wordline[k - 1])


def write_margins(folder, netlist, variant, condition, seed, name, samples=SAMPLES):
    """Wordline write margin (supply less the lowest wordline that writes) per sample, in V."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header, vdd = statistics_header(folder, condition, seed, name)
    lines = []
    for index in range(samples):
        lines.append(f"xs{index} wwl 0 wbl wblb 0 vdd 0 cell8t_{variant}")
        lines.append(f".ic v(xs{index}.q)={{vdd}} v(xs{index}.qb)=0")
    (folder / f"samples_{name}.spice").write_text("\n".join(lines) + "\n")
    saved = " ".join(f"v(xs{index}.q) v(xs{index}.qb)" for index in range(samples))
    text = deck_text("write_margin", samples=f"samples_{name}.spice", saved=saved,
                     data=f"write_{name}.txt", ramp_end=f"{WRITE_RAMP_NS + 1:g}n")
    run_deck(folder, f"write_{name}", text, header.name, netlist)
    data = np.loadtxt(folder / f"write_{name}.txt", ndmin=2)
    if data.shape[1] != 2 + 4 * samples:
        raise ModelError(f"write statistics: {data.shape[1]} columns for {samples} samples")
    wordline = data[:, 1]
    margins = []
    for index in range(samples):
        trip = write_trip(wordline, data[:, 3 + 4 * index], data[:, 5 + 4 * index])
        margins.append(vdd - (trip if trip is not None else 2 * vdd))
    return np.array(margins)


def failure_summary(margins):
    """Mean, sigma, sigmas reached and tail probability of each margin set."""
    summary = {}
    for name, values in margins.items():
        if len(values) < 2:
            raise ModelError(f"{name}: {len(values)} samples are too few for a sigma")
        mean, sigma = float(np.mean(values)), float(np.std(values, ddof=1))
        if not sigma > 1e-12:
            raise ModelError(f"{name}: samples show no spread")
        summary[name] = {"mean": mean, "sigma": sigma, "sigmas": sigmas_reached(mean, sigma),
                         "p": gaussian_tail(mean, sigma), "samples": len(values),
                         "low": float(np.min(values))}
    return summary


def worse_write(summary):
    """The write condition that reaches fewer sigmas."""
    names = [name for name in summary if name.startswith("write_")]
    return smallest({name: summary[name]["sigmas"] for name in names})[0]


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def read_cellmap(path=MACRO_DIR / "cellmap.csv"):
    try:
        return emit.read_cellmap(path)
    except (OSError, KeyError, emit.EmitError) as error:
        raise ModelError(f"cell map: {error}") from error


def print_standby(title, periphery, totals, savings, chosen, parts=None):
    print(f"# {title}")
    print(f"# {'variant':<10} " + " ".join(f"{pattern + ' nA':>16}" for pattern in PATTERNS)
          + " " + " ".join(f"{'saving ' + pattern:>20}" for pattern in PATTERNS))
    for variant in VARIANTS:
        marker = " chosen" if variant == chosen else ""
        print(f"# {variant:<10} " + " ".join(f"{totals[variant][p]:16.1f}" for p in PATTERNS)
              + " " + " ".join(f"{savings[variant][p]:19.1f}%" for p in PATTERNS) + marker)
    if parts:
        print("# periphery by part (nA): " + ", ".join(f"{name} {value:.1f}" for name, value in parts.items()))


def bench(folder, header, netlist, vdd):
    folder = pathlib.Path(folder)
    cellmap = read_cellmap()
    chosen = chosen_variant(cellmap)

    cells = cell_leakage(folder / "cells", header, netlist, vdd)
    moved = cell_leakage(folder / "cells", header, netlist, vdd, (chosen,), GMIN_CHECK)[chosen]
    gmin_shift = max(error_pct(cells[chosen][name], moved[name]) for name in CELL_FIGURES)
    if gmin_shift > GMIN_SHIFT_PCT:
        raise ModelError(f"cell leakage moves by {gmin_shift:.2f}% from gmin {GMIN:g} to {GMIN_CHECK:g}")
    blocks, gates = periphery_leakage(folder / "periphery", header, netlist, vdd)

    periphery, totals, savings = standby(cells, blocks)
    idle_periphery, idle_totals, idle_savings = standby(cells, blocks, idle=True)
    pattern, saving = smallest(savings[chosen])
    idle_pattern, idle_saving = smallest(idle_savings[chosen])
    print_standby("macro standby, rbl parked low", periphery, totals, savings, chosen,
                  periphery_parts(blocks))
    print_standby("macro idle, rbl held high", idle_periphery, idle_totals, idle_savings, chosen,
                  periphery_parts(blocks, idle=True))
    print(f"# controller: {gates} kit cells synthesised from {RTL.relative_to(ROOT)}")

    for variant in VARIANTS:
        short = variant
        for name in CELL_FIGURES:
            print(f"cell_{short}_{name} = {cells[variant][name]:.5g}")
    print(f"gmin_shift_pct = {gmin_shift:.4f}")
    print(f"periphery_na = {periphery:.2f}")
    print(f"periphery_idle_na = {idle_periphery:.2f}")
    print(f"periphery_share_pct = {share_pct(periphery, totals[REFERENCE]['all0']):.2f}")
    print(f"periphery_share_chosen_pct = {share_pct(periphery, min(totals[chosen].values())):.2f}")
    for p in PATTERNS:
        print(f"standby_{p}_na = {totals[chosen][p]:.2f}")
        print(f"standby_lvt_{p}_na = {totals[REFERENCE][p]:.2f}")
        print(f"idle_{p}_na = {idle_totals[chosen][p]:.2f}")
    print(f"# smallest saving over the patterns: {pattern}; rbl held high: {idle_pattern}")
    print(f"saving_idle_pct = {idle_saving:.2f}")
    print(f"saving_pct = {saving:.2f}")

    parts, census = netlist_model_na(cellmap, cells, blocks)
    model_na = sum(parts.values())
    measured_na, drift, cpu = agreement_transient(folder / "agreement", header, netlist, vdd)
    print("# macro netlist model by part (nA): "
          + ", ".join(f"{name} {value:.1f}" for name, value in parts.items()))
    print("# macro netlist cells: " + ", ".join(f"{variant} storing {value}: {count}"
                                                 for (variant, value), count in sorted(census.items())))
    print(f"netlist_model_na = {model_na:.2f}")
    print(f"netlist_transient_na = {measured_na:.2f}")
    print(f"settle_drift_pct = {drift:.3f}")
    print(f"agreement_cpu_s = {cpu:.1f}")
    print(f"error_pct = {error_pct(model_na, measured_na):.2f}")

    stats_start = os.times()
    margins = {"hold": hold_margins(folder / "statistics", netlist, chosen)}
    for name, condition in WRITE_CONDITIONS.items():
        seed = SEED_WRITE_SS if name == "ss" else SEED_WRITE_SF
        margins[f"write_{name}"] = write_margins(folder / "statistics", netlist, chosen, condition,
                                                 seed, name)
    stats_end = os.times()
    summary = failure_summary(margins)
    write = worse_write(summary)
    p_bit = either_fails(summary["hold"]["p"], summary[write]["p"])
    print(f"# margins of {chosen} over {SAMPLES} mismatch samples, fixed seeds; hold at "
          f"{HOLD_CONDITION[0]} {HOLD_CONDITION[1]} V, write as wordline headroom")
    for name, entry in summary.items():
        print(f"# {name:<9} mean {1e3 * entry['mean']:7.1f} mV  sigma {1e3 * entry['sigma']:6.1f} mV  "
              f"lowest {1e3 * entry['low']:7.1f} mV  reaches {entry['sigmas']:5.2f} sigma")
        print(f"{name}_mean_mv = {1e3 * entry['mean']:.2f}")
        print(f"{name}_sigma_mv = {1e3 * entry['sigma']:.2f}")
    print(f"# failure rate from a Gaussian fit to each margin, extrapolated past the sampled "
          f"range (about 2 sigma for {SAMPLES} samples); hold and the worse write "
          f"({write}) taken as independent")
    print(f"p_fail_bit = {p_bit:.4g}")
    print(f"p_fail_macro = {macro_failure(p_bit):.4g}")
    stats_cpu = (stats_end.children_user - stats_start.children_user
                 + stats_end.children_system - stats_start.children_system)
    print(f"statistics_cpu_s = {stats_cpu:.1f}")


# ------------------------------------------------------------------------------
# Build table and Liberty comparison
# ------------------------------------------------------------------------------
# Outside signoff the cells come from the build: leaf netlists from xschem and
# kit cells from their extracted layouts (signoff extract).

LEAF_CELLS = ("predec3to8", "rowdrv", "clkgate", "coltiming", "precharge", "wrdrv", "sense")
KIT_EXTRACTED = ROOT / "build" / "extracted"
CONTROLLER_CELLS = ("dlxtn_1", "clkinv_1", "and2_0", "lpflow_isobufsrc_1", "mux2i_1", "nor2_1", "o21a_1")


def build_netlist(folder, leaf_cells, kit_cells):
    paths = [spice.NETLIST_DIR / f"{cell}.spice" for cell in leaf_cells]
    paths += [KIT_EXTRACTED / f"sky130_fd_sc_hd__{cell}.spice" for cell in kit_cells]
    for path in paths:
        if not path.is_file():
            raise ModelError(f"missing {path}; run make netlist and signoff extract")
    netlist = pathlib.Path(folder) / "cells.spice"
    netlist.write_text("\n".join(path.read_text() for path in paths) + "\n")
    return netlist


def own_header(folder, corner, vdd=None, temp=None):
    entry = spice.condition(corner, vdd, temp)
    path = pathlib.Path(folder) / "header.spice"
    path.write_text(spice.header(entry))
    return path, entry["vdd"]


def periphery_table(out, corner="ff"):
    """Periphery standby figures for the selection, from the build's netlists."""
    out = pathlib.Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    result = out / "periphery.json"
    result.unlink(missing_ok=True)
    header, vdd = own_header(out, corner)
    netlist = build_netlist(out, LEAF_CELLS, KIT_CELLS + CONTROLLER_CELLS)
    blocks, _ = periphery_leakage(out / "periphery", header, netlist, vdd)
    table = {
        "condition": corner,
        "periphery_na": sum(periphery_parts(blocks).values()),
        "periphery_idle_na": sum(periphery_parts(blocks, idle=True).values()),
        "parts_na": periphery_parts(blocks),
        "blocks_na": blocks,
    }
    result.write_text(json.dumps(table, indent=1) + "\n")
    return table


def liberty_leakage(path, cell):
    """Leakage power of a kit cell from a Liberty file: (total, {when: value}) in the file's unit."""
    text = pathlib.Path(path).read_text()
    start = text.find(f'cell ("{cell}")')
    if start < 0:
        raise ModelError(f"{path} has no cell {cell}")
    following = text.find("\n    cell (", start + 1)
    body = text[start:following if following > 0 else len(text)]
    total = re.search(r"cell_leakage_power\s*:\s*([0-9.eE+-]+)", body)
    states = {}
    for group in re.findall(r"leakage_power\s*\(\s*\)\s*\{(.*?)\}", body, re.DOTALL):
        value = re.search(r"value\s*:\s*([0-9.eE+-]+)", group)
        when = re.search(r'when\s*:\s*"([^"]*)"', group)
        if value and when:
            states[when.group(1)] = float(value.group(1))
    if total is None or not states:
        raise ModelError(f"{path}: no leakage power for {cell}")
    return float(total.group(1)), states


def liberty_compare(out, cell="buf_2", corner="ff", vdd=1.95, temp=100,
                    liberty_name="sky130_fd_sc_hd__ff_100C_1v95.lib"):
    """One kit cell's leakage at the Liberty's own condition, plain and extracted netlists."""
    out = pathlib.Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    name = f"sky130_fd_sc_hd__{cell}"
    total, states = liberty_leakage(LIBERTY / liberty_name, name)
    header, vdd = own_header(out, corner, vdd, temp)
    deck = "\n".join([
        f"{name} leakage at the Liberty condition",
        "vdd vdd 0 {vdd}", "vin0 lo 0 0", "vin1 hi 0 {vdd}",
        "vp0 vp0 0 {vdd}", "vp1 vp1 0 {vdd}",
        f"x0 lo 0 0 vp0 vp0 out0 {name}", f"x1 hi 0 0 vp1 vp1 out1 {name}",
        f".options gmin={GMIN:g}", ".control", "op",
        "let in0_nw = -1e9 * i(vp0) * v(vp0)", "let in1_nw = -1e9 * i(vp1) * v(vp1)",
        'echo "in0_nw = $&in0_nw"', 'echo "in1_nw = $&in1_nw"', ".endc", ".end", ""])
    sources = {"kit SPICE": spice.STDCELLS, "extracted layout": KIT_EXTRACTED / f"{name}.spice"}
    results = {}
    for label, netlist in sources.items():
        if not pathlib.Path(netlist).is_file():
            raise ModelError(f"missing {netlist}")
        if label == "kit SPICE":
            wrapper = out / "kit_cells.spice"
            wrapper.write_text(f".include {netlist}\n")
            netlist = wrapper
        log, _ = run_deck(out / label.replace(" ", "_"), "leak", deck, header, netlist)
        results[label] = read_figures(log, ("in0_nw", "in1_nw"), label)
    return total, states, results


def main_tools(argv):
    parser = argparse.ArgumentParser(description="Leakage model tables outside signoff")
    sub = parser.add_subparsers(dest="tool", required=True)
    table = sub.add_parser("periphery", help="periphery table for the selection")
    table.add_argument("--out", default="build/model")
    table.add_argument("--corner", default="ff")
    compare = sub.add_parser("liberty", help="kit cell leakage against the kit's Liberty")
    compare.add_argument("--out", default="build/model/liberty")
    compare.add_argument("--cell", default="buf_2")
    args = parser.parse_args(argv)
    try:
        if args.tool == "periphery":
            table = periphery_table(args.out, args.corner)
            for part, value in table["parts_na"].items():
                print(f"{part:<11} {value:8.2f} nA")
            print(f"periphery at {args.corner}: {table['periphery_na']:.2f} nA parked, "
                  f"{table['periphery_idle_na']:.2f} nA with rbl high")
            return 0
        total, states, results = liberty_compare(args.out, args.cell)
    except (ModelError, spice.SpiceError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"sky130_fd_sc_hd__{args.cell} at ff, 100 C, 1.95 V, leakage power in nW")
    print(f"{'source':<18} {'A=0':>8} {'A=1':>8} {'mean':>8}")
    low, high = states.get("!A"), states.get("A")
    print(f"{'Liberty':<18} {low:8.4f} {high:8.4f} {(low + high) / 2:8.4f}   (cell_leakage_power {total:.4f})")
    for label, values in results.items():
        mean = (values["in0_nw"] + values["in1_nw"]) / 2
        print(f"{label:<18} {values['in0_nw']:8.4f} {values['in1_nw']:8.4f} {mean:8.4f}   "
              f"{100 * mean / ((low + high) / 2):.0f}% of Liberty")
    return 0


def main_bench():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        header = os.environ["SIGNOFF_HEADER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        print(f"leakage_model: {error.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        bench(folder, os.path.abspath(header), os.path.abspath(netlist), vdd)
    except (ModelError, snm.ButterflyError, hold_snm.HoldError, spice.SpiceError, OSError,
            ValueError) as error:
        print(f"leakage_model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main_tools(sys.argv[1:]) if len(sys.argv) > 1 else main_bench())

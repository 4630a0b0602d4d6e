# ==============================================================================
# nectile/emit.py  Macro netlist emission from a cell map
# ==============================================================================
import argparse
import csv
import pathlib
import sys

from nectile import ctrl_timing, parasitics

ROWS = 64
COLUMNS = 32
CRITICAL_ROW = ROWS - 1
CRITICAL_COLUMN = COLUMNS - 1
SEGMENTS = 8
VARIANTS = ("rlvt_slvt", "rlvt_sstd", "rstd_slvt", "rstd_sstd")
TILE_ROWS = range(ROWS - 4, ROWS)
TILE_COLUMNS = range(COLUMNS - 4, COLUMNS)
EXTRACTED_TILE = "build/extracted/nectile_tile.spice"

# ------------------------------------------------------------------------------
# Wire and load estimates
# ------------------------------------------------------------------------------
# The wire and rbl coupling of a cell come from the extracted tile. A missing
# cell adds the gate or junction load it would put on each line as well; a
# real cell brings its own devices and only its wire is added. The gate and
# junction loads are estimates, because a capacitance-only extraction leaves
# them in the devices. RBL_COUPLING_FF is the whole line's estimate, which the
# selection tool's guard bands still use.
RWL_GATE_FF      = 0.70
WWL_GATE_FF      = 1.65
RBL_JUNCTION_FF  = 0.30
WBL_JUNCTION_FF  = 0.40
WORDLINE_OHM     = 300.0
BITLINE_OHM      = 400.0
RBL_COUPLING_FF  = 1.0
PREDECODE_FF     = 30.0
COLUMN_BUS_FF    = 20.0
ENABLE_BRANCH_FF = 10.0
INPUT_PIN_FF     = 2.0
DOUT_WIRE_FF     = 10.0

# Controller outputs in the order of the co-simulation wrapper's vector
CTRL_INPUTS = ["clk", "en", "we"] + [f"addr{k}" for k in range(5, -1, -1)] + \
    [f"din{c}" for c in range(COLUMNS - 1, -1, -1)]
CTRL_OUTPUTS = [f"addr_q{k}" for k in range(5, -1, -1)] + \
    ["addr_en", "read_q", "write_q", "pre_n", "park"] + \
    [f"din_l{c}" for c in range(COLUMNS - 1, -1, -1)]

# Controller outputs as the array sees them, with the digital net that
# drives each. addr_l is the address latch gated by addr_en, rebuilt from the
# wrapper's two outputs behind their own delays.
ARRAY_OUTPUTS = [(f"addr_l{k}", f"gate_addr_l{k}") for k in range(5, -1, -1)] + \
    [(name, f"dly_{name}") for name in ("read_q", "write_q", "pre_n", "park")] + \
    [(f"din_l{c}", f"dly_din_l{c}") for c in range(COLUMNS - 1, -1, -1)]

ENABLE_GROUPS = 4

# Kit buffers behind the controller outputs, as the flow would place them,
# and the net each drives. The clock gates take the qualifiers and the
# controller's pre_n, so those see one gate input each. park drives the 32
# columns' park inputs itself.
CONTROL_BUFFERS = {
    "read_q":  (2, "read_q"),
    "write_q": (2, "write_q"),
    "pre_n":   (2, "pre_n_ctl"),
    "park":    (8, "park"),
}
COLUMN_BUSES = ("sense_le", "wen", "pre_n", "park")


class EmitError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Cell map
# ------------------------------------------------------------------------------

def read_cellmap(path):
    cells = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                row, column = int(record["row"]), int(record["column"])
                variant = record["variant"]
            except (KeyError, TypeError, ValueError) as error:
                raise EmitError(f"{path}: bad cell map line {record}") from error
            cells[(row, column)] = variant
    return check_cellmap(cells)


def check_cellmap(cells):
    cells = dict(cells) if not isinstance(cells, dict) else cells
    for row in range(ROWS):
        for column in range(COLUMNS):
            variant = cells.get((row, column))
            if variant is None:
                raise EmitError(f"cell map has no entry for row {row}, column {column}")
            if variant not in VARIANTS:
                raise EmitError(f"cell map names unknown variant {variant!r} at row {row}, column {column}")
    if len(cells) != ROWS * COLUMNS:
        raise EmitError(f"cell map has {len(cells)} entries, not {ROWS * COLUMNS}")
    return cells


def is_real(row, column):
    return row == CRITICAL_ROW or column == CRITICAL_COLUMN


def segment_of_column(column):
    return column * SEGMENTS // COLUMNS + 1


def segment_of_row(row):
    return row * SEGMENTS // ROWS + 1


# ------------------------------------------------------------------------------
# Netlist pieces
# ------------------------------------------------------------------------------

def ladder(name, ohms, loads):
    """RC line from node name (driver end) to name_8 (far end), one load list a segment."""
    lines = []
    for k in range(1, SEGMENTS + 1):
        previous = name if k == 1 else f"{name}_{k - 1}"
        lines.append(f"r{name}_{k} {previous} {name}_{k} {ohms / SEGMENTS:.4g}")
        lines.append(f"c{name}_{k} {name}_{k} vss {loads[k - 1]:.4g}f")
    return lines


DEVICE_LOAD_FF = {
    "rbl": RBL_JUNCTION_FF, "wbl": WBL_JUNCTION_FF, "wblb": WBL_JUNCTION_FF,
    "rwl": RWL_GATE_FF, "wwl": WWL_GATE_FF,
}


def wordline_loads(row, line, wire):
    loads = [0.0] * SEGMENTS
    for column in range(COLUMNS):
        if in_tile(row, column):
            continue
        k = segment_of_column(column) - 1
        loads[k] += wire[line] + (0.0 if is_real(row, column) else DEVICE_LOAD_FF[line])
    return loads


def bitline_loads(column, line, wire):
    loads = [0.0] * SEGMENTS
    for row in range(ROWS):
        if in_tile(row, column):
            continue
        k = segment_of_row(row) - 1
        loads[k] += wire[line] + (0.0 if is_real(row, column) else DEVICE_LOAD_FF[line])
    return loads


def coupling_loads(column, wire):
    """rbl coupling between column and column + 1 in each segment, in fF."""
    loads = [0.0] * SEGMENTS
    for row in range(ROWS):
        if in_tile(row, column) and in_tile(row, column + 1):
            continue
        loads[segment_of_row(row) - 1] += wire["rbl_coupling"]
    return loads


def load_sources(wire, source):
    lines = [f"* Per-cell loads in fF. Wire and rbl coupling: {source}.",
             "* Gate and junction of an absent cell: estimates in nectile/emit.py."]
    for line in ("rbl", "wbl", "wblb", "rwl", "wwl"):
        lines.append(f"*   {line:<5} wire {wire[line]:7.4f}   device {DEVICE_LOAD_FF[line]:5.2f}")
    lines.append(f"*   rbl to rbl coupling {wire['rbl_coupling']:7.4f}")
    return lines


def kit_buffer(name, size, source, target):
    return f"x{name} {source} vss vss vdd vdd {target} sky130_fd_sc_hd__buf_{size}"


def controller_buffers():
    lines = ["* Controller output buffers"]
    for k in range(6):
        lines.append(kit_buffer(f"buf_addr_l{k}", 2, f"ctl_addr_l{k}", f"addr_l{k}"))
    for c in range(COLUMNS):
        lines.append(kit_buffer(f"buf_din_l{c}", 2, f"ctl_din_l{c}", f"din_l{c}"))
    for name, (size, net) in CONTROL_BUFFERS.items():
        lines.append(kit_buffer(f"buf_{name}", size, f"ctl_{name}", net))

    # The clock gates take clk from the pin, with no buffer in front, and
    # drive the enable trees and the column buses themselves.
    lines.append("* Clock gates of the enables and the column buses")
    branches = " ".join(f"{net}_g{group}" for net in ("rwlen", "wwlen") for group in range(ENABLE_GROUPS))
    lines.append(f"xclkgate clk read_q write_q pre_n_ctl {branches} sense_le wen pre_n vdd vss clkgate")
    for net in COLUMN_BUSES:
        lines.append(f"cbus_{net} {net} vss {COLUMN_BUS_FF}f")
    for net in ("rwlen", "wwlen"):
        for group in range(ENABLE_GROUPS):
            lines.append(f"cbranch_{net}_{group} {net}_g{group} vss {ENABLE_BRANCH_FF}f")

    lines.append("* Shared column delays, placed once beside the clock gates")
    lines.append("xcoltiming sense_le park wen pre_dly park_dly wen_dly vdd vss coltiming")
    for net in ("pre_dly", "park_dly", "wen_dly"):
        lines.append(f"cbus_{net} {net} vss {COLUMN_BUS_FF}f")
    return lines


def bounds_netlist():
    """The controller's output bounds as parameters, for benches that model its outputs."""
    bounds = ctrl_timing.read_output_bounds()
    lines = ["* nectile_bounds.spice  Controller output delays at the corner run",
             "* Generated by nectile/emit.py from flow/constraint.sdc; do not edit."]
    for group in ctrl_timing.OUTPUTS:
        for edge in ("rise", "fall"):
            lines.append(f".param ctrl_{group}_{edge} = {ctrl_timing.cosim_delay(*bounds[group][edge])}")
    return "\n".join(lines) + "\n"


def decoder(wire):
    # The predecoders' latches open a delay after the enables of the last
    # row group fall, so they take the enables from that group's branch.
    last = ENABLE_GROUPS - 1
    enables = f"rwlen_g{last} wwlen_g{last}"
    lines = ["* Predecoders"]
    lines.append(f"xpredec_a addr_l2 addr_l1 addr_l0 {enables} " +
                 " ".join(f"pa{k}" for k in range(7, -1, -1)) + " vdd vss predec3to8")
    lines.append(f"xpredec_b addr_l5 addr_l4 addr_l3 {enables} " +
                 " ".join(f"pb{k}" for k in range(7, -1, -1)) + " vdd vss predec3to8")
    for k in range(8):
        lines.append(f"cpa{k} pa{k} vss {PREDECODE_FF}f")
        lines.append(f"cpb{k} pb{k} vss {PREDECODE_FF}f")

    lines.append("* Row drivers and wordlines")
    for row in range(ROWS):
        group = row * ENABLE_GROUPS // ROWS
        lines.append(f"xrow{row} pa{row % 8} pb{row // 8} rwlen_g{group} wwlen_g{group} "
                     f"rwl{row} wwl{row} vdd vss rowdrv")
        lines += ladder(f"rwl{row}", WORDLINE_OHM, wordline_loads(row, "rwl", wire))
        lines += ladder(f"wwl{row}", WORDLINE_OHM, wordline_loads(row, "wwl", wire))
    return lines


def columns(wire):
    lines = ["* Column periphery and bitlines"]
    for column in range(COLUMNS):
        lines.append(f"xpre{column} pre_n pre_dly park park_dly rbl{column} vdd vss precharge")
        lines.append(f"xwd{column} din_l{column} wen wen_dly wbl{column} wblb{column} vdd vss wrdrv")
        lines.append(f"xsa{column} rbl{column} sense_le dout{column} vdd vss sense")
        lines += ladder(f"rbl{column}", BITLINE_OHM, bitline_loads(column, "rbl", wire))
        lines += ladder(f"wbl{column}", BITLINE_OHM, bitline_loads(column, "wbl", wire))
        lines += ladder(f"wblb{column}", BITLINE_OHM, bitline_loads(column, "wblb", wire))

    lines.append("* Read bitline coupling between neighbours")
    for column in range(COLUMNS - 1):
        for k, load in enumerate(coupling_loads(column, wire), 1):
            if load > 0.0:
                lines.append(f"ccouple{column}_{k} rbl{column}_{k} rbl{column + 1}_{k} {load:.4g}f")
    return lines


def array(cells):
    lines = ["* Critical row and column as cells"]
    for row in range(ROWS):
        for column in range(COLUMNS):
            if not is_real(row, column) or in_tile(row, column):
                continue
            word = segment_of_column(column)
            bit = segment_of_row(row)
            lines.append(
                f"xcell_r{row}_c{column} wwl{row}_{word} rwl{row}_{word} "
                f"wbl{column}_{bit} wblb{column}_{bit} rbl{column}_{bit} vdd vss "
                f"cell8t_{cells[(row, column)]}")
    return lines + tile_instance()


# ------------------------------------------------------------------------------
# Test tile
# ------------------------------------------------------------------------------

def in_tile(row, column):
    return row in TILE_ROWS and column in TILE_COLUMNS


def tile_ports():
    return ([f"wwl{row}" for row in TILE_ROWS] + [f"rwl{row}" for row in TILE_ROWS] +
            [f"wbl{column}" for column in TILE_COLUMNS] +
            [f"wblb{column}" for column in TILE_COLUMNS] +
            [f"rbl{column}" for column in TILE_COLUMNS] + ["vdd", "vss"])


def tile_netlist(cells):
    """Schematic of the drawn tile, for layout versus schematic."""
    cells = check_cellmap(cells)
    lines = [
        "* nectile_tile.spice  Schematic of the 4 by 4 test tile",
        "* Generated by nectile/emit.py from build/macro/cellmap.csv; do not edit.",
        f".subckt nectile_tile {' '.join(tile_ports())}",
    ]
    for row in TILE_ROWS:
        for column in TILE_COLUMNS:
            lines.append(f"xcell_r{row}_c{column} wwl{row} rwl{row} wbl{column} wblb{column} "
                         f"rbl{column} vdd vss cell8t_{cells[(row, column)]}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def cell_node(row, column, node):
    """Name of a cell's inner node for .ic and probes; tile cells sit in xtile."""
    if in_tile(row, column):
        return f"xtile.xcell_r{row}_c{column}.{node}"
    return f"xcell_r{row}_c{column}.{node}"


def tile_instance():
    nodes = [f"{port}_{SEGMENTS}" if port not in ("vdd", "vss") else port for port in tile_ports()]
    return ["* Test tile at rows 60 to 63, columns 28 to 31, from its extracted layout",
            f"xtile {' '.join(nodes)} nectile_tile"]


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def macro_netlist(cells, wire, source):
    cells = check_cellmap(cells)
    lines = [
        "* nectile_macro.spice  Critical row and column of the macro, with loads",
        "* Generated by nectile/emit.py from build/macro/cellmap.csv and the",
        "* extracted tile; do not edit.",
    ]
    lines += load_sources(wire, source)
    lines += controller_buffers()
    lines += decoder(wire)
    lines += columns(wire)
    lines += array(cells)
    return "\n".join(lines) + "\n"


def loads_netlist(cells, wire, source):
    """Line loads of one cell's neighbours and the chosen variant, for cell benches."""
    chosen = cells[(CRITICAL_ROW, CRITICAL_COLUMN)]
    others_in_column, others_in_row = ROWS - 1, COLUMNS - 1
    lines = [
        "* nectile_loads.spice  Line loads of one cell and the chosen variant",
        "* Generated by nectile/emit.py; do not edit.",
        "* Each load is the wire and device load of the other cells on the line.",
    ]
    lines += load_sources(wire, source)
    for line, count in (("rbl", others_in_column), ("wbl", others_in_column),
                        ("rwl", others_in_row), ("wwl", others_in_row)):
        total = count * (wire[line] + DEVICE_LOAD_FF[line])
        if line == "rbl":
            # both neighbouring rbls held static, so their coupling loads it
            total += count * 2 * wire["rbl_coupling"]
        lines.append(f".param {line}_load_ff = {total:.4g}")
    lines += [
        ".subckt cell8t_chosen wwl rwl wbl wblb rbl vdd vss",
        f"xcell wwl rwl wbl wblb rbl vdd vss cell8t_{chosen}",
        ".ends",
    ]
    return "\n".join(lines) + "\n"


def controller_netlist(vvp="$ROOT/build/ctrl/nectile_ctrl_cosim.vvp", delays="bounds"):
    inputs = " ".join(f"dig_{name}" for name in CTRL_INPUTS)
    outputs = " ".join(f"rtl_{name}" for name in CTRL_OUTPUTS)
    lines = [
        "* nectile_ctrl.spice  Controller co-simulated through d_cosim",
        "* Generated by nectile/emit.py; do not edit.",
        f"actrl_in [{' '.join(CTRL_INPUTS)}] [{inputs}] ctrl_adc",
        ".model ctrl_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)",
        f"actrl [{inputs}] [{outputs}] ctrl_rtl",
        f'.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1e-12',
    ]
    # Each output takes the routed controller's bound from the flow's
    # constraints: the latest at the slow and typical corners, the earliest at
    # ff, never below tlogic. delays="tlogic" gives every output one gate's
    # delay instead, for comparison with earlier runs.
    if delays == "tlogic":
        for name in CTRL_OUTPUTS:
            lines.append(f"adly_{name} rtl_{name} dly_{name} ctrl_delay")
        lines.append(".model ctrl_delay d_buffer(rise_delay={tlogic} fall_delay={tlogic})")
    elif delays == "bounds":
        bounds = ctrl_timing.read_output_bounds()
        bounds["addr_en"] = ctrl_timing.read_gate_bounds()
        for name in CTRL_OUTPUTS:
            lines.append(f"adly_{name} rtl_{name} dly_{name} ctrl_delay_{ctrl_timing.group_of(name)}")
        for group in ctrl_timing.OUTPUTS + ("addr_en",):
            rise = ctrl_timing.cosim_delay(*bounds[group]["rise"])
            fall = ctrl_timing.cosim_delay(*bounds[group]["fall"])
            lines.append(f".model ctrl_delay_{group} d_buffer(rise_delay={rise} fall_delay={fall})")
    else:
        raise EmitError(f"unknown controller delays {delays!r}")
    for k in range(5, -1, -1):
        lines.append(f"agate_addr_l{k} [dly_addr_q{k} dly_addr_en] gate_addr_l{k} ctrl_gate")
    lines.append(".model ctrl_gate d_and(rise_delay=1e-12 fall_delay=1e-12)")
    delayed = " ".join(source for _, source in ARRAY_OUTPUTS)
    analog = " ".join(f"ctl_{name}" for name, _ in ARRAY_OUTPUTS)
    lines.append(f"actrl_out [{delayed}] [{analog}] ctrl_dac")
    lines.append(".model ctrl_dac dac_bridge(out_low=0 out_high={vdd} out_undef=0 "
                 "t_rise=50e-12 t_fall=50e-12)")
    for name in CTRL_INPUTS:
        lines.append(f"cpin_{name} {name} vss {INPUT_PIN_FF}f")
    return "\n".join(lines) + "\n"


def harness_netlist():
    lines = [
        "* nectile_harness.spice  Input buffers and output loads of the benches",
        "* Generated by nectile/emit.py; do not edit.",
        "* Inputs from src_* through kit buffers on their own supply vdrv",
    ]
    for name in CTRL_INPUTS:
        lines.append(f"xdrv_{name} src_{name} vss vss vdrv vdrv {name} sky130_fd_sc_hd__buf_2")
    lines.append("* Each dout drives one inv_1 input and 10 fF of wire")
    for c in range(COLUMNS):
        lines.append(f"xload_dout{c} dout{c} vss vss vdrv vdrv dout{c}_b sky130_fd_sc_hd__inv_1")
        lines.append(f"cload_dout{c} dout{c} vss {DOUT_WIRE_FF}f")
    return "\n".join(lines) + "\n"


def aggressor_netlist(cells, wire):
    """A discharging column beyond column 31, coupled as an inner neighbour would be.

    Column 31 is the array's edge and has one neighbour. The bitline margin bench
    adds this column so that the critical bitline sees two discharging
    neighbours, as every inner column can.
    """
    variant = cells[(CRITICAL_ROW, CRITICAL_COLUMN)]
    lines = [
        "* nectile_aggressor.spice  Second read bitline neighbour of column 31",
        "* Generated by nectile/emit.py; do not edit.",
        "xpre_agg pre_n pre_dly park park_dly rbl_agg vdd vss precharge",
    ]
    lines += ladder("rbl_agg", BITLINE_OHM, bitline_loads(0, "rbl", wire))
    word, bit = segment_of_column(CRITICAL_COLUMN), segment_of_row(CRITICAL_ROW)
    lines.append(f"xcell_agg wwl_agg rwl{CRITICAL_ROW}_{word} vdd vdd rbl_agg_{bit} vdd vss "
                 f"cell8t_{variant}")
    lines.append("rwwl_agg wwl_agg vss 1")
    for k, load in enumerate(coupling_loads(0, wire), 1):
        if load > 0.0:
            lines.append(f"ccouple_agg_{k} rbl{CRITICAL_COLUMN}_{k} rbl_agg_{k} {load:.4g}f")
    return "\n".join(lines) + "\n"


def write_cellmap(cells, path):
    cells = check_cellmap(cells)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "column", "variant"])
        for row in range(ROWS):
            for column in range(COLUMNS):
                writer.writerow([row, column, cells[(row, column)]])


def write_macro(cells, out_dir, extracted=None):
    """Write the netlists of a cell map; the loaded ones only from an extracted tile.

    Without an extraction the tile schematic, controller and harness are
    written and the loaded netlists of an earlier map are removed, so that no
    estimate stands in for the layout.
    """
    if not isinstance(cells, dict):
        cells = {(row, column): variant for row, column, variant in cells}
    cells = check_cellmap(cells)
    out_dir = pathlib.Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    (out_dir / "nectile_tile.spice").write_text(tile_netlist(cells))
    (out_dir / "nectile_ctrl.spice").write_text(controller_netlist())
    (out_dir / "nectile_harness.spice").write_text(harness_netlist())
    (out_dir / "nectile_bounds.spice").write_text(bounds_netlist())
    loaded = ("nectile_macro.spice", "nectile_aggressor.spice", "nectile_loads.spice")
    if extracted is None:
        for name in loaded:
            (out_dir / name).unlink(missing_ok=True)
        return None

    return write_loaded(cells, out_dir, parasitics.tile_loads(extracted), extracted)


def write_loaded(cells, out_dir, wire, extracted):
    """Write the netlists that carry the extracted tile's per-cell loads."""
    source = f"extracted tile {extracted}"
    (out_dir / "nectile_macro.spice").write_text(macro_netlist(cells, wire, source))
    (out_dir / "nectile_aggressor.spice").write_text(aggressor_netlist(cells, wire))
    (out_dir / "nectile_loads.spice").write_text(loads_netlist(cells, wire, source))
    return out_dir / "nectile_macro.spice"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the macro netlists from a cell map and the extracted tile")
    parser.add_argument("--cellmap", default="build/macro/cellmap.csv")
    parser.add_argument("--extracted", default=EXTRACTED_TILE)
    parser.add_argument("--out", default="build/macro")
    parser.add_argument("--controller-delays", choices=("tlogic", "bounds"), default=None,
                        help="also rewrite nectile_ctrl.spice with these output delays")
    args = parser.parse_args(argv)
    try:
        if args.controller_delays:
            pathlib.Path(args.out).mkdir(parents=True, exist_ok=True)
            (pathlib.Path(args.out) / "nectile_ctrl.spice").write_text(
                controller_netlist(delays=args.controller_delays))
        wire = parasitics.tile_loads(args.extracted)
        cells = read_cellmap(args.cellmap)
        out_dir = pathlib.Path(args.out)
        out_dir.mkdir(parents=True, exist_ok=True)
        (out_dir / "nectile_bounds.spice").write_text(bounds_netlist())
        path = write_loaded(cells, out_dir, wire, args.extracted)
    except (EmitError, ctrl_timing.TimingError, parasitics.ParasiticsError, OSError) as error:
        print(f"emit: {error}", file=sys.stderr)
        return 1
    for line in load_sources(wire, f"extracted tile {args.extracted}"):
        print(line.removeprefix("* "))
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

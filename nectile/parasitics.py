# ==============================================================================
# nectile/parasitics.py  Per-cell line capacitances from the extracted tile
# ==============================================================================
import pathlib
import re

TILE_CELLS_A_LINE = 4

# Lines whose neighbours in the tile are those of the array. rbl28 lies beside
# the vss strap and wblb31 at the tile's right edge, so both are left out.
MEASURED_LINES = {
    "rbl":  [f"rbl{column}" for column in (29, 30, 31)],
    "wbl":  [f"wbl{column}" for column in (28, 29, 30, 31)],
    "wblb": [f"wblb{column}" for column in (28, 29, 30)],
    "rwl":  [f"rwl{row}" for row in (60, 61, 62, 63)],
    "wwl":  [f"wwl{row}" for row in (60, 61, 62, 63)],
}
RBL_PAIRS = [("rbl28", "rbl29"), ("rbl29", "rbl30"), ("rbl30", "rbl31")]

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


class ParasiticsError(ValueError):
    pass


def farads(text, where):
    match = VALUE.match(text)
    if not match:
        raise ParasiticsError(f"{where}: unparsed capacitance {text!r}")
    number, unit = float(match.group(1)), match.group(2).lower()
    if not unit:
        return number
    if unit[0] not in SUFFIXES or unit[1:] not in ("", "f"):
        raise ParasiticsError(f"{where}: unknown unit in {text!r}")
    return number * SUFFIXES[unit[0]]


def read_capacitors(path):
    """(node, node, farads) of every capacitor in a flat SPICE netlist."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ParasiticsError(f"missing extracted netlist {path}")
    capacitors = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        where = f"{path}:{number}"
        fields = line.split()
        if not fields or fields[0][0] != "C" and fields[0][0] != "c":
            continue
        if len(fields) != 4:
            raise ParasiticsError(f"{where}: unparsed capacitor line {line!r}")
        value = farads(fields[3], where)
        if value < 0:
            raise ParasiticsError(f"{where}: negative capacitance {line!r}")
        capacitors.append((fields[1], fields[2], value))
    if not capacitors:
        raise ParasiticsError(f"{path}: no capacitors; extract with parasitics = \"c\"")
    return capacitors


def tile_loads(path):
    """Per-cell wire capacitance (fF) of each line and of the rbl-to-rbl coupling."""
    capacitors = read_capacitors(path)
    total = {}
    between = {}
    for first, second, value in capacitors:
        total[first] = total.get(first, 0.0) + value
        total[second] = total.get(second, 0.0) + value
        key = frozenset((first, second))
        between[key] = between.get(key, 0.0) + value

    coupling = sum(between.get(frozenset(pair), 0.0) for pair in RBL_PAIRS) / len(RBL_PAIRS)
    loads = {"rbl_coupling": coupling / TILE_CELLS_A_LINE * 1e15}
    for line, nets in MEASURED_LINES.items():
        missing = [net for net in nets if net not in total]
        if missing:
            raise ParasiticsError(f"{path}: no capacitance on {', '.join(missing)}")
        per_net = []
        for net in nets:
            own = total[net]
            if line == "rbl":
                own -= sum(value for key, value in between.items()
                           if net in key and len(key) == 2 and all(n.startswith("rbl") for n in key))
            per_net.append(own)
        loads[line] = sum(per_net) / len(per_net) / TILE_CELLS_A_LINE * 1e15
    return loads

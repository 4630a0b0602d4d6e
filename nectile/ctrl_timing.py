# ==============================================================================
# nectile/ctrl_timing.py  Controller output bounds from the flow's constraints
# ==============================================================================
import pathlib
import re

CONSTRAINTS = pathlib.Path(__file__).resolve().parent.parent / "flow" / "constraint.sdc"
OUTPUTS = ("addr_l", "read_q", "write_q", "pre_n", "park", "din_l")
TABLES = ("tco_max", "tco_min", "ten_max", "ten_min")

# Outputs with a bound of their own from the en pin, in tables ten_max and
# ten_min
EN_OUTPUTS = ("addr_l",)

# An entry gives one bound for both edges of an output, or a rising and a
# falling one in braces, as Tcl's array set reads them
NUMBER = r"(-?[0-9]*\.?[0-9]+)"
ENTRY = re.compile(rf"^\s*([a-z_]+)\s+(?:{NUMBER}|\{{\s*{NUMBER}\s+{NUMBER}\s*\}})\s*$")

# Only the fast process corners give the controller a one-gate delay (tlogic)
# below this, 60 ps against 100 ps and more elsewhere.
FAST_TLOGIC = 80e-12


class TimingError(ValueError):
    pass


def read_output_delays(path=CONSTRAINTS, table="tco_max"):
    """One bound table of the constraint file: (rise, fall) in seconds for every output."""
    if table not in TABLES:
        raise TimingError(f"unknown bound table {table}")
    lines = pathlib.Path(path).read_text().splitlines()
    start = re.compile(rf"^\s*array\s+set\s+{table}\s*\{{\s*$")
    starts = [k for k, line in enumerate(lines) if start.match(line)]
    if len(starts) != 1:
        raise TimingError(f"{path}: expected one 'array set {table} {{' block, found {len(starts)}")

    delays = {}
    for line in lines[starts[0] + 1:]:
        if line.strip() == "}":
            break
        match = ENTRY.match(line)
        if not match:
            raise TimingError(f"{path}: cannot read {table} entry {line.strip()!r}")
        name, single, rise, fall = match.groups()
        rise = float(single or rise)
        fall = float(single or fall)
        if name in delays:
            raise TimingError(f"{path}: {table} of {name} given twice")
        delays[name] = (rise * 1e-9, fall * 1e-9)
    else:
        raise TimingError(f"{path}: {table} block is not closed")

    expected = EN_OUTPUTS if table.startswith("ten") else OUTPUTS
    missing = [name for name in expected if name not in delays]
    unknown = [name for name in delays if name not in expected]
    if missing or unknown:
        raise TimingError(f"{path}: {table} missing {missing}, unknown {unknown}")
    if any(value <= 0.0 for pair in delays.values() for value in pair):
        raise TimingError(f"{path}: {table} must be positive")
    return delays


def read_output_bounds(path=CONSTRAINTS):
    """{output: {edge: (earliest, latest)}} in seconds, edge "rise" or "fall"."""
    latest = read_output_delays(path, "tco_max")
    earliest = read_output_delays(path, "tco_min")
    bounds = {}
    for name in OUTPUTS:
        bounds[name] = {}
        for index, edge in enumerate(("rise", "fall")):
            if earliest[name][index] > latest[name][index]:
                raise TimingError(f"{path}: tco_min of {name} ({edge}) exceeds its tco_max")
            bounds[name][edge] = (earliest[name][index], latest[name][index])
    return bounds


def read_gate_bounds(path=CONSTRAINTS):
    """{edge: (earliest, latest)} of addr_l's gate, in seconds.

    The gate rises from the en pin within the low phase, by the ten tables,
    and falls when en_l falls behind the clock fall, by addr_l's own tco
    bounds.
    """
    bounds = read_output_bounds(path)["addr_l"]
    latest = read_output_delays(path, "ten_max")["addr_l"]
    earliest = read_output_delays(path, "ten_min")["addr_l"]
    if earliest[0] > latest[0]:
        raise TimingError(f"{path}: ten_min of addr_l exceeds its ten_max")
    return {"rise": (earliest[0], latest[0]), "fall": bounds["fall"]}


def cosim_delay(earliest, latest):
    """ngspice expression for one output's delay at whichever corner is run.

    The latest bound applies where setup and access bind, the earliest at the
    fast process corners, where hold and the falling-edge races bind. Neither
    goes below the corner's one-gate delay tlogic.
    """
    if not 0.0 < earliest <= latest:
        raise TimingError(f"bounds {earliest} and {latest} are not ordered")
    return (f"{{tlogic < {FAST_TLOGIC:.4g} ? max(tlogic, {earliest:.4g}) "
            f": max(tlogic, {latest:.4g})}}")


def group_of(output):
    """The constraint group of one wrapper output (din_l3 is in din_l).

    The address latch's bits addr_q0 to addr_q5 take addr_l's bounds, and
    its gate addr_en has a group of its own.
    """
    if output == "addr_en":
        return "addr_en"
    if re.fullmatch(r"addr_q[0-9]+", output):
        return "addr_l"
    for name in ("addr_l", "din_l"):
        if re.fullmatch(rf"{name}[0-9]+", output):
            return name
    if output in OUTPUTS:
        return output
    raise TimingError(f"no clock-to-output bound for controller output {output}")

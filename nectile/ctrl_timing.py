# ==============================================================================
# nectile/ctrl_timing.py  Controller output bounds from the flow's constraints
# ==============================================================================
import pathlib
import re

CONSTRAINTS = pathlib.Path(__file__).resolve().parent.parent / "flow" / "constraint.sdc"
OUTPUTS = ("rwlen", "le", "wwlen", "wen", "pre_n", "park", "addr_l", "din_l")

ARRAY_START = re.compile(r"^\s*array\s+set\s+tco_max\s*\{\s*$")
ENTRY = re.compile(r"^\s*([a-z_]+)\s+([0-9]*\.?[0-9]+)\s*$")


class TimingError(ValueError):
    pass


def read_output_delays(path=CONSTRAINTS):
    """tco_max of every controller output in seconds, from the constraint file."""
    lines = pathlib.Path(path).read_text().splitlines()
    starts = [k for k, line in enumerate(lines) if ARRAY_START.match(line)]
    if len(starts) != 1:
        raise TimingError(f"{path}: expected one 'array set tco_max {{' block, found {len(starts)}")

    delays = {}
    for line in lines[starts[0] + 1:]:
        if line.strip() == "}":
            break
        match = ENTRY.match(line)
        if not match:
            raise TimingError(f"{path}: cannot read tco_max entry {line.strip()!r}")
        name, value = match.group(1), float(match.group(2))
        if name in delays:
            raise TimingError(f"{path}: tco_max of {name} given twice")
        delays[name] = value * 1e-9
    else:
        raise TimingError(f"{path}: tco_max block is not closed")

    missing = [name for name in OUTPUTS if name not in delays]
    unknown = [name for name in delays if name not in OUTPUTS]
    if missing or unknown:
        raise TimingError(f"{path}: tco_max missing {missing}, unknown {unknown}")
    if any(value <= 0.0 for value in delays.values()):
        raise TimingError(f"{path}: tco_max must be positive")
    return delays


def group_of(output):
    """The constraint group of one wrapper output (addr_l3 is in addr_l)."""
    for name in ("addr_l", "din_l"):
        if re.fullmatch(rf"{name}[0-9]+", output):
            return name
    if output in OUTPUTS:
        return output
    raise TimingError(f"no clock-to-output bound for controller output {output}")

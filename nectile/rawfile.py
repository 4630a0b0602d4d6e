# ==============================================================================
# nectile/rawfile.py  Reader for ngspice binary raw files
# ==============================================================================
import numpy as np


class RawError(ValueError):
    pass


def read(path):
    """Vectors of the first plot of a real binary raw file, by lower-case name."""
    with open(path, "rb") as handle:
        data = handle.read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RawError(f"{path}: no 'Binary:' section (only real binary raw files are read)")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit():
                raise RawError(f"{path}: unparsed variable line {line!r}")
            names.append(parts[1].lower())
            continue
        key, sep, value = line.partition(":")
        if not sep:
            raise RawError(f"{path}: unparsed header line {line!r}")
        if key.strip() == "Variables":
            in_variables = True
            continue
        fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise RawError(f"{path}: header lacks variable or point count") from error
    if "complex" in fields.get("Flags", ""):
        raise RawError(f"{path}: complex data is not read")
    if len(names) != count:
        raise RawError(f"{path}: {len(names)} variables listed, {count} declared")
    body = data[marker + len(b"Binary:\n"):]
    expected = count * points * 8
    if len(body) < expected:
        raise RawError(f"{path}: {len(body)} bytes of data, {expected} expected")
    values = np.frombuffer(body[:expected], dtype="<f8").reshape(points, count)
    return {name: values[:, index].copy() for index, name in enumerate(names)}

"""Reader for ngspice rawfiles, binary and ASCII."""

import numpy as np


class RawfileError(ValueError):
    pass


def _header(blob):
    fields = {}
    variables = []
    position = 0
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise RawfileError("header ends before the data")
        line = blob[position:end].decode("ascii", errors="replace").rstrip("\r")
        position = end + 1
        if line.startswith("Variables:"):
            count = int(fields.get("No. Variables", "0"))
            if count < 1:
                raise RawfileError("no variables declared")
            for _ in range(count):
                end = blob.find(b"\n", position)
                if end < 0:
                    raise RawfileError("variable list is cut off")
                parts = blob[position:end].decode("ascii").split()
                position = end + 1
                if len(parts) < 3:
                    raise RawfileError(f"garbled variable line: {parts}")
                variables.append(parts[1])
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            return fields, variables, line.split(":")[0], position
        if ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()


def read(path):
    """Return (plotname, {name: array}) for the first plot of a rawfile."""
    with open(path, "rb") as handle:
        blob = handle.read()
    fields, variables, kind, position = _header(blob)
    for key in ("Plotname", "Flags", "No. Variables", "No. Points"):
        if key not in fields:
            raise RawfileError(f"header has no '{key}'")
    points = int(fields["No. Points"])
    if points < 1:
        raise RawfileError("no points")
    complex_data = "complex" in fields["Flags"]
    width = len(variables)

    if kind == "Binary":
        dtype = np.complex128 if complex_data else np.float64
        need = points * width * np.dtype(dtype).itemsize
        if len(blob) - position < need:
            raise RawfileError(f"binary data is cut off: {len(blob) - position} of {need} bytes")
        data = np.frombuffer(blob, dtype=dtype, count=points * width, offset=position)
        data = data.reshape(points, width)
    else:
        # A cut inside the last value still reads as a number; ngspice ends the file with a newline.
        if not blob.endswith(b"\n"):
            raise RawfileError("ASCII data is cut off: the file does not end with a newline")
        data = _ascii_values(blob[position:].decode("ascii"), points, width, complex_data)

    names = [name.lower() for name in variables]
    vectors = {name: data[:, index] for index, name in enumerate(names)}

    # ngspice writes a vector made with let as v(name) or i(name); it is found by its bare name too
    for name in names:
        if name[:2] in ("v(", "i(") and name.endswith(")"):
            vectors.setdefault(name[2:-1], vectors[name])
    return fields["Plotname"], vectors


def _ascii_values(text, points, width, complex_data):
    tokens = text.split()
    data = np.zeros((points, width), dtype=np.complex128 if complex_data else np.float64)
    cursor = 0
    try:
        for point in range(points):
            if int(tokens[cursor]) != point:
                raise RawfileError(f"point {point} is out of order")
            cursor += 1
            for column in range(width):
                token = tokens[cursor]
                cursor += 1
                if complex_data:
                    real, imag = token.split(",")
                    data[point, column] = complex(float(real), float(imag))
                else:
                    data[point, column] = float(token)
    except (IndexError, ValueError) as error:
        raise RawfileError(f"ASCII data is cut off or garbled near point {point}: {error}") from None
    return data

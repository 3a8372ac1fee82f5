# ============================================================================
# raw.py -- reader for ngspice binary raw files
# ============================================================================

import numpy


class RawError(ValueError):
    pass


def _vector_name(name):
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name


class Waveforms:
    """Real vectors of one transient plot, looked up by node name."""

    def __init__(self, names, data):
        self.names = names
        self.data = data
        self.index = {_vector_name(n): i for i, n in enumerate(names)}

    @property
    def time(self):
        return self["time"]

    def __contains__(self, name):
        return _vector_name(name) in self.index or name in ("0", "gnd")

    def __getitem__(self, name):
        if name in ("0", "gnd"):
            return numpy.zeros(self.data.shape[0])
        key = _vector_name(name)
        if key not in self.index:
            raise RawError(f"no vector {name}")
        return self.data[:, self.index[key]]


def read_raw(path):
    with open(path, "rb") as stream:
        blob = stream.read()

    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise RawError(f"{path}: no binary section")
    header = blob[:marker].decode(errors="replace").splitlines()

    fields = {}
    variables = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3:
                raise RawError(f"{path}: bad variable line '{line}'")
            variables.append(parts[1])
            continue
        if line.startswith("Variables:"):
            in_variables = True
            continue
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()

    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: header lacks variable or point count")
    if "complex" in fields.get("Flags", ""):
        raise RawError(f"{path}: complex data is not a transient")
    if len(variables) != count:
        raise RawError(f"{path}: {len(variables)} variables listed, {count} declared")

    body = blob[marker + len(b"Binary:\n"):]
    need = count * points * 8
    if len(body) < need:
        raise RawError(f"{path}: {len(body)} bytes of data, {need} expected")
    data = numpy.frombuffer(body[:need], dtype="<f8").reshape(points, count)
    if points < 2 or not numpy.all(numpy.diff(data[:, 0]) >= 0):
        raise RawError(f"{path}: time is not increasing")
    return Waveforms(variables, data)

import re
from dataclasses import dataclass, field

import numpy as np


class RawError(ValueError):
    """The file is missing, truncated or not an ngspice raw file."""


@dataclass
class Plot:
    title: str
    name: str
    complex: bool
    variables: list
    data: dict = field(default_factory=dict)

    def __getitem__(self, key):
        # ngspice writes a copied node voltage as v(name) and a computed vector as name
        for name in (key.lower(), f"v({key.lower()})"):
            if name in self.data:
                return self.data[name]
        raise RawError(f"plot '{self.name}' has no vector '{key}'")

    @property
    def scale(self):
        return self.data[self.variables[0]]


def _header(blob, pos):
    fields = {}
    variables = []
    while True:
        end = blob.find(b"\n", pos)
        if end < 0:
            raise RawError("header ends before the data")
        line = blob[pos:end].decode("ascii", errors="replace").rstrip("\r")
        pos = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key in ("binary", "values"):
            return fields, variables, key, pos
        if key == "variables":
            count = int(fields.get("no. variables", "0"))
            if count < 1:
                raise RawError("the header gives no variables")
            for _ in range(count):
                end = blob.find(b"\n", pos)
                if end < 0:
                    raise RawError("variable list is cut off")
                parts = blob[pos:end].decode("ascii", errors="replace").split()
                pos = end + 1
                if len(parts) < 2:
                    raise RawError(f"garbled variable line: {parts}")
                variables.append(parts[1].lower())
            continue
        if not key:
            continue
        fields[key] = value.strip()


def _read_ascii(blob, pos, nvars, npoints, is_complex):
    tokens = re.compile(rb"\S+").finditer(blob, pos)
    values = np.empty((npoints, nvars), dtype=complex if is_complex else float)
    for point in range(npoints):
        for var in range(-1, nvars):
            match = next(tokens, None)
            if match is None:
                raise RawError(f"ascii data ends at point {point} of {npoints}")
            pos = match.end()
            if var < 0:
                continue
            text = match.group().decode(errors="replace")
            try:
                if is_complex:
                    real, imag = text.split(",")
                    values[point, var] = complex(float(real), float(imag))
                else:
                    values[point, var] = float(text)
            except ValueError:
                raise RawError(f"garbled value '{text}' at point {point}") from None
    return values, pos


def read_raw(path):
    """Return the list of plots in an ngspice raw file."""
    try:
        with open(path, "rb") as handle:
            blob = handle.read()
    except OSError as error:
        raise RawError(f"cannot read {path}: {error}") from None
    if not blob:
        raise RawError(f"{path} is empty")

    plots = []
    pos = 0
    while pos < len(blob) and blob[pos:].strip():
        fields, variables, kind, pos = _header(blob, pos)
        if "plotname" not in fields or "flags" not in fields:
            raise RawError(f"{path}: no plot name or flags in the header")
        try:
            npoints = int(fields["no. points"])
        except (KeyError, ValueError):
            raise RawError(f"{path}: no point count in the header") from None
        nvars = len(variables)
        is_complex = "complex" in fields["flags"].lower()

        if kind == "binary":
            width = 16 if is_complex else 8
            size = npoints * nvars * width
            if pos + size > len(blob):
                raise RawError(f"{path}: binary data holds {len(blob) - pos} of {size} bytes")
            flat = np.frombuffer(blob, dtype="<f8", count=size // 8, offset=pos)
            pos += size
            if is_complex:
                flat = flat[0::2] + 1j * flat[1::2]
            values = flat.reshape(npoints, nvars)
        else:
            values, pos = _read_ascii(blob, pos, nvars, npoints, is_complex)

        if npoints == 0 or not np.all(np.isfinite(values)):
            raise RawError(f"{path}: plot '{fields['plotname']}' is empty or not finite")
        plot = Plot(fields.get("title", ""), fields["plotname"], is_complex, variables)
        for column, name in enumerate(variables):
            column_values = values[:, column]
            if is_complex and column == 0:
                column_values = column_values.real
            plot.data[name] = np.array(column_values)
        plots.append(plot)

    if not plots:
        raise RawError(f"{path} holds no plot")
    return plots

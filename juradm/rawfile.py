"""ngspice raw files"""

import numpy as np

HEADER_KEYS = ("title", "date", "plotname", "flags", "no. variables", "no. points")


class RawFileError(ValueError):
    """A raw file that is truncated, garbled or lacks what was asked for."""


class Plot:
    def __init__(self, name, flags, names, data):
        self.name = name
        self.flags = flags
        self.names = names
        self.data = data

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.data:
            raise RawFileError(f"plot '{self.name}' has no vector {name}; it has {', '.join(self.names)}")
        return self.data[key]

    def __contains__(self, name):
        return name.lower() in self.data


def _line(blob, position):
    end = blob.find(b"\n", position)
    if end < 0:
        raise RawFileError("the header ends before its data")
    return blob[position:end].decode("ascii", errors="strict").rstrip("\r"), end + 1


def _header(blob, position):
    # Read the header lines up to the Variables table.
    fields = {}
    while True:
        try:
            text, position = _line(blob, position)
        except UnicodeDecodeError:
            raise RawFileError("the header holds bytes that are not text") from None
        if text.strip().lower() == "variables:":
            break
        if ":" not in text:
            raise RawFileError(f"unreadable header line {text!r}")
        key, value = text.split(":", 1)
        fields[key.strip().lower()] = value.strip()
    missing = [key for key in HEADER_KEYS[2:] if key not in fields]
    if missing:
        raise RawFileError(f"the header lacks {', '.join(missing)}")
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except ValueError:
        raise RawFileError("the variable or point count is not a number") from None
    if count < 1 or points < 0:
        raise RawFileError(f"impossible counts: {count} variables, {points} points")

    # Read the variable table.
    names = []
    for index in range(count):
        try:
            text, position = _line(blob, position)
        except UnicodeDecodeError:
            raise RawFileError("the variable table holds bytes that are not text") from None
        words = text.split()
        if len(words) < 3 or words[0] != str(index):
            raise RawFileError(f"unreadable variable line {text!r}")
        names.append(words[1].lower())
    if len(set(names)) != len(names):
        raise RawFileError("two variables share a name")
    return fields, names, points, position


def _binary(blob, position, count, points, complex_values):
    width = 16 if complex_values else 8
    size = count * points * width
    if len(blob) - position < size:
        raise RawFileError(f"truncated: {points} points need {size} bytes, {len(blob) - position} are there")
    values = np.frombuffer(blob, dtype="<f8", count=count * points * (2 if complex_values else 1), offset=position)
    position += size
    if complex_values:
        values = values[0::2] + 1j * values[1::2]
    return values.reshape(points, count), position


def _ascii(blob, position, count, points, complex_values):
    values = np.empty((points, count), dtype=complex if complex_values else float)
    for point in range(points):
        for variable in range(count):
            try:
                text, position = _line(blob, position)
            except (RawFileError, UnicodeDecodeError):
                raise RawFileError(f"truncated in point {point}") from None
            words = text.split()
            if variable == 0:
                if len(words) != 2 or words[0] != str(point):
                    raise RawFileError(f"unreadable value line {text!r}")
                words = words[1:]
            try:
                if complex_values:
                    real, imaginary = words[0].split(",")
                    values[point, variable] = complex(float(real), float(imaginary))
                else:
                    values[point, variable] = float(words[0])
            except (ValueError, IndexError):
                raise RawFileError(f"unreadable value {text!r}") from None
        while position < len(blob) and blob[position:position + 1] in (b"\n", b"\r"):
            position += 1
    return values, position


def read_plots(path):
    """Every plot of a raw file, binary or ASCII."""
    blob = open(path, "rb").read()
    if not blob:
        raise RawFileError(f"{path} is empty")
    plots, position = [], 0
    while position < len(blob):
        if not blob[position:].strip():
            break
        fields, names, points, position = _header(blob, position)
        flags = fields["flags"].lower().split()
        complex_values = "complex" in flags
        if not complex_values and "real" not in flags:
            raise RawFileError(f"unknown flags {fields['flags']!r}")
        kind, position = _line(blob, position)
        kind = kind.strip().lower()
        if kind == "binary:":
            values, position = _binary(blob, position, len(names), points, complex_values)
        elif kind == "values:":
            values, position = _ascii(blob, position, len(names), points, complex_values)
        else:
            raise RawFileError(f"expected Binary: or Values:, found {kind!r}")
        if not np.all(np.isfinite(values)):
            raise RawFileError(f"plot '{fields['plotname']}' holds values that are not finite")
        plots.append(Plot(fields["plotname"], flags, names, {name: values[:, index] for index, name in enumerate(names)}))
    if not plots:
        raise RawFileError(f"{path} holds no plot")
    return plots


def read(path, plotname="transient"):
    """The last plot whose name contains plotname, with a rising time axis where it is a transient."""
    found = [plot for plot in read_plots(path) if plotname.lower() in plot.name.lower()]
    if not found:
        raise RawFileError(f"{path} has no {plotname} plot")
    plot = found[-1]
    if "time" in plot:
        time = plot["time"].real
        if len(time) < 2 or np.any(np.diff(time) < 0):
            raise RawFileError(f"{path}: the time axis does not rise")
    return plot


def write(path, plotname, vectors, binary=True):
    """Write real vectors (the first is the scale) as ngspice does, for tests and tools."""
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: juradm", "Date: none", f"Plotname: {plotname}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    table = np.column_stack([np.asarray(vectors[name], dtype=float) for name in names])
    with open(path, "wb") as handle:
        if binary:
            handle.write(("\n".join(lines) + "\nBinary:\n").encode())
            handle.write(table.astype("<f8").tobytes())
        else:
            handle.write(("\n".join(lines) + "\nValues:\n").encode())
            for point, row in enumerate(table):
                handle.write(f" {point}\t{row[0]:.16e}\n".encode())
                for value in row[1:]:
                    handle.write(f"\t{value:.16e}\n".encode())
                handle.write(b"\n")

"""Reader for the binary raw files that ngspice's write command produces."""

from pathlib import Path

import numpy as np

from . import tools


def read(path):
    """Vectors of every plot in a binary raw file, as a list of dicts from vector name to array"""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise tools.ToolError(f"{path}: cannot be read ({error.strerror})") from None
    plots = []
    offset = 0
    while offset < len(data):
        plot, offset = _plot(data, offset, path)
        plots.append(plot)
    if not plots:
        raise tools.ToolError(f"{path}: holds no plot")
    return plots


def vectors(path):
    """Vectors of a raw file that holds exactly one plot"""
    plots = read(path)
    if len(plots) != 1:
        raise tools.ToolError(f"{path}: holds {len(plots)} plots, not one")
    return plots[0]


def _plot(data, offset, path):
    marker = data.find(b"Binary:\n", offset)
    if marker < 0:
        raise tools.ToolError(f"{path}: no binary section after byte {offset} (not a binary raw file, or cut short)")
    header = data[offset:marker].decode(errors="replace").splitlines()
    fields = {}
    names = []
    reading_names = False
    for line in header:
        if reading_names:
            words = line.split()
            if len(words) >= 3 and words[0].isdigit():
                names.append(words[1])
                continue
            reading_names = False
        key, _, value = line.partition(":")
        if key == "Variables":
            reading_names = True
        elif value:
            fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        flags = fields["Flags"].split()
    except (KeyError, ValueError):
        raise tools.ToolError(f"{path}: the header lacks a readable variable count, point count or flags") from None
    if len(names) != count:
        raise tools.ToolError(f"{path}: the header names {len(names)} variables but counts {count}")
    complex_values = "complex" in flags
    width = 16 if complex_values else 8
    start = marker + len(b"Binary:\n")
    end = start + count * points * width
    if end > len(data):
        raise tools.ToolError(f"{path}: cut short, {len(data) - start} of {count * points * width} data bytes")
    block = np.frombuffer(data[start:end], dtype="<c16" if complex_values else "<f8").reshape(points, count)
    return {name: block[:, index].copy() for index, name in enumerate(names)}, end

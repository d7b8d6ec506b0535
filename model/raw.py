from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


class Waveforms(dict):
    def __init__(self, vectors, source, plotname):
        super().__init__(vectors)
        self.source = source
        self.plotname = plotname

    def __missing__(self, name):
        raise RawFileError(f"{self.source}: no vector {name!r}, the file holds {', '.join(self)}")


def read(path, vectors=()):
    plots = [plot for plot in read_plots(path) if "time" in plot]
    if not plots:
        raise RawFileError(f"{path}: no transient plot")
    if len(plots) > 1:
        raise RawFileError(f"{path}: {len(plots)} transient plots, read them with read_plots")

    plot = plots[0]
    missing = [name for name in vectors if name.lower() not in plot]
    if missing:
        raise RawFileError(f"{path}: no vector {', '.join(missing)}, the file holds {', '.join(plot)}")
    return plot


def read_plots(path):
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such raw file")
    content = path.read_bytes()

    plots = []
    position = 0
    while content[position:].strip():
        plot, position = _read_plot(content, position, path)
        plots.append(plot)
    if not plots:
        raise RawFileError(f"{path}: empty raw file")
    return plots


def _read_plot(content, position, path):
    while content[position:position + 1].isspace():
        position += 1

    # HEADER
    if not content.startswith(b"Title:", position):
        first = content[position:position + 40].split(b"\n")[0]
        raise RawFileError(f"{path}: not an ngspice raw file, it begins with {first!r}")
    header = {}
    names = []
    while True:
        end = content.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends before the data, the file is truncated")
        line = content[position:end].decode("ascii", errors="replace").rstrip("\r")
        position = end + 1
        if line[:1].isspace():
            fields = line.split()
            if len(fields) < 3 or fields[0] != str(len(names)):
                raise RawFileError(f"{path}: garbled variable line {line!r}")
            names.append(fields[1].lower())
            continue
        key, _, value = line.partition(":")
        if key in ("Binary", "Values"):
            break
        header[key] = value.strip()

    flags = header.get("Flags", "").split()
    if "complex" in flags:
        raise RawFileError(f"{path}: complex data, only real transient data can be read")
    if "real" not in flags:
        raise RawFileError(f"{path}: unknown data format, flags {header.get('Flags')!r}")
    try:
        variable_count = int(header["No. Variables"])
        point_count = int(header["No. Points"])
    except (KeyError, ValueError):
        raise RawFileError(f"{path}: header lacks the number of variables or points") from None
    if len(names) != variable_count or variable_count == 0:
        raise RawFileError(f"{path}: header lists {len(names)} variables but declares {variable_count}")

    # DATA
    if key == "Binary":
        size = 8 * variable_count * point_count
        if len(content) - position < size:
            raise RawFileError(f"{path}: truncated, {len(content) - position} of {size} data bytes")
        values = np.frombuffer(content, "<f8", variable_count * point_count, position)
        values = values.reshape(point_count, variable_count)
        position += size
    else:
        end = content.find(b"\nTitle:", position)
        end = len(content) if end < 0 else end + 1
        block = content[position:end]
        tokens = block.split()
        expected = (variable_count + 1) * point_count
        if len(tokens) < expected or not block.endswith(b"\n"):
            raise RawFileError(f"{path}: truncated, {len(tokens)} of {expected} data fields")
        if len(tokens) > expected:
            raise RawFileError(f"{path}: {len(tokens)} data fields where {expected} are declared")
        try:
            table = np.array(tokens, dtype=float).reshape(point_count, variable_count + 1)
        except ValueError:
            raise RawFileError(f"{path}: garbled number in the data") from None
        if not np.array_equal(table[:, 0], np.arange(point_count)):
            raise RawFileError(f"{path}: garbled point index in the data")
        values = table[:, 1:]
        position = end

    vectors = {name: values[:, column].copy() for column, name in enumerate(names)}
    return Waveforms(vectors, path, header.get("Plotname", "")), position

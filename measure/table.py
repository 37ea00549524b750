import re

import numpy as np


class TableError(ValueError):
    pass


_VOLTAGE = re.compile(r"^v\(([^,()]+)\)$")


def normalise(name):
    name = name.strip().lower()
    match = _VOLTAGE.match(name)
    return match.group(1) if match else name


def _columns(header, path):
    # ngspice writes a complex vector as two columns under one name
    raw = header.split()
    if not raw:
        raise TableError(f"{path}: empty header line")
    columns = []
    index = 0
    while index < len(raw):
        width = 2 if index + 1 < len(raw) and raw[index + 1] == raw[index] else 1
        if width == 2 and index + 2 < len(raw) and raw[index + 2] == raw[index]:
            raise TableError(f"{path}: column {raw[index]} appears three times in a row")
        columns.append((normalise(raw[index]), width))
        index += width

    seen = set()
    for name, _ in columns:
        if name in seen:
            raise TableError(f"{path}: column {name} appears twice (was wr_singlescale set?)")
        seen.add(name)
    return columns


def read(path, required=()):
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise TableError(f"{path}: no such file") from None
    except UnicodeDecodeError as error:
        raise TableError(f"{path}: not a text table ({error})") from None

    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise TableError(f"{path}: empty file")

    columns = _columns(lines[0], path)
    names = [name for name, _ in columns]
    missing = [normalise(name) for name in required if normalise(name) not in names]
    if missing:
        raise TableError(f"{path}: missing column {', '.join(missing)} (header has {', '.join(names)})")

    # Rows
    fields = sum(width for _, width in columns)
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        parts = line.split()
        if len(parts) != fields:
            raise TableError(f"{path}:{number}: {len(parts)} fields, header needs {fields}")
        rows.append(parts)
    if len(rows) < 2:
        raise TableError(f"{path}: {len(rows)} data rows, at least 2 needed")

    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        for number, parts in enumerate(rows, start=2):
            for part in parts:
                try:
                    float(part)
                except ValueError:
                    raise TableError(f"{path}:{number}: not a number: {part!r}") from None
        raise

    bad = ~np.isfinite(data)
    if bad.any():
        row, field = np.argwhere(bad)[0]
        raise TableError(f"{path}:{row + 2}: non-finite value {rows[row][field]!r}")

    # Columns by name
    table = {}
    position = 0
    for name, width in columns:
        if width == 2:
            table[name] = data[:, position] + 1j * data[:, position + 1]
        else:
            table[name] = data[:, position]
        position += width
    return table


def write(path, columns):
    # Same layout as ngspice wrdata with wr_singlescale and wr_vecnames
    names = []
    arrays = []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            arrays += [values.real, values.imag]
        else:
            names.append(name)
            arrays.append(values.astype(float))
    data = np.column_stack(arrays)
    with open(path, "w", encoding="ascii") as handle:
        handle.write(" ".join(f"{name:<15}" for name in names) + "\n")
        np.savetxt(handle, data, fmt="% .8e")

# ngspice wrdata reader

import os
from collections import Counter

import numpy as np

# Scale names and whether repeated points are allowed
SCALES = {"frequency": False, "time": True, "v-sweep": False}

NAME_WIDTH = 15


class SpiceDataError(ValueError):
    pass


def _layout_names(header):
    # ngspice writes one space, then every name padded to 15 characters,
    # joined by single spaces. Names made from expressions can hold spaces,
    # so they are cut by that layout instead of by whitespace.
    text = header[1:] if header.startswith(" ") else header
    names = []
    position = 0
    while position < len(text):
        end = position + NAME_WIDTH
        while end < len(text) and text[end] != " ":
            end += 1
        name = text[position:end].strip()
        if not name:
            return None
        names.append(name)
        position = end + 1
    return names


def _header_names(path, header, columns):
    names = header.split()
    if len(names) == columns:
        return names

    names = _layout_names(header)
    if names is not None and len(names) == columns:
        return names

    raise SpiceDataError(
        f"{path}: header has {len(header.split())} names but the data rows have "
        f"{columns} columns"
    )


def _group_columns(path, names):
    # Pair complex columns. A real vector written twice in a row reads as one
    # complex vector, because ngspice writes both the same way.
    groups = []
    index = 1
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            groups.append((name, index, True))
            index += 2
        else:
            groups.append((name, index, False))
            index += 1

    # Refuse names seen twice
    seen = {names[0]}
    for name, _, _ in groups:
        if name == names[0]:
            raise SpiceDataError(
                f"{path}: scale '{name}' is repeated in the header (set wr_singlescale)"
            )
        if name in seen:
            raise SpiceDataError(f"{path}: vector '{name}' is written more than once")
        seen.add(name)
    return groups


def read_wrdata(path):
    """Read a file written by wrdata with wr_singlescale and wr_vecnames set."""
    path = os.fspath(path)

    # Read lines
    try:
        with open(path, encoding="ascii") as stream:
            lines = stream.read().splitlines()
    except FileNotFoundError:
        raise SpiceDataError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SpiceDataError(f"{path}: cannot be read ({error})") from None

    numbered = [(number, line) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise SpiceDataError(f"{path}: file is empty")

    # Check header
    header_number, header = numbered[0]
    try:
        [float(field) for field in header.split()]
    except ValueError:
        pass
    else:
        raise SpiceDataError(
            f"{path}: line {header_number} holds numbers, not vector names (set wr_vecnames)"
        )
    rows = numbered[1:]
    if not rows:
        raise SpiceDataError(f"{path}: header but no data rows")

    # Parse rows
    columns = Counter(len(line.split()) for _, line in rows).most_common(1)[0][0]
    values = np.empty((len(rows), columns))
    for row, (number, line) in enumerate(rows):
        fields = line.split()
        if len(fields) != columns:
            raise SpiceDataError(
                f"{path}: line {number} has {len(fields)} columns, the other rows have {columns}"
            )
        try:
            values[row] = [float(field) for field in fields]
        except ValueError:
            raise SpiceDataError(f"{path}: line {number} does not parse: {line.strip()!r}") from None

    names = _header_names(path, header, columns)

    # Drop the scale's own copy, which 'wrdata FILE all' writes beside it
    if len(names) > 2 and names[1] == names[0] and names[2] != names[0]:
        if not np.array_equal(values[:, 0], values[:, 1]):
            raise SpiceDataError(f"{path}: the second '{names[0]}' column differs from the scale")
        names = names[:1] + names[2:]
        values = np.delete(values, 1, axis=1)
    groups = _group_columns(path, names)

    # Refuse non-finite values
    for column, name in enumerate(names):
        bad = ~np.isfinite(values[:, column])
        if bad.any():
            row = int(np.argmax(bad))
            raise SpiceDataError(
                f"{path}: line {rows[row][0]} holds {values[row, column]} in '{name}'"
            )

    # Check scale
    scale = names[0]
    if scale not in SCALES:
        known = ", ".join(SCALES)
        raise SpiceDataError(f"{path}: scale '{scale}' is not one of {known}")
    steps = np.diff(values[:, 0])
    repeats_allowed = SCALES[scale]
    bad = steps < 0 if repeats_allowed else steps <= 0
    if bad.any():
        row = int(np.argmax(bad)) + 1
        order = "non-decreasing" if repeats_allowed else "strictly increasing"
        raise SpiceDataError(
            f"{path}: {scale} is not {order} at line {rows[row][0]} "
            f"({values[row - 1, 0]:g} then {values[row, 0]:g})"
        )

    # Refuse complex vectors in a transient
    if scale == "time":
        for name, _, is_complex in groups:
            if is_complex:
                raise SpiceDataError(
                    f"{path}: vector '{name}' is written twice in a transient record"
                )

    # Build vectors
    data = {scale: values[:, 0].copy()}
    for name, column, is_complex in groups:
        if is_complex:
            data[name] = values[:, column] + 1j * values[:, column + 1]
        else:
            data[name] = values[:, column].copy()
    return data


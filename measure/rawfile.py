"""Reader for ngspice raw files, binary or ascii, real data only."""

import numpy as np


class RawFileError(ValueError):
    pass


def read_raw(path):
    with open(path, "rb") as handle:
        data = handle.read()

    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends early")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = int(header["no. variables"])
            for _ in range(count):
                end = data.find(b"\n", position)
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise RawFileError(f"{path}: garbled variable line")
                names.append(fields[1].lower())
            continue
        if key in ("binary", "values"):
            kind = key
            break
        header[key] = value.strip()

    if "complex" in header.get("flags", "").lower():
        raise RawFileError(f"{path}: complex data is not read here")
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError) as error:
        raise RawFileError(f"{path}: header lacks its counts") from error
    if len(names) != count or points < 1:
        raise RawFileError(f"{path}: {len(names)} names for {count} variables, {points} points")

    if kind == "binary":
        values = np.frombuffer(data, dtype="<f8", count=count * points, offset=position) \
            if len(data) - position >= 8 * count * points else None
        if values is None:
            raise RawFileError(f"{path}: binary data is short")
        values = values.reshape(points, count)
    else:
        tokens = data[position:].split()
        if len(tokens) < points * (count + 1):
            raise RawFileError(f"{path}: ascii data is short")
        table = np.array(tokens[: points * (count + 1)], dtype=object).reshape(points, count + 1)
        values = table[:, 1:].astype(float)

    return {name: values[:, i].copy() for i, name in enumerate(names)}


def vector(waves, name):
    key = name.lower()
    if key not in waves:
        raise RawFileError(f"vector {name} is missing (have {', '.join(sorted(waves))})")
    return waves[key]

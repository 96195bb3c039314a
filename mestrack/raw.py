"""Reader and writer for ngspice raw files, binary or ASCII, real data only."""

from pathlib import Path

import numpy


class RawError(Exception):
    pass


def read(path):
    """Return (names, data) with data[:, k] the vector names[k]; the first vector is the scale."""
    path = Path(path)
    try:
        blob = path.read_bytes()
    except OSError as error:
        raise RawError(f"{path}: cannot read waveform file: {error.strerror}")
    if not blob:
        raise RawError(f"{path}: waveform file is empty")
    header, names, variables, points, kind = {}, [], None, None, None
    position = 0
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: waveform file ends inside its header")
        line = blob[position:end].decode("latin-1").strip()
        position = end + 1
        if variables is not None and len(names) < variables and line and line[0].isdigit():
            words = line.split()
            if len(words) < 3:
                raise RawError(f"{path}: garbled variable line '{line}'")
            names.append(words[1].lower())
            continue
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key in ("binary", "values"):
            kind = key
            break
        header[key] = value.strip()
        if key == "no. variables":
            variables = _integer(path, value)
        elif key == "no. points":
            points = _integer(path, value)
        elif key == "variables":
            if variables is None:
                raise RawError(f"{path}: variables listed before their count")
    if variables is None or points is None or len(names) != variables:
        raise RawError(f"{path}: header lacks its variable list or point count")
    if "complex" in header.get("flags", "").lower():
        raise RawError(f"{path}: complex data is not read here")
    if kind == "binary":
        expected = variables * points * 8
        body = blob[position:position + expected]
        if len(body) < expected:
            raise RawError(f"{path}: waveform file holds {len(body)} of {expected} data bytes")
        data = numpy.frombuffer(body, dtype="<f8").reshape(points, variables).copy()
    else:
        words = blob[position:].decode("latin-1").split()
        try:
            numbers = [float(word) for index, word in enumerate(words) if index % (variables + 1) != 0]
        except ValueError as error:
            raise RawError(f"{path}: garbled value: {error}")
        if len(numbers) != variables * points:
            raise RawError(f"{path}: waveform file holds {len(numbers)} of {variables * points} values")
        data = numpy.array(numbers).reshape(points, variables)
    if points < 2 or not numpy.all(numpy.isfinite(data)):
        raise RawError(f"{path}: waveform data is short or not finite")
    return names, data


def _integer(path, text):
    try:
        return int(text.strip())
    except ValueError:
        raise RawError(f"{path}: garbled count '{text.strip()}'")


def write(path, names, data, title="mestrack"):
    """Write a binary transient raw file, as ngspice's write command does."""
    data = numpy.asarray(data, dtype="<f8")
    lines = [f"Title: {title}", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {data.shape[0]}", "Variables:"]
    for index, name in enumerate(names):
        lines.append(f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}")
    lines.append("Binary:")
    Path(path).write_bytes(("\n".join(lines) + "\n").encode() + data.tobytes())


def vector(names, data, name):
    """One vector by its node name, with or without v( )."""
    name = name.lower()
    for candidate in (name, f"v({name})"):
        if candidate in names:
            return data[:, names.index(candidate)]
    raise RawError(f"no vector {name} in the waveform file")

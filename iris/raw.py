# ==================================================================================================
# iris/raw.py -- ngspice raw file reader
# ==================================================================================================
"""Read ngspice raw files (binary or ASCII, real or complex, one or more plots). A file that is cut
short, names a flag or format it does not know, or whose header is garbled raises RawError: a
missing value is never read as zero."""
import re
from pathlib import Path

import numpy as np


class RawError(Exception):
    """The file cannot be read as an ngspice raw file."""


def read(path):
    """All plots of the file, as a list of dicts: title, plotname, flags, names, data {name: array}."""
    blob = Path(path).read_bytes()
    if not blob:
        raise RawError(f"{path}: empty file")
    plots, at = [], 0
    while at < len(blob):
        plot, at = _plot(blob, at, path)
        plots.append(plot)
        while at < len(blob) and blob[at:at + 1] in (b"\n", b"\r", b" "):
            at += 1
    return plots


def last(path):
    """The last plot of the file (the usual case: one analysis)."""
    return read(path)[-1]


def vector(data, name, path):
    """A plot's vector `name`, written by ngspice as v(name) or as name; raises if neither is there."""
    for key in (f"v({name.lower()})", name.lower()):
        if key in data:
            return data[key]
    raise RawError(f"{path}: no vector {name}")


def _line(blob, at, path):
    end = blob.find(b"\n", at)
    if end < 0:
        raise RawError(f"{path}: header cut short at byte {at}")
    return blob[at:end].decode("latin-1").rstrip("\r"), end + 1


def _plot(blob, at, path):
    head = {}
    while True:
        line, at = _line(blob, at, path)
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            break
        if not _ and line.strip():
            raise RawError(f"{path}: unreadable header line {line!r}")
        head[key] = value.strip()
    try:
        nvars, npoints = int(head["no. variables"]), int(head["no. points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: header lacks 'No. Variables' or 'No. Points'") from None
    if nvars < 1 or npoints < 0:
        raise RawError(f"{path}: {nvars} variables, {npoints} points")
    flags = set(head.get("flags", "real").lower().split())
    unknown = flags - {"real", "complex", "forward", "log", "double"}
    if unknown:
        raise RawError(f"{path}: unknown flags {sorted(unknown)}")
    is_complex = "complex" in flags
    names = []
    first = head.get("variables", "")
    pending = [first] if first else []
    while len(names) < nvars:
        line = pending.pop(0) if pending else _line(blob, at, path)
        if isinstance(line, tuple):
            line, at = line
        words = line.split()
        if len(words) < 2 or not words[0].isdigit() or int(words[0]) != len(names):
            raise RawError(f"{path}: variable line {line!r} out of order")
        names.append(words[1].lower())
    kind, at = _line(blob, at, path)
    kind = kind.strip().lower()
    width = 2 if is_complex else 1
    if kind == "binary:":
        size = npoints * nvars * width * 8
        if len(blob) - at < size:
            raise RawError(f"{path}: binary data cut short: {len(blob) - at} bytes of {size}")
        values = np.frombuffer(blob, dtype="<f8", count=npoints * nvars * width, offset=at).reshape(npoints, nvars * width)
        at += size
        if is_complex:
            values = values[:, 0::2] + 1j * values[:, 1::2]
    elif kind == "values:":
        values, at = _ascii(blob, at, path, npoints, nvars, is_complex)
    else:
        raise RawError(f"{path}: data kind {kind!r} is neither Binary nor Values")
    if not np.all(np.isfinite(values)):
        raise RawError(f"{path}: data holds NaN or infinite values")
    data = {name: values[:, k] for k, name in enumerate(names)}
    return {"title": head.get("title", ""), "plotname": head.get("plotname", ""), "flags": flags, "names": names, "data": data}, at


_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def _ascii(blob, at, path, npoints, nvars, is_complex):
    values = np.zeros((npoints, nvars), dtype=complex if is_complex else float)
    for point in range(npoints):
        for var in range(nvars):
            line, at = _line(blob, at, path)
            while var == 0 and not line.strip():  # ngspice puts a blank line between points
                line, at = _line(blob, at, path)
            words = line.split()
            if var == 0:
                if len(words) != 2 or int(words[0]) != point:
                    raise RawError(f"{path}: point {point}: unreadable line {line!r}")
                words = words[1:]
            if len(words) != 1:
                raise RawError(f"{path}: point {point}: unreadable line {line!r}")
            if is_complex:
                parts = words[0].split(",")
                if len(parts) != 2 or not all(re.fullmatch(_NUMBER, p) for p in parts):
                    raise RawError(f"{path}: point {point}: unreadable complex value {words[0]!r}")
                values[point, var] = float(parts[0]) + 1j * float(parts[1])
            else:
                if not re.fullmatch(_NUMBER, words[0]):
                    raise RawError(f"{path}: point {point}: unreadable value {words[0]!r}")
                values[point, var] = float(words[0])
    return values, at

"""Readers for ngspice output: `wrdata` tables and `write` raw files (binary and ascii).

Every reader checks what it reads: a missing file raises FileNotFoundError, and an empty,
truncated or garbled file raises RawError. No reader ever fills a gap with zeros.
"""

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawError(ValueError):
    """An ngspice output file that is empty, truncated or not in the expected form."""


# ---------------------------------------------------------------------------------------------
# wrdata tables
# ---------------------------------------------------------------------------------------------

@dataclass
class Table:
    """A `wrdata` table: one scale (time, frequency, ...) and named vectors on it."""

    scale_name: str
    scale: np.ndarray
    vectors: dict[str, np.ndarray] = field(default_factory=dict)

    def __getitem__(self, name: str) -> np.ndarray:
        return self.vectors[name]


def _parse_numbers(lines: list[str], path: Path) -> np.ndarray:
    rows = []
    width = None
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            row = [float(x) for x in fields]
        except ValueError as exc:
            raise RawError(f"{path}: line {number} is not numeric: {line.strip()[:60]!r}") from exc
        if width is None:
            width = len(row)
        elif len(row) != width:
            raise RawError(f"{path}: line {number} has {len(row)} columns, expected {width} "
                           "(truncated or garbled)")
        rows.append(row)
    if not rows:
        raise RawError(f"{path}: no data rows")
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        raise RawError(f"{path}: NaN or infinite values")
    return data


def read_wrdata(path, names: list[str] | None = None, monotonic: bool = True) -> Table:
    """Read a table written by ngspice `wrdata`.

    ngspice writes, for each vector, its scale column then its value column ("time v1 time v2 ..."),
    or one scale column first when `wr_singlescale` is set; a complex vector takes two value
    columns (real, imaginary); `wr_vecnames` adds a header line of names.
    `names` are the vectors in the order given to wrdata; without them the header is used, or,
    with neither, the file must be in the paired real form and the vectors are named v1, v2, ...
    With `monotonic` the scale must not decrease (true of a transient or an ac sweep).
    """
    path = Path(path)
    text = path.read_text(errors="strict")
    lines = text.splitlines()
    header = None
    while lines and not lines[0].strip():
        lines.pop(0)
    if lines:
        try:
            [float(x) for x in lines[0].split()]
        except ValueError:
            header = lines.pop(0).split()
    data = _parse_numbers(lines, path)
    ncols = data.shape[1]

    if names is None and header is not None:
        if len(header) != ncols:
            raise RawError(f"{path}: header has {len(header)} names for {ncols} columns")
        if ncols % 2 == 0 and all(header[i] == header[0] for i in range(0, ncols, 2)):
            names = header[1::2]
        else:
            names = header[1:]
    if names is None:
        if ncols % 2 != 0:
            raise RawError(f"{path}: {ncols} columns: give the vector names to read this table")
        names = [f"v{i + 1}" for i in range(ncols // 2)]

    n = len(names)
    layouts = {2 * n: ("paired", 1), n + 1: ("single", 1), 3 * n: ("paired", 2),
               2 * n + 1: ("single", 2)}
    if n == 0 or ncols not in layouts:
        raise RawError(f"{path}: {ncols} columns do not fit {n} vectors")
    form, width = layouts[ncols]
    if form == "paired":
        step = width + 1
        scale = data[:, 0]
        for i in range(n):
            if not np.array_equal(data[:, i * step], scale):
                raise RawError(f"{path}: the scale column of vector {names[i]!r} differs "
                               "from the first")
        columns = [data[:, i * step + 1: i * step + 1 + width] for i in range(n)]
    else:
        scale = data[:, 0]
        columns = [data[:, 1 + i * width: 1 + (i + 1) * width] for i in range(n)]
        if n > 1 and any(np.array_equal(c[:, 0], scale) for c in columns):
            raise RawError(f"{path}: a value column repeats the scale: the table is paired, "
                           f"not {n} vectors on one scale")
    if monotonic and np.any(np.diff(scale) < 0):
        raise RawError(f"{path}: the scale decreases (garbled or mixed runs)")
    vectors = {}
    for name, col in zip(names, columns):
        vectors[name] = col[:, 0] + 1j * col[:, 1] if width == 2 else col[:, 0].copy()
    scale_name = header[0] if header else "scale"
    return Table(scale_name, scale.copy(), vectors)


# ---------------------------------------------------------------------------------------------
# raw files (`write`, or `ngspice -b -r`)
# ---------------------------------------------------------------------------------------------

@dataclass
class Plot:
    """One plot of a raw file: its header fields and one array per variable."""

    title: str
    plotname: str
    flags: str
    names: list[str]
    types: list[str]
    data: dict[str, np.ndarray]

    @property
    def scale(self) -> np.ndarray:
        return self.data[self.names[0]]

    def __getitem__(self, name: str) -> np.ndarray:
        return self.data[name]


_KEY = re.compile(rb"^([A-Za-z. ]+):\s?(.*)$")


def _read_header(buf: bytes, pos: int, path: Path):
    """Parse a plot header from buf[pos:]; return (fields, names, types, data start, form)."""
    fields: dict[str, str] = {}
    names: list[str] = []
    types: list[str] = []
    while True:
        end = buf.find(b"\n", pos)
        if end < 0:
            raise RawError(f"{path}: header ends before its data (truncated)")
        line = buf[pos:end].rstrip(b"\r")
        pos = end + 1
        if line.startswith(b"Variables:"):
            try:
                nvars = int(fields["No. Variables"])
            except (KeyError, ValueError) as exc:
                raise RawError(f"{path}: no valid 'No. Variables' before 'Variables:'") from exc
            for i in range(nvars):
                end = buf.find(b"\n", pos)
                if end < 0:
                    raise RawError(f"{path}: variable list truncated")
                parts = buf[pos:end].decode("ascii", errors="replace").split()
                pos = end + 1
                if len(parts) < 3 or parts[0] != str(i):
                    raise RawError(f"{path}: variable line {i} garbled: {parts!r}")
                names.append(parts[1])
                types.append(parts[2])
            end = buf.find(b"\n", pos)
            if end < 0:
                raise RawError(f"{path}: no 'Binary:' or 'Values:' line (truncated)")
            marker = buf[pos:end].strip()
            pos = end + 1
            if marker == b"Binary:":
                return fields, names, types, pos, "binary"
            if marker == b"Values:":
                return fields, names, types, pos, "ascii"
            raise RawError(f"{path}: expected 'Binary:' or 'Values:', found {marker[:40]!r}")
        m = _KEY.match(line)
        if not m:
            raise RawError(f"{path}: garbled header line {line[:60]!r}")
        fields[m.group(1).decode().strip()] = m.group(2).decode("ascii", errors="replace").strip()


def _ascii_values(buf: bytes, pos: int, npoints: int, nvars: int, complex_: bool, path: Path):
    values = np.empty((npoints, nvars), dtype=complex if complex_ else float)
    lines = buf[pos:].split(b"\n")
    li = 0

    def next_line():
        nonlocal li
        while li < len(lines) and not lines[li].strip():
            li += 1
        if li >= len(lines):
            raise RawError(f"{path}: values end early (truncated)")
        line = lines[li].decode("ascii", errors="replace")
        li += 1
        return line

    def number(text):
        try:
            if complex_:
                re_, im_ = text.split(",")
                return complex(float(re_), float(im_))
            return float(text)
        except ValueError as exc:
            raise RawError(f"{path}: garbled value {text[:40]!r}") from exc

    for p in range(npoints):
        parts = next_line().split()
        if len(parts) != 2 or parts[0] != str(p):
            raise RawError(f"{path}: point {p} garbled: {parts!r}")
        values[p, 0] = number(parts[1])
        for v in range(1, nvars):
            parts = next_line().split()
            if len(parts) != 1:
                raise RawError(f"{path}: point {p} variable {v} garbled: {parts!r}")
            values[p, v] = number(parts[0])
    # the rest is the next plot's header, or nothing
    consumed = sum(len(x) + 1 for x in lines[:li])
    return values, pos + consumed


def read_raw(path, allow_nonfinite: bool = False) -> list[Plot]:
    """Read every plot of an ngspice raw file (binary or ascii, as `write` or `-r` makes it).

    The number of points in each header must be in the file; extra bytes that are not another
    plot, fewer bytes than the header promises, or NaN values raise RawError.
    """
    path = Path(path)
    buf = path.read_bytes()
    if not buf.strip():
        raise RawError(f"{path}: empty file")
    plots = []
    pos = 0
    while pos < len(buf):
        if not buf[pos:].strip():
            break
        if not buf.startswith(b"Title:", pos):
            raise RawError(f"{path}: expected 'Title:' at byte {pos} (garbled)")
        fields, names, types, pos, form = _read_header(buf, pos, path)
        try:
            npoints = int(fields["No. Points"])
        except (KeyError, ValueError) as exc:
            raise RawError(f"{path}: no valid 'No. Points'") from exc
        nvars = len(names)
        if nvars == 0 or npoints <= 0:
            raise RawError(f"{path}: plot has {nvars} variables and {npoints} points")
        flags = fields.get("Flags", "real")
        complex_ = "complex" in flags.split()
        if form == "binary":
            width = 16 if complex_ else 8
            size = npoints * nvars * width
            if len(buf) - pos < size:
                raise RawError(f"{path}: {len(buf) - pos} data bytes, header promises {size} "
                               "(truncated)")
            raw = np.frombuffer(buf, dtype="<f8", count=size // 8, offset=pos)
            if complex_:
                raw = raw.reshape(npoints, nvars, 2)
                values = raw[..., 0] + 1j * raw[..., 1]
            else:
                values = raw.reshape(npoints, nvars).copy()
            pos += size
            while pos < len(buf) and buf[pos:pos + 1] in (b"\n", b"\r"):
                pos += 1
        else:
            values, pos = _ascii_values(buf, pos, npoints, nvars, complex_, path)
        if not allow_nonfinite and not np.all(np.isfinite(values)):
            raise RawError(f"{path}: NaN or infinite values in plot {fields.get('Plotname')!r}")
        scale = values[:, 0]
        if names[0] == "time" and np.any(np.diff(scale.real) < 0):
            raise RawError(f"{path}: time decreases (garbled)")
        data = {name: values[:, i] for i, name in enumerate(names)}
        if names[0] in ("time", "frequency") and complex_:
            data[names[0]] = values[:, 0].real.copy()
        plots.append(Plot(fields.get("Title", ""), fields.get("Plotname", ""), flags,
                          names, types, data))
    if not plots:
        raise RawError(f"{path}: no plot")
    return plots


def read_plot(path, plotname: str | None = None) -> Plot:
    """The one plot of a raw file, or the last plot whose name starts with `plotname`
    (for example "Transient", "AC")."""
    plots = read_raw(path)
    if plotname is None:
        if len(plots) != 1:
            raise RawError(f"{path}: {len(plots)} plots: name the one to read")
        return plots[0]
    chosen = [p for p in plots if p.plotname.lower().startswith(plotname.lower())]
    if not chosen:
        raise RawError(f"{path}: no plot named {plotname!r} "
                       f"(has {[p.plotname for p in plots]})")
    return chosen[-1]


def vector(source, name: str) -> np.ndarray:
    """One named vector of a Table or Plot, with a clear error when it is absent."""
    data = source.vectors if isinstance(source, Table) else source.data
    if name not in data:
        raise RawError(f"no vector {name!r} (has {sorted(data)})")
    return data[name]


__all__ = ["RawError", "Table", "Plot", "read_wrdata", "read_raw", "read_plot", "vector"]

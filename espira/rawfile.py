"""Reader for ngspice raw files, binary and ASCII."""

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

__all__ = ["Plot", "RawFileError", "read_raw"]


# Binary data are read as little-endian float64 (ngspice writes the host's order, and x86-64 and
# AArch64 are little-endian).
class RawFileError(ValueError):
    """The raw file is truncated or does not follow the ngspice layout."""


# Header keys ngspice writes, lower-cased.
_KEYS = {
    "title",
    "date",
    "command",
    "plotname",
    "flags",
    "no. variables",
    "no. points",
    "dimensions",
    "option",
    "options",
    "variables",
    "binary",
    "values",
}
_REPEATABLE = {"option", "options"}
_FLAG_WORDS = {"real", "complex", "padded", "unpadded"}

# Largest |imag| / |real| accepted when the scale of a complex plot is read
# as a real array (ngspice writes zero or a denormal there).
_SCALE_IMAG_TOL = 1e-12


@dataclass
class Plot:
    """One plot of a raw file.

    names are the variable names in file order, lower-cased; data maps each
    name to a numpy array (complex128 for complex plots, float64 otherwise).
    """

    title: str
    plotname: str
    flags: str
    names: list[str]
    data: dict[str, np.ndarray]
    date: str = ""
    types: list[str] = field(default_factory=list)

    @property
    def is_complex(self) -> bool:
        return self.flags == "complex"

    @property
    def npoints(self) -> int:
        return len(self.data[self.names[0]])

    def __getitem__(self, name: str) -> np.ndarray:
        key = name.lower()
        try:
            return self.data[key]
        except KeyError:
            raise KeyError(
                f"no variable {name!r} in plot {self.plotname!r}; "
                f"variables: {', '.join(self.names)}"
            ) from None

    @property
    def scale(self) -> np.ndarray:
        """The first variable (frequency, time, ...) as a real array.

        In complex plots ngspice stores the scale as complex numbers with an
        unused imaginary part; the real part is returned, and RawFileError
        is raised if an imaginary part is not negligible.
        """
        values = self.data[self.names[0]]
        if not self.is_complex:
            return values
        real = values.real
        imag = np.abs(values.imag)
        if np.any(imag > _SCALE_IMAG_TOL * np.abs(real)):
            raise RawFileError(
                f"plot {self.plotname!r}: scale {self.names[0]!r} has a "
                "non-zero imaginary part; read it with plot[name]"
            )
        return real.copy()


def read_raw(path: str | Path) -> list[Plot]:
    """Read every plot of an ngspice raw file, binary or ASCII."""
    path = Path(path)
    buf = path.read_bytes()
    plots: list[Plot] = []
    pos = _skip_space(buf, 0)
    while pos < len(buf):
        if plots and not buf.startswith(b"Title:", pos):
            raise RawFileError(
                f"{path}: unexpected data after plot {len(plots)} at line "
                f"{_line_no(buf, pos)} (byte {pos}): the file holds more data "
                "than the header declares, or the next header is garbled"
            )
        plot, pos = _read_plot(buf, pos, _Context(path, len(plots) + 1, buf))
        plots.append(plot)
        pos = _skip_space(buf, pos)
    if not plots:
        raise RawFileError(f"{path}: empty file, no plot found")
    return plots


@dataclass
class _Context:
    path: Path
    index: int
    buf: bytes

    def error(self, message: str, pos: int | None = None) -> RawFileError:
        where = "" if pos is None else f" (line {_line_no(self.buf, pos)})"
        return RawFileError(f"{self.path}: plot {self.index}{where}: {message}")


def _skip_space(buf: bytes, pos: int) -> int:
    n = len(buf)
    while pos < n and buf[pos] in b" \t\r\n":
        pos += 1
    return pos


def _line_no(buf: bytes, pos: int) -> int:
    return buf.count(b"\n", 0, pos) + 1


def _next_line(buf: bytes, pos: int) -> tuple[str | None, int]:
    """Return (line without end-of-line, position after it), or (None, pos) at EOF."""
    if pos >= len(buf):
        return None, pos
    end = buf.find(b"\n", pos)
    if end < 0:
        end = len(buf)
        nxt = end
    else:
        nxt = end + 1
    return buf[pos:end].decode("latin-1").rstrip("\r"), nxt


def _show(line: str) -> str:
    if any(not (c.isprintable() or c == "\t") for c in line):
        return "non-text bytes"
    return repr(line if len(line) <= 60 else line[:60] + "...")


def _header_key(line: str) -> str | None:
    key, sep, _ = line.partition(":")
    key = key.strip().lower()
    if sep and key in _KEYS:
        return key
    return None


def _parse_count(ctx: _Context, key: str, value: str, pos: int, minimum: int) -> int:
    try:
        count = int(value.strip())
    except ValueError:
        raise ctx.error(f"'{key}' is not an integer: {value.strip()!r}", pos) from None
    if count < minimum:
        raise ctx.error(f"'{key}' is {count}, must be at least {minimum}", pos)
    return count


def _parse_flags(ctx: _Context, value: str, pos: int) -> str:
    words = value.lower().split()
    unknown = [w for w in words if w not in _FLAG_WORDS]
    if unknown:
        raise ctx.error(f"unknown word(s) in 'Flags': {' '.join(unknown)}", pos)
    kinds = [w for w in words if w in ("real", "complex")]
    if len(kinds) != 1:
        raise ctx.error(f"'Flags' must say real or complex once, found {value.strip()!r}", pos)
    if "unpadded" in words:
        raise ctx.error("unpadded plots are not supported", pos)
    return kinds[0]


def _read_plot(buf: bytes, pos: int, ctx: _Context) -> tuple[Plot, int]:
    header: dict[str, str] = {}
    names: list[str] = []
    types: list[str] = []
    nvars = npoints = -1
    flags = ""
    data_kind = ""
    while not data_kind:
        line_pos = pos
        line, pos = _next_line(buf, pos)
        if line is None:
            raise ctx.error("file ends inside the header, before 'Binary:' or 'Values:'")
        key = _header_key(line)
        if key is None:
            raise ctx.error(f"unknown header line {_show(line)}", line_pos)
        if not header and key != "title":
            raise ctx.error(f"a plot must begin with 'Title:', found {_show(line)}", line_pos)
        if key in header and key not in _REPEATABLE:
            raise ctx.error(
                f"header line '{key}' appears twice before 'Binary:' or 'Values:' "
                "(header cut short?)",
                line_pos,
            )
        value = line.partition(":")[2]
        header[key] = value.strip()
        if key == "flags":
            flags = _parse_flags(ctx, value, line_pos)
        elif key == "no. variables":
            nvars = _parse_count(ctx, "No. Variables", value, line_pos, 1)
        elif key == "no. points":
            npoints = _parse_count(ctx, "No. Points", value, line_pos, 0)
        elif key == "variables":
            if nvars < 0:
                raise ctx.error("'Variables:' comes before 'No. Variables:'", line_pos)
            pos = _read_variables(buf, pos, value, nvars, names, types, ctx, line_pos)
        elif key in ("binary", "values"):
            missing = [
                k for k in ("plotname", "flags", "no. variables", "no. points", "variables")
                if k not in header
            ]
            if missing:
                raise ctx.error(f"header lacks {', '.join(repr(m) for m in missing)}", line_pos)
            if value.strip():
                raise ctx.error(f"unexpected text after '{key}': {_show(value)}", line_pos)
            data_kind = key

    is_complex = flags == "complex"
    if data_kind == "binary":
        values, pos = _read_binary(buf, pos, npoints, nvars, is_complex, ctx)
    else:
        values, pos = _read_ascii(buf, pos, npoints, nvars, is_complex, ctx)
    data = {name: np.ascontiguousarray(values[:, i]) for i, name in enumerate(names)}
    plot = Plot(
        title=header["title"],
        plotname=header["plotname"],
        flags=flags,
        names=names,
        data=data,
        date=header.get("date", ""),
        types=types,
    )
    return plot, pos


def _read_variables(
    buf: bytes,
    pos: int,
    first: str,
    nvars: int,
    names: list[str],
    types: list[str],
    ctx: _Context,
    header_pos: int,
) -> int:
    """Read the variable list; `first` is any text after 'Variables:' on its line."""
    pending = [(first, header_pos)] if first.strip() else []
    while len(names) < nvars:
        if pending:
            line, line_pos = pending.pop()
        else:
            line_pos = pos
            line, pos = _next_line(buf, pos)
            if line is None:
                raise ctx.error(
                    f"file ends inside the variable list after {len(names)} of {nvars} variables"
                )
        if _header_key(line) is not None:
            raise ctx.error(
                f"variable list has {len(names)} entries, 'No. Variables' says {nvars}",
                line_pos,
            )
        tokens = line.split()
        if len(tokens) < 3:
            raise ctx.error(f"bad variable line {_show(line)}", line_pos)
        try:
            index = int(tokens[0])
        except ValueError:
            index = -1
        if index != len(names):
            raise ctx.error(
                f"variable line {_show(line)} should start with index {len(names)}", line_pos
            )
        name = tokens[1].lower()
        if name in names:
            raise ctx.error(f"variable {name!r} listed twice", line_pos)
        names.append(name)
        types.append(tokens[2].lower())
    # The data section must follow the list directly.
    line, _ = _next_line(buf, pos)
    if line is None:
        raise ctx.error("file ends after the variable list, before 'Binary:' or 'Values:'")
    key = _header_key(line)
    if key not in ("binary", "values"):
        tokens = line.split()
        if len(tokens) >= 3 and tokens[0].isdigit():
            raise ctx.error(
                f"variable list has more entries than 'No. Variables: {nvars}'", pos
            )
        raise ctx.error(
            f"expected 'Binary:' or 'Values:' after the variable list, found {_show(line)}",
            pos,
        )
    return pos


def _read_binary(
    buf: bytes, pos: int, npoints: int, nvars: int, is_complex: bool, ctx: _Context
) -> tuple[np.ndarray, int]:
    per_point = nvars * (2 if is_complex else 1)
    need = npoints * per_point * 8
    have = len(buf) - pos
    if have < need:
        raise ctx.error(
            f"binary data cut short: the header declares {npoints} points of {nvars} "
            f"{'complex' if is_complex else 'real'} variables ({need} bytes), the file "
            f"holds {have} bytes ({have // (per_point * 8)} whole points)"
        )
    raw = np.frombuffer(buf, dtype="<f8", count=npoints * per_point, offset=pos)
    if is_complex:
        pairs = raw.reshape(npoints, nvars, 2)
        values = pairs[:, :, 0] + 1j * pairs[:, :, 1]
    else:
        values = raw.reshape(npoints, nvars).astype(np.float64)
    return values, pos + need


def _read_ascii(
    buf: bytes, pos: int, npoints: int, nvars: int, is_complex: bool, ctx: _Context
) -> tuple[np.ndarray, int]:
    values = np.empty((npoints, nvars), dtype=np.complex128 if is_complex else np.float64)
    point = 0
    var = -1  # -1: the point index comes next
    while point < npoints:
        line_pos = pos
        line, pos = _next_line(buf, pos)
        if line is None:
            raise ctx.error(
                f"values end after {point} of {npoints} points (file cut short)"
            )
        if pos == len(buf) and not buf.endswith(b"\n"):
            raise ctx.error(
                f"file ends inside a line of values, at point {point} of {npoints} "
                "(file cut short)",
                line_pos,
            )
        tokens = line.split()
        if not tokens:
            continue
        if _header_key(line) is not None:
            raise ctx.error(
                f"values stop after {point} of {npoints} points; found header line {_show(line)}",
                line_pos,
            )
        for token in tokens:
            if point >= npoints:
                raise ctx.error(f"extra value {token!r} after the last point", line_pos)
            if var < 0:
                try:
                    index = int(token)
                except ValueError:
                    index = -1
                if index != point:
                    hint = "" if index >= 0 else (
                        f" (the values do not match 'No. Variables: {nvars}')"
                    )
                    raise ctx.error(
                        f"expected point index {point}, found {token!r}{hint}", line_pos
                    )
                var = 0
                continue
            values[point, var] = _parse_value(token, is_complex, ctx, line_pos)
            var += 1
            if var == nvars:
                var = -1
                point += 1
    return values, pos


def _parse_value(token: str, is_complex: bool, ctx: _Context, pos: int) -> complex | float:
    parts = token.split(",")
    try:
        if is_complex:
            if len(parts) != 2:
                raise ValueError
            return complex(float(parts[0]), float(parts[1]))
        if len(parts) != 1:
            raise ValueError
        return float(token)
    except ValueError:
        kind = "complex" if is_complex else "real"
        raise ctx.error(f"non-numeric {kind} value {token!r}", pos) from None

"""Reader for ngspice ``wrdata FILE v(a) v(b) ...`` output.

ngspice writes whitespace columns, one row per time point.  By default each
vector is written as a pair ``scale value``, so N vectors give 2N columns
(the scale repeated before each value).  With ``set wr_singlescale`` the scale
is written once, then the N values (N + 1 columns).  With ``set wr_vecnames``
the first line holds the names (``time v(a) time v(b)`` or ``time v(a) v(b)``).

The layout is taken from, in this order: ``singlescale`` if given, the
expected vector count ``nvec`` (or ``len(names)``), or the header line.  A file
without a header needs one of the first two: a headerless layout is never
guessed from the numbers.

Refused (``MeasureError``, naming the line): an empty file, a non-numeric
token, NaN or infinity, a row whose column count differs from the first row
(ragged), a blank line inside the data (two records in one file), a column
count that fits neither layout, and repeated scale columns that differ (the
vectors come from different plots).
"""

import argparse
import sys

import numpy as np

from . import MeasureError


class WrData:
    """One wrdata record: ``scale`` (1-D) and ``values`` (rows x vectors).

    ``data["v(a)"]`` or ``data[0]`` gives one vector; ``data.names`` holds the
    vector names (from the header or the caller), or None.
    """

    def __init__(self, scale, values, names=None, singlescale=False):
        self.scale = scale
        self.values = values
        self.names = list(names) if names is not None else None
        self.singlescale = singlescale

    @property
    def t(self):
        return self.scale

    @property
    def nvec(self):
        return self.values.shape[1]

    def __len__(self):
        return self.scale.size

    def __getitem__(self, key):
        if isinstance(key, str):
            if self.names is None:
                raise MeasureError(f"no vector names known; cannot look up {key!r}")
            low = [n.lower() for n in self.names]
            if key.lower() not in low:
                raise MeasureError(f"no vector {key!r} in {self.names}")
            key = low.index(key.lower())
        if not -self.nvec <= key < self.nvec:
            raise MeasureError(f"vector index {key} out of range (file has {self.nvec})")
        return self.values[:, key]


def _is_number(tok):
    try:
        float(tok)
        return True
    except ValueError:
        return False


def parse_wrdata(text, nvec=None, singlescale=None, names=None, source="<text>"):
    """Parse wrdata text; see the module docstring for the layout rules."""
    if names is not None:
        names = list(names)
        if nvec is None:
            nvec = len(names)
        elif nvec != len(names):
            raise MeasureError(f"{source}: nvec={nvec} but {len(names)} names given")
    if nvec is not None and (not isinstance(nvec, (int, np.integer)) or nvec < 1):
        raise MeasureError(f"{source}: nvec must be a positive integer, got {nvec!r}")

    lines = text.splitlines()
    # drop trailing blank lines only; a blank line inside is refused below
    while lines and not lines[-1].strip():
        lines.pop()
    first = 0
    while first < len(lines) and not lines[first].strip():
        first += 1
    if first == len(lines):
        raise MeasureError(f"{source}: empty file (no data rows)")

    header = None
    toks0 = lines[first].split()
    if not all(_is_number(t) for t in toks0):
        header = toks0
        first += 1
    rows = []
    ncols = None
    for ln in range(first, len(lines)):
        toks = lines[ln].split()
        where = f"{source}: line {ln + 1}"
        if not toks:
            raise MeasureError(f"{where}: blank line inside the data "
                               "(several records in one file?)")
        if ncols is None:
            ncols = len(toks)
        elif len(toks) != ncols:
            raise MeasureError(f"{where}: ragged row, {len(toks)} columns "
                               f"where the first row has {ncols}")
        try:
            row = [float(t) for t in toks]
        except ValueError:
            bad = next(t for t in toks if not _is_number(t))
            raise MeasureError(f"{where}: non-numeric token {bad!r}") from None
        for c, x in enumerate(row):
            if not np.isfinite(x):
                raise MeasureError(f"{where}: NaN or infinite value in column {c + 1}")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{source}: empty file (header only, no data rows)")
    if header is not None and len(header) != ncols:
        raise MeasureError(f"{source}: header has {len(header)} names "
                           f"but the rows have {ncols} columns")

    # layout
    if singlescale is None:
        if nvec is not None:
            if ncols == 2 * nvec:
                singlescale = False
            elif ncols == nvec + 1:
                singlescale = True
                if nvec > 1 and ncols % 2 == 0 and all(
                        rows[r][c] == rows[r][0]
                        for r in range(len(rows)) for c in range(2, ncols, 2)):
                    raise MeasureError(
                        f"{source}: {ncols} columns read as one scale and {nvec} "
                        f"values, but columns 3, 5, .. repeat the scale: scale/value "
                        f"pairs of {ncols // 2} vectors? (give singlescale=True to force)")
            else:
                raise MeasureError(f"{source}: {ncols} columns fit neither {nvec} "
                                   f"scale/value pairs ({2 * nvec}) nor one scale "
                                   f"and {nvec} values ({nvec + 1})")
        elif header is not None:
            singlescale = not (ncols % 2 == 0 and
                               all(h == header[0] for h in header[0::2]))
        else:
            raise MeasureError(f"{source}: no header; give nvec or singlescale "
                               "to fix the column layout")
    if singlescale:
        k = ncols - 1
    else:
        if ncols % 2:
            raise MeasureError(f"{source}: {ncols} columns is odd; scale/value "
                               "pairs need an even count")
        k = ncols // 2
    if k < 1:
        raise MeasureError(f"{source}: {ncols} column(s), no vector values")
    if nvec is not None and k != nvec:
        raise MeasureError(f"{source}: {ncols} columns hold {k} vectors, "
                           f"expected {nvec}")

    a = np.array(rows, dtype=float)
    scale = a[:, 0].copy()
    if singlescale:
        values = a[:, 1:].copy()
        hnames = header[1:] if header is not None else None
    else:
        for j in range(1, k):
            diff = np.flatnonzero(a[:, 2 * j] != scale)
            if diff.size:
                r = int(diff[0])
                raise MeasureError(
                    f"{source}: scale column {2 * j + 1} differs from column 1 "
                    f"at data row {r + 1} ({a[r, 2 * j]:.9g} vs {scale[r]:.9g}): "
                    "vectors from different plots?")
        values = a[:, 1::2].copy()
        hnames = header[1::2] if header is not None else None
    if names is None:
        names = hnames
    return WrData(scale, values, names, bool(singlescale))


def read_wrdata(path, nvec=None, singlescale=None, names=None):
    """Read an ngspice wrdata file; returns ``WrData``."""
    try:
        with open(path, "r", encoding="ascii", errors="strict") as f:
            text = f.read()
    except UnicodeDecodeError as e:
        raise MeasureError(f"{path}: not an ASCII text file ({e})") from None
    return parse_wrdata(text, nvec=nvec, singlescale=singlescale, names=names,
                        source=str(path))


def main(argv=None):
    p = argparse.ArgumentParser(prog="python3 -m measure.wrdata",
                                description="Summarise an ngspice wrdata file.")
    p.add_argument("file")
    p.add_argument("--nvec", type=int)
    p.add_argument("--singlescale", action="store_true", default=None)
    a = p.parse_args(argv)
    try:
        d = read_wrdata(a.file, nvec=a.nvec, singlescale=a.singlescale)
    except MeasureError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(f"rows = {len(d)}")
    print(f"vectors = {d.nvec}")
    print(f"scale_first = {d.scale[0]:.6g}")
    print(f"scale_last = {d.scale[-1]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

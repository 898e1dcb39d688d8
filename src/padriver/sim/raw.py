"""Reader for ngspice raw files (binary or ASCII, real or complex, several plots per file).

Written here because the vlsirtools parser rejects ngspice 45's extra `Command:` header line.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np


class RawPlot:
    def __init__(self, title: str, plotname: str, flags: str, names: list[str], data: np.ndarray):
        self.title = title
        self.plotname = plotname
        self.flags = flags
        self.names = names
        self._lower = {n.lower(): i for i, n in enumerate(names)}
        self.data = data  # shape (points, variables)

    def __getitem__(self, name: str) -> np.ndarray:
        i = self._lower.get(name.lower())
        if i is None:
            raise KeyError(name)
        return self.data[:, i]

    def __contains__(self, name: str) -> bool:
        return name.lower() in self._lower

    def __repr__(self):
        return f"RawPlot({self.plotname!r}, {len(self.names)} vectors, {len(self.data)} points)"


def read_raw(path: str | Path) -> list[RawPlot]:
    buf = Path(path).read_bytes()
    pos = 0
    plots = []
    while pos < len(buf):
        # skip blank bytes between plots
        while pos < len(buf) and buf[pos : pos + 1] in (b"\n", b"\r", b" "):
            pos += 1
        if pos >= len(buf):
            break
        hdr = {}
        names: list[str] = []
        nvars = npts = None
        while True:
            end = buf.index(b"\n", pos)
            line = buf[pos:end].decode("latin-1")
            pos = end + 1
            key, _, val = line.partition(":")
            key = key.strip().lower()
            if key == "variables":
                if nvars is None:
                    raise ValueError(f"{path}: 'Variables:' before 'No. Variables:'")
                for _ in range(nvars):
                    end = buf.index(b"\n", pos)
                    parts = buf[pos:end].decode("latin-1").split()
                    pos = end + 1
                    names.append(parts[1])
                continue
            if key in ("binary", "values"):
                kind = key
                break
            hdr[key] = val.strip()
            if key == "no. variables":
                nvars = int(val)
            elif key == "no. points":
                npts = int(val)
        if nvars is None or npts is None:
            raise ValueError(f"{path}: malformed raw header")
        cplx = "complex" in hdr.get("flags", "").lower()
        if kind == "binary":
            width = 2 if cplx else 1
            count = npts * nvars * width
            arr = np.frombuffer(buf, dtype="<f8", count=count, offset=pos)
            pos += 8 * count
            arr = arr.reshape(npts, nvars * width)
            data = arr[:, 0::2] + 1j * arr[:, 1::2] if cplx else arr.copy()
        else:  # ASCII
            data = np.zeros((npts, nvars), dtype=complex if cplx else float)
            for p in range(npts):
                for v in range(nvars):
                    end = buf.index(b"\n", pos)
                    tok = buf[pos:end].decode().split()[-1]
                    pos = end + 1
                    if cplx:
                        re_, im_ = tok.split(",")
                        data[p, v] = complex(float(re_), float(im_))
                    else:
                        data[p, v] = float(tok)
        plots.append(RawPlot(hdr.get("title", ""), hdr.get("plotname", ""), hdr.get("flags", ""),
                             names, data))
    return plots

"""A NumPy reader of ngspice's binary raw files, several plots in one file (`set appendwrite`)."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np


class RawError(RuntimeError):
    pass


@dataclass
class Plot:
    title: str
    plotname: str
    names: list[str]
    data: np.ndarray  # shape (points, variables), float64 (real plots)

    def __getitem__(self, name: str) -> np.ndarray:
        try:
            return self.data[:, self.names.index(name.lower())]
        except ValueError:
            raise KeyError(f"{name} is not in the plot (has {self.names})") from None

    @property
    def time(self) -> np.ndarray:
        return self["time"]


def read_raw(path: str | Path) -> list[Plot]:
    """Every plot in the binary raw file, in order. Raises RawError on a short or garbled file."""
    buf = Path(path).read_bytes()
    plots, pos = [], 0
    while pos < len(buf):
        head = {}
        names: list[str] = []
        while True:
            nl = buf.find(b"\n", pos)
            if nl < 0:
                raise RawError(f"{path}: header cut short at byte {pos}")
            line = buf[pos:nl].decode("ascii", "replace")
            pos = nl + 1
            if line.startswith("Binary:"):
                break
            if line.startswith("Values:"):
                raise RawError(f"{path}: ASCII raw file; set filetype=binary")
            if line.startswith("Variables:"):
                try:
                    nvar = int(head["no. variables"])
                except (KeyError, ValueError):
                    raise RawError(f"{path}: variable list before a valid 'No. Variables' line") from None
                for _ in range(nvar):
                    nl = buf.find(b"\n", pos)
                    if nl < 0:
                        raise RawError(f"{path}: variable list cut short")
                    parts = buf[pos:nl].decode("ascii", "replace").split()
                    pos = nl + 1
                    if len(parts) < 3:
                        raise RawError(f"{path}: bad variable line {parts}")
                    names.append(parts[1].lower())
                continue
            if ":" in line:
                k, v = line.split(":", 1)
                head[k.strip().lower()] = v.strip()
        try:
            nvar, npts = int(head["no. variables"]), int(head["no. points"])
        except (KeyError, ValueError):
            raise RawError(f"{path}: header without variable or point count") from None
        if "complex" in head.get("flags", ""):
            raise RawError(f"{path}: complex plots are not read here")
        nbytes = 8 * nvar * npts
        if pos + nbytes > len(buf):
            raise RawError(f"{path}: plot {len(plots)} holds {(len(buf) - pos) // (8 * nvar)} of {npts} points")
        data = np.frombuffer(buf, dtype="<f8", count=nvar * npts, offset=pos).reshape(npts, nvar).copy()
        pos += nbytes
        if len(names) != nvar:
            raise RawError(f"{path}: {len(names)} names for {nvar} variables")
        plots.append(Plot(head.get("title", ""), head.get("plotname", ""), names, data))
        # appended plots follow directly; tolerate a trailing newline
        while pos < len(buf) and buf[pos:pos + 1] in (b"\n", b"\r"):
            pos += 1
    if not plots:
        raise RawError(f"{path}: no plot")
    return plots

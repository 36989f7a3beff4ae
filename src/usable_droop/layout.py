"""A cell's layout as the extraction reads it: the diffusion-length stress distances SA and SB of each
transistor, measured from the cell's .mag file at the devices Magic's extractor found (its .ext file).

Why: the combined sky130 models carry BSIM4's stress model (saref = sbref = 1.1 um in the bins the
roster uses; ku0 of opposite signs for the nfet and the pfet), and a device given no SA/SB is simulated
as if it had its reference distance on each side. The layouts have 0.26 to 0.7 um ("Facts about the kit
and the tools on this machine", "Why extracted netlists come out slower on the rising edge than the
kit's tables").

The definitions followed (BSIM4's layout-dependent stress model, as ngspice 45 implements it):
- SA and SB are the distances from the two edges of the gate to the edge of the diffusion (OD) along
  the channel, one on each side. The OD is every active layer: the transistor layers themselves, the
  source/drain diffusions and their contacts, and the substrate taps (a tap abutting a diffusion
  continues the same active region). A distance therefore runs through a neighbouring gate on a
  shared diffusion, as BSIM4's multi-finger form counts SA + i(SD + L) for the i-th finger.
- SA is the side of the smaller coordinate (left for a channel along x, bottom for one along y). BSIM4's
  stress term for one finger, 1/(SA + L/2) + 1/(SB + L/2), is the same with the two exchanged.
- A device whose diffusion edge is not the same along its width is cut into strips of constant
  distances, and BSIM4's form for irregular diffusion is applied:
  1/(SAeff + L/2) = sum_i (w_i / W) / (sa_i + L/2), and the same for SB.
- Each device is one finger (Magic writes no nf), so SD is not used and is not written.

Values are returned in um, the unit of the X lines' w and l, which ngspice scales by the models'
`.option scale=1.0u` (tests/test_layout.py checks what ngspice receives).
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

# sky130A's Magic technology: one lambda is 10 nm (its cifoutput `scalefactor 10 nanometers`); a .mag
# file's `magscale N D` makes its coordinates N/D lambda.
LAMBDA_UM = 0.010

# The transistor (gate) layers and the diffusion layers of sky130A's Magic technology, by the first
# name its `types` section gives each (the name Magic writes in a .mag file).
TRANSISTOR_LAYERS = frozenset({
    "nmos", "scnmos", "npd", "npass", "pmos", "scpmos", "scpmoshvt", "ppu", "nnmos", "mvnmos", "mvpmos",
    "mvnnmos", "mvnmosesd", "mvpmosesd", "pmoslvt", "pmosmvt", "pmoshvt", "nmoslvt", "nsonos"})
DIFFUSION_LAYERS = frozenset({
    "ndiff", "pdiff", "mvndiff", "mvpdiff", "ndiffc", "pdiffc", "mvndiffc", "mvpdiffc",
    "psubdiff", "nsubdiff", "mvpsubdiff", "mvnsubdiff", "psubdiffcont", "nsubdiffcont",
    "mvpsubdiffcont", "mvnsubdiffcont"})
OD_LAYERS = TRANSISTOR_LAYERS | DIFFUSION_LAYERS


class LayoutError(RuntimeError):
    pass


@dataclass(frozen=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    def contains(self, x: float, y: float) -> bool:
        return self.x0 <= x <= self.x1 and self.y0 <= y <= self.y1


@dataclass
class Mag:
    """A flat .mag file: its rectangles by layer and the size of its coordinate unit in um."""
    unit_um: float
    layers: dict[str, list[Rect]]


@dataclass(frozen=True)
class Device:
    """One transistor record of Magic's .ext file: where it is, its size (in the .mag's units), its
    nodes, and each of its two source/drain terminals as (node, area, perimeter) in the same units."""
    model: str
    x: int
    y: int
    l: int
    w: int
    bulk: str
    gate: str
    terminals: tuple[tuple[str, int, int], tuple[str, int, int]]


@dataclass(frozen=True)
class Stress:
    """SA and SB of one device, in um, with the strips they were averaged over (each (width, sa, sb) in um)."""
    sa: float
    sb: float
    strips: tuple[tuple[float, float, float], ...]


def read_mag(path: Path) -> Mag:
    """The rectangles of a flat .mag file, by layer. A non-Manhattan shape (`tri`) on an active layer,
    or a subcell (`use`), is refused: neither is measured here."""
    path = Path(path)
    unit = None
    layers: dict[str, list[Rect]] = {}
    layer = None
    for n, raw in enumerate(path.read_text(errors="replace").splitlines(), 1):
        tokens = raw.split()
        if not tokens:
            continue
        key = tokens[0]
        if key == "magscale":
            if len(tokens) != 3 or not all(t.isdigit() and int(t) > 0 for t in tokens[1:]):
                raise LayoutError(f"{path}:{n}: a magscale line that is not two positive integers: {raw!r}")
            unit = LAMBDA_UM * int(tokens[1]) / int(tokens[2])
        elif key == "<<":
            if len(tokens) != 3 or tokens[2] != ">>":
                raise LayoutError(f"{path}:{n}: a section line not of the form '<< name >>': {raw!r}")
            layer = tokens[1]
        elif key == "use":
            raise LayoutError(f"{path}:{n}: a subcell ({raw.strip()}); only a flat layout is measured")
        elif key == "rect" and layer is not None:
            try:
                x0, y0, x1, y1 = (int(t) for t in tokens[1:5])
            except ValueError:
                raise LayoutError(f"{path}:{n}: a rect line that is not four integers: {raw!r}") from None
            if len(tokens) != 5 or x1 <= x0 or y1 <= y0:
                raise LayoutError(f"{path}:{n}: a rect line that is not four integers of a non-empty box: {raw!r}")
            layers.setdefault(layer, []).append(Rect(x0, y0, x1, y1))
        elif key == "tri" and layer in OD_LAYERS:
            raise LayoutError(f"{path}:{n}: a non-Manhattan shape on {layer}; only rectangles are measured")
    if unit is None:
        # A .mag file without magscale is in lambda.
        unit = LAMBDA_UM
    return Mag(unit, layers)


_DEVICE = re.compile(r'^device\s+(\w+)\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(.*)$')
_QUOTED = re.compile(r'"([^"]*)"|(\S+)')


def read_ext_devices(path: Path) -> list[Device]:
    """The transistor records of a .ext file written by Magic 8.3 (format 5.2), in file order:
    `device msubckt MODEL x0 y0 x1 y1 l=L w=W "bulk" "gate" perim attrs "t1" len area,perim "t2" len area,perim`.
    A device record of another form is refused."""
    path = Path(path)
    out = []
    for n, raw in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not raw.startswith("device "):
            continue
        m = _DEVICE.match(raw)
        if not m or m.group(1) not in ("msubckt", "mosfet", "fet"):
            raise LayoutError(f"{path}:{n}: a device record not read here: {raw!r}")
        tokens, params = [], {}
        for t in _QUOTED.finditer(m.group(7)):
            if t.group(1) is None and "=" in t.group(2) and not tokens:
                k, v = t.group(2).split("=", 1)
                params[k] = v
            else:
                tokens.append(t.group(1) if t.group(1) is not None else t.group(2))
        try:
            l, w = int(params["l"]), int(params["w"])
            bulk, gate = tokens[0], tokens[1]
            t1 = (tokens[4], *_area_perim(tokens[6]))
            t2 = (tokens[7], *_area_perim(tokens[9]))
        except (KeyError, IndexError, ValueError):
            raise LayoutError(f"{path}:{n}: a device record not read here: {raw!r}") from None
        if len(tokens) != 10:
            raise LayoutError(f"{path}:{n}: a device record with {len(tokens) - 8} source/drain terminals "
                              f"(two are read here): {raw!r}")
        out.append(Device(m.group(2), int(m.group(3)), int(m.group(4)), l, w, bulk, gate, (t1, t2)))
    return out


def _area_perim(text: str) -> tuple[int, int]:
    a, p = text.split(",")
    return int(a), int(p)


# ---------------------------------------------------------------------------------------------------
# The measurement

def _covering(rects: list[Rect], x: float, y: float) -> list[Rect]:
    return [r for r in rects if r.contains(x, y)]


def _region(rects: list[Rect], seed: Rect) -> list[Rect]:
    """The rectangles of one layer connected to `seed` (touching along an edge of non-zero length)."""
    def touch(a: Rect, b: Rect) -> bool:
        ox = min(a.x1, b.x1) - max(a.x0, b.x0)
        oy = min(a.y1, b.y1) - max(a.y0, b.y0)
        return (ox >= 0 and oy >= 0) and (ox > 0 or oy > 0)
    out = [seed]
    todo = [seed]
    while todo:
        a = todo.pop()
        for b in rects:
            if b not in out and touch(a, b):
                out.append(b)
                todo.append(b)
    return out


def _intervals(rects: list[Rect], across: float, axis: str) -> list[tuple[int, int]]:
    """The merged intervals along `axis` ('x' or 'y') that `rects` cover on the line at `across` on the
    other axis."""
    if axis == "x":
        spans = sorted((r.x0, r.x1) for r in rects if r.y0 < across < r.y1)
    else:
        spans = sorted((r.y0, r.y1) for r in rects if r.x0 < across < r.x1)
    out: list[list[int]] = []
    for a, b in spans:
        if out and a <= out[-1][1]:
            out[-1][1] = max(out[-1][1], b)
        else:
            out.append([a, b])
    return [(a, b) for a, b in out]


def _strips(gate: list[Rect], od: list[Rect], axis: str, length: int
            ) -> list[tuple[int, int, int]] | None:
    """For a channel along `axis`: the gate cut into strips across it, each (width, sa, sb) in the .mag's
    units, or None when the gate is not a channel along `axis` of the given length with diffusion at
    both ends of every strip."""
    lo_hi = [(r.y0, r.y1) if axis == "x" else (r.x0, r.x1) for r in gate]
    lo, hi = min(a for a, _ in lo_hi), max(b for _, b in lo_hi)
    cuts = {lo, hi}
    for r in gate + od:
        for c in ((r.y0, r.y1) if axis == "x" else (r.x0, r.x1)):
            if lo < c < hi:
                cuts.add(c)
    cuts = sorted(cuts)
    out = []
    for a, b in zip(cuts, cuts[1:]):
        mid = (a + b) / 2
        g = _intervals(gate, mid, axis)
        if not g:
            continue
        if len(g) != 1 or g[0][1] - g[0][0] != length:
            return None
        g0, g1 = g[0]
        run = [(c, d) for c, d in _intervals(od, mid, axis) if c <= g0 and g1 <= d]
        if len(run) != 1:
            return None
        c, d = run[0]
        if g0 - c <= 0 or d - g1 <= 0:
            return None
        out.append((b - a, g0 - c, d - g1))
    return out


def measure(mag: Mag, device: Device) -> Stress:
    """SA and SB of one device of Magic's .ext file, measured in the layout `mag`."""
    px, py = device.x + 0.5, device.y + 0.5
    here = [(name, r) for name, rects in mag.layers.items() if name in TRANSISTOR_LAYERS
            for r in _covering(rects, px, py)]
    where = f"device {device.model} at ({device.x}, {device.y})"
    if len({name for name, _ in here}) != 1:
        raise LayoutError(f"{where}: {'no' if not here else 'more than one'} transistor layer there "
                          f"({', '.join(sorted({n for n, _ in here})) or 'none'})")
    name = here[0][0]
    gate = _region(mag.layers[name], here[0][1])
    od = [r for layer, rects in mag.layers.items() if layer in OD_LAYERS for r in rects]
    found = {axis: _strips(gate, od, axis, device.l) for axis in ("x", "y")}
    fits = [axis for axis, s in found.items() if s is not None and sum(w for w, _, _ in s) == device.w]
    if len(fits) != 1:
        raise LayoutError(f"{where}: the gate ({name}) is {'not' if not fits else 'both ways'} a channel of "
                          f"length {device.l} and width {device.w} with diffusion on both ends: SA/SB not measured")
    strips = []
    for w, sa, sb in found[fits[0]]:
        # neighbouring strips of the same distances are one strip
        if strips and strips[-1][1:] == (sa, sb):
            strips[-1] = (strips[-1][0] + w, sa, sb)
        else:
            strips.append((w, sa, sb))
    u = mag.unit_um
    half = device.l / 2
    inv_a = sum(w / device.w / (sa + half) for w, sa, _ in strips)
    inv_b = sum(w / device.w / (sb + half) for w, _, sb in strips)
    return Stress(sa=(1 / inv_a - half) * u, sb=(1 / inv_b - half) * u,
                  strips=tuple((w * u, sa * u, sb * u) for w, sa, sb in strips))


def stresses(mag_path: Path, ext_path: Path) -> list[tuple[Device, Stress]]:
    """Every transistor of the .ext file with its SA and SB, in the .ext file's order."""
    mag = read_mag(mag_path)
    devices = read_ext_devices(ext_path)
    if not devices:
        raise LayoutError(f"{ext_path}: no device record")
    return [(d, measure(mag, d)) for d in devices]

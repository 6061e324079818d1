"""Parsers of the tools' reports. Each returns what the report says or raises CheckError.

A missing, empty, truncated or unparsable report never reads as a pass or as zero.
"""
from __future__ import annotations

import json
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import CheckError


def _read(path: Path, what: str) -> str:
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{what}: report {path} is missing")
    text = path.read_text(encoding="utf-8", errors="replace")
    if not text.strip():
        raise CheckError(f"{what}: report {path} is empty")
    return text


# ---------------------------------------------------------------- Magic DRC
@dataclass
class DrcReport:
    cell: str
    style: str
    total: int
    rules: list[tuple[int, str]]
    subcells: int = 0

    @property
    def clean(self) -> bool:
        return self.total == 0 and not self.rules


DRC_STYLE = "drc(full)"


def parse_drc(path: Path, cell: str) -> DrcReport:
    """Report written by comparator/layout/drc_report.tcl: header, cell, subcells, style, rule
    lines, total, end.  The cell, subcell count and style are what Magic had loaded (the
    flattened copy, named as the block); the report must be of `cell`, flat (0 subcells), checked
    with the full deck drc(full)."""
    lines = [ln.rstrip("\n") for ln in _read(path, "DRC").splitlines()]
    if lines[0] != "ufcimlatch magic drc report":
        raise CheckError(f"DRC: {path} does not start with the report header")
    if lines[-1] != "end":
        raise CheckError(f"DRC: {path} has no end line (truncated)")
    got: dict[str, str] = {}
    total = None
    rules: list[tuple[int, str]] = []
    for ln in lines[1:-1]:
        if m := re.fullmatch(r"(cell|style|subcells) (\S+)", ln):
            if m.group(1) in got:
                raise CheckError(f"DRC: two {m.group(1)} lines in {path}")
            got[m.group(1)] = m.group(2)
        elif m := re.fullmatch(r"rule (\d+) (.+)", ln):
            rules.append((int(m.group(1)), m.group(2)))
        elif m := re.fullmatch(r"total (\d+)", ln):
            if total is not None:
                raise CheckError(f"DRC: two total lines in {path}")
            total = int(m.group(1))
        else:
            raise CheckError(f"DRC: unparsed line in {path}: {ln!r}")
    got_cell, style, sub = got.get("cell"), got.get("style"), got.get("subcells")
    if got_cell != cell:
        raise CheckError(f"DRC: report is for cell {got_cell!r}, expected {cell!r}")
    if sub is None or not sub.isdigit():
        raise CheckError(f"DRC: no subcell count in {path} (got {sub!r}): cannot tell the check was flat")
    if int(sub) != 0:
        raise CheckError(f"DRC: the checked cell {got_cell!r} has {sub} subcells: not the flattened copy")
    if style != DRC_STYLE:
        raise CheckError(f"DRC: Magic had style {style!r} loaded, the full deck {DRC_STYLE} is required")
    if total is None:
        raise CheckError(f"DRC: no total line in {path}")
    if total == 0 and rules:
        raise CheckError(f"DRC: total 0 but {len(rules)} rule lines in {path}: undecided")
    if total > 0 and not rules:
        raise CheckError(f"DRC: total {total} but no rule lines in {path}: undecided")
    return DrcReport(got_cell, style, total, rules, int(sub))


# ---------------------------------------------------------------- netgen LVS
@dataclass
class LvsReport:
    top: str
    final: str
    match: bool
    reasons: list[str] = field(default_factory=list)


def parse_netgen(report: Path, json_report: Path, top: str, cell: str | None = None) -> LvsReport:
    """Judge a netgen report (text and -json) for cell `top`.

    Pass only on "Final result: Circuits match uniquely." with no property errors, no failed
    pin matching, no bad nets or elements in any cell, and equal pin lists in the top cell.
    With `cell` (the block under a positional wrapper `top`) the block's own pair must have been
    compared too, with equal and non-zero device counts on both sides: a layout cell holding only
    ports (a black box) "matches" under a wrapper and must fail here.
    """
    text = _read(report, "LVS")
    finals = re.findall(r"^Final result: (.*)$", text, flags=re.M)
    if len(finals) != 1:
        raise CheckError(f"LVS: expected one 'Final result:' line in {report}, found {len(finals)}")
    final = finals[0].strip()
    reasons = []
    if final != "Circuits match uniquely.":
        reasons.append(f"final result: {final}")
    if "Property errors were found." in text:
        reasons.append("property errors were found")
    # Under a wrapper cell netgen can end with "Circuits match uniquely." and list the
    # subcell's property errors without the line above: read every form.
    if re.search(r"^The following cells had property errors:", text, flags=re.M):
        reasons.append("cells with property errors are listed")
    if re.search(r"match uniquely with property errors", text):
        reasons.append("a cell matched with property errors")
    if re.search(r"failed pin matching", text):
        reasons.append("pin matching failed")
    if "Netlists do not match" in text:
        reasons.append("netlists do not match")
    for m in re.finditer(r"^Circuit (\S+) contains no devices\.", text, flags=re.M):
        reasons.append(f"cell {m.group(1)} contains no devices (a black box)")
    try:
        cells = json.loads(_read(json_report, "LVS json"))
    except json.JSONDecodeError as e:
        raise CheckError(f"LVS: {json_report} is not valid JSON: {e}") from e
    if not isinstance(cells, list) or not cells:
        raise CheckError(f"LVS: {json_report} holds no cell results")
    seen_top = False
    seen_cell = False
    for c in cells:
        if isinstance(c, dict) and set(c) == {"pins"}:
            continue  # pin equation of a kit device class (placeholder cell): nothing to judge
        try:
            names = c["name"]
            for k in ("badnets", "badelements"):
                if c[k]:
                    reasons.append(f"{names[0]}: {k} {c[k]}")
            if c.get("properties"):
                reasons.append(f"{names[0]}: property errors {c['properties']}")
        except (KeyError, TypeError, IndexError) as e:
            raise CheckError(f"LVS: unparsed cell entry in {json_report}: {e}") from e
        if names == [top, top]:
            seen_top = True
            pins = c.get("pins")
            if not pins or len(pins) != 2 or pins[0] != pins[1]:
                reasons.append(f"{top}: pins differ {pins}")
        if cell is not None and names == [cell, cell]:
            seen_cell = True
            counts = _device_counts(c, json_report)
            if counts[0] != counts[1]:
                reasons.append(f"{cell}: device counts differ: layout {counts[0]}, schematic {counts[1]}")
            if not sum(counts[0].values()) or not sum(counts[1].values()):
                reasons.append(f"{cell}: no devices on one side (layout {sum(counts[0].values())}, "
                               f"schematic {sum(counts[1].values())}): a black box")
    if not seen_top:
        raise CheckError(f"LVS: cell {top} was not compared (no entry in {json_report})")
    if cell is not None and not seen_cell:
        # netgen compared the block only as a device class of the wrapper: one netlist has no
        # devices in it (seen with netgen 1.5.321 on a layout cell holding only its ports)
        reasons.append(f"{cell}: not compared as a circuit (no entry in {json_report.name}): "
                       f"a black box, no devices compared")
    return LvsReport(top, final, not reasons, reasons)


def _device_counts(c: dict, where: Path) -> tuple[dict, dict]:
    """{model: count} of each side of a netgen JSON cell entry."""
    dev = c.get("devices")
    try:
        if not isinstance(dev, list) or len(dev) != 2:
            raise TypeError("devices is not a pair")
        return tuple({str(m): int(n) for m, n in side} for side in dev)  # type: ignore[return-value]
    except (TypeError, ValueError) as e:
        raise CheckError(f"LVS: unparsed device counts of {c.get('name')} in {where}: {e}") from e


# ---------------------------------------------------------------- LEF
def parse_lef_size(path: Path, macro: str) -> tuple[float, float]:
    """SIZE w BY h of MACRO `macro` in a LEF file, in microns."""
    text = _read(path, "LEF")
    m = re.search(rf"^\s*MACRO\s+{re.escape(macro)}\s*$(.*?)^\s*END\s+{re.escape(macro)}\s*$",
                  text, flags=re.M | re.S)
    if not m:
        raise CheckError(f"LEF: no complete MACRO {macro} in {path}")
    sizes = re.findall(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", m.group(1), flags=re.M)
    if len(sizes) != 1:
        raise CheckError(f"LEF: expected one SIZE line in MACRO {macro}, found {len(sizes)}")
    try:
        w, h = float(sizes[0][0]), float(sizes[0][1])
    except ValueError as e:
        raise CheckError(f"LEF: unparsed SIZE {sizes[0]} in {path}") from e
    if not (w > 0 and h > 0):
        raise CheckError(f"LEF: non-positive SIZE {w} x {h} in {path}")
    return w, h


# Routing layers of sky130A for the pin-access check, in µm, from the kit's standard-cell
# technology LEF (sky130_fd_sc_hd, nom): minimum width and spacing (rules li.1/li.3, m1.1/m1.2,
# m2.1/m2.2, m3.1/m3.2, m4.1/m4.2, m5.1/m5.2), the layer above, and the footprint of the
# smallest default via up to it (both metal pads of L1M1_PR, M1M2_PR_M, M2M3_PR, M3M4_PR; for
# met4 the met5 minimum width 1.60 is larger than M4M5_PR's met5 pad of 1.42).
LEF_ROUTING = {
    # layer: (min width, min spacing, layer above, via footprint w x h)
    "li1": (0.17, 0.17, "met1", (0.29, 0.23)),
    "met1": (0.14, 0.14, "met2", (0.32, 0.26)),
    "met2": (0.14, 0.14, "met3", (0.33, 0.37)),
    "met3": (0.30, 0.30, "met4", (0.38, 0.33)),
    "met4": (0.30, 0.30, "met5", (1.60, 1.60)),
    "met5": (1.60, 1.60, None, None),
}

Rect = tuple[int, int, int, int]  # x1 y1 x2 y2 in nm


@dataclass
class LefMacro:
    name: str
    origin: tuple[float, float]
    size: tuple[float, float]
    pins: dict[str, list[tuple[str, Rect]]]  # pin -> [(layer, rect nm)]
    obs: list[tuple[str, Rect]]

    @property
    def boundary(self) -> Rect:
        """The macro's box in the coordinates of its geometry (nm): lower left at -ORIGIN."""
        x1, y1 = -_nm(self.origin[0]), -_nm(self.origin[1])
        return (x1, y1, x1 + _nm(self.size[0]), y1 + _nm(self.size[1]))


def _nm(v: float) -> int:
    return int(round(v * 1000))


def parse_lef_macro(path: Path, macro: str) -> LefMacro:
    """ORIGIN, SIZE, pin shapes and obstructions of MACRO `macro` (RECT geometry only: a
    POLYGON, PATH, VIA or any other geometry statement raises, as it would go unchecked)."""
    text = _read(path, "LEF")
    w, h = parse_lef_size(path, macro)
    m = re.search(rf"^\s*MACRO\s+{re.escape(macro)}\s*$(.*?)^\s*END\s+{re.escape(macro)}\s*$",
                  text, flags=re.M | re.S)
    assert m  # parse_lef_size found it
    origin = (0.0, 0.0)  # the LEF default
    pins: dict[str, list[tuple[str, Rect]]] = {}
    obs: list[tuple[str, Rect]] = []
    state, pin, layer = "macro", None, None
    for n, raw in enumerate(m.group(1).splitlines(), 1):
        ln = raw.split("#", 1)[0].strip()
        if not ln:
            continue
        tok = ln.replace(";", " ; ").split()
        where = f"{path}: MACRO {macro} line {n}: {ln!r}"
        if state == "macro":
            if tok[0] == "PIN" and len(tok) == 2:
                pin = tok[1]
                if pin in pins:
                    raise CheckError(f"LEF: pin {pin} defined twice ({where})")
                pins[pin] = []
                state = "pin"
            elif tok == ["OBS"]:
                state, layer = "obs", None
            elif tok[0] == "ORIGIN":
                try:
                    origin = (float(tok[1]), float(tok[2]))
                except (IndexError, ValueError) as e:
                    raise CheckError(f"LEF: unparsed ORIGIN ({where})") from e
            elif tok[-1] == ";":
                continue  # CLASS, FOREIGN, SIZE, SYMMETRY, SITE, PROPERTY
            else:
                raise CheckError(f"LEF: unparsed line ({where})")
        elif state == "pin":
            if tok == ["PORT"]:
                state, layer = "port", None
            elif tok == ["END", pin]:
                state = "macro"
            elif tok[-1] == ";":
                continue  # DIRECTION, USE, SHAPE, ANTENNA...
            else:
                raise CheckError(f"LEF: unparsed line in pin {pin} ({where})")
        else:  # port or obs geometry
            if tok == ["END"]:
                state = "pin" if state == "port" else "macro"
            elif tok[0] == "LAYER" and tok[-1] == ";":
                layer = tok[1]
            elif tok[0] == "RECT" and tok[-1] == ";":
                nums = tok[1:-1]
                if nums[:1] == ["MASK"]:
                    nums = nums[2:]
                try:
                    x1, y1, x2, y2 = (_nm(float(v)) for v in nums)
                except ValueError as e:
                    raise CheckError(f"LEF: unparsed RECT ({where})") from e
                if layer is None:
                    raise CheckError(f"LEF: RECT before any LAYER ({where})")
                r = (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
                (pins[pin] if state == "port" else obs).append((layer, r))
            elif tok[0] in ("WIDTH", "CLASS") and tok[-1] == ";":
                continue
            else:
                raise CheckError(f"LEF: geometry this check does not read ({where})")
    if state != "macro":
        raise CheckError(f"LEF: MACRO {macro} in {path} ends inside a {state} block")
    return LefMacro(macro, origin, (w, h), pins, obs)


def _overlap(a: Rect, b: Rect) -> bool:
    """Interiors intersect (touching edges do not count)."""
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def _grow(r: Rect, d: int) -> Rect:
    return (r[0] - d, r[1] - d, r[2] + d, r[3] + d)


def _covered(r: Rect, region: list[Rect]) -> bool:
    """`r` lies wholly inside the union of `region`."""
    xs = sorted({r[0], r[2]} | {v for q in region for v in (q[0], q[2]) if r[0] < v < r[2]})
    ys = sorted({r[1], r[3]} | {v for q in region for v in (q[1], q[3]) if r[1] < v < r[3]})
    for xa, xb in zip(xs, xs[1:]):
        for ya, yb in zip(ys, ys[1:]):
            mx, my = (xa + xb) / 2, (ya + yb) / 2
            if not any(q[0] <= mx <= q[2] and q[1] <= my <= q[3] for q in region):
                return False
    return True


def _fits(w: int, h: int, region: list[Rect], blocks: list[Rect]) -> bool:
    """A w x h box (either orientation) inside the union of `region`, overlapping no block.
    A box that fits can slide left and down until it meets a region edge or a block, so the
    candidate corners are those edges."""
    xs = {q[0] for q in region} | {b[2] for b in blocks}
    ys = {q[1] for q in region} | {b[3] for b in blocks}
    for bw, bh in {(w, h), (h, w)}:
        for x in xs:
            for y in ys:
                box = (x, y, x + bw, y + bh)
                if not any(_overlap(box, b) for b in blocks) and _covered(box, region):
                    return True
    return False


def _boundary_run(shapes: list[Rect], blocks: list[Rect], bnd: Rect) -> tuple[int, int]:
    """Longest stretch (nm) of the pin shapes along any side of the boundary `bnd` not covered by
    a same-layer block, and the shortest distance (nm) from a shape to the boundary."""
    best = 0
    gap = min(min(r[0] - bnd[0], r[1] - bnd[1], bnd[2] - r[2], bnd[3] - r[3]) for r in shapes)
    sides = (  # (is the shape on this side, the side's extent along it as (lo, hi) of a rect)
        (lambda q: q[0] <= bnd[0] < q[2], (1, 3)),  # left
        (lambda q: q[0] < bnd[2] <= q[2], (1, 3)),  # right
        (lambda q: q[1] <= bnd[1] < q[3], (0, 2)),  # bottom
        (lambda q: q[1] < bnd[3] <= q[3], (0, 2)),  # top
    )
    for on_side, (lo_i, hi_i) in sides:
        ivs = sorted((q[lo_i], q[hi_i]) for q in shapes if on_side(q))
        cuts = [(q[lo_i], q[hi_i]) for q in blocks if on_side(q)]
        # merge the pin's intervals, then remove the blocked ones
        merged: list[list[int]] = []
        for a, b in ivs:
            if merged and a <= merged[-1][1]:
                merged[-1][1] = max(merged[-1][1], b)
            else:
                merged.append([a, b])
        for a, b in merged:
            pts = sorted({a, b} | {c for cut in cuts for c in cut if a < c < b})
            run = 0
            for p0, p1 in zip(pts, pts[1:]):
                mid = (p0 + p1) / 2
                if any(c0 < mid < c1 for c0, c1 in cuts):
                    run = 0
                else:
                    run += p1 - p0
                    best = max(best, run)
    return best, gap


def lef_pin_access(path: Path, macro: str) -> dict[str, str]:
    """Pins of MACRO `macro` a router cannot reach, each with the reason; {} when all can.

    A pin is reachable when one of its shapes on a routing layer (LEF_ROUTING)
    * reaches the macro boundary (ORIGIN, SIZE) over at least that layer's minimum width not
      covered by an obstruction or another pin on that layer, or
    * holds, inside the pin's shapes on that layer and clear of that layer's obstructions and
      other pins, the footprint of the default via up to the layer above (LEF_ROUTING), kept the
      above layer's minimum spacing away from the obstructions and other pins on that layer.
    """
    mac = parse_lef_macro(path, macro)
    if not mac.pins:
        raise CheckError(f"LEF: MACRO {macro} in {path} has no pins")
    bnd = mac.boundary
    bad: dict[str, str] = {}
    for pin, shapes in mac.pins.items():
        others = [(ly, r) for p, s in mac.pins.items() if p != pin for ly, r in s] + mac.obs
        why = []
        ok = False
        layers = [ly for ly in LEF_ROUTING if any(l2 == ly for l2, _ in shapes)]
        if not layers:
            bad[pin] = "no shape on a routing layer " + ("(no shapes at all)" if not shapes else
                                                         f"(layers {sorted({ly for ly, _ in shapes})})")
            continue
        for ly in layers:
            width, _sp, above, via = LEF_ROUTING[ly]
            own = [r for l2, r in shapes if l2 == ly]
            same = [r for l2, r in others if l2 == ly]
            run, gap = _boundary_run(own, same, bnd)
            if run >= _nm(width):
                ok = True
                break
            why.append(f"{ly} reaches the boundary over {run / 1000:.3f} µm (minimum width {width:.2f}; "
                       f"nearest shape {gap / 1000:.3f} µm from it)")
            if above is None:
                continue
            sp_above = _nm(LEF_ROUTING[above][1])
            up = [_grow(r, sp_above) for l2, r in others if l2 == above]
            if _fits(_nm(via[0]), _nm(via[1]), own, same + up):
                ok = True
                break
            why.append(f"no {via[0]:.2f} x {via[1]:.2f} µm via footprint on the {ly} shapes clear of the "
                       f"{above} obstructions and other pins grown by the {above} spacing "
                       f"{LEF_ROUTING[above][1]:.2f} µm")
        if not ok:
            bad[pin] = "; ".join(why)
    return bad


def gds_bbox_um(path: Path, cell: str) -> tuple[float, float]:
    """Width and height of `cell` in a GDS file, read with KLayout's database (an independent
    reading of the layout's extent, to hold against the LEF)."""
    try:
        import klayout.db as kdb
    except ImportError as e:  # a check that can't run fails
        raise CheckError("the klayout Python module is missing") from e
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"GDS {path} is missing")
    if path.stat().st_size == 0:
        raise CheckError(f"GDS {path} is empty")
    ly = kdb.Layout()
    try:
        ly.read(str(path))
    except RuntimeError as e:  # KLayout's reader error on a garbled or truncated file
        raise CheckError(f"GDS {path} could not be read: {e}") from e
    c = ly.cell(cell)
    if c is None:
        raise CheckError(f"GDS {path} has no cell {cell}")
    b = c.dbbox()
    if b.empty():
        raise CheckError(f"GDS cell {cell} is empty")
    return b.width(), b.height()


# ---------------------------------------------------------------- extracted netlist
@dataclass
class Device:
    name: str
    model: str
    nets: tuple[str, ...]  # d g s b for a MOSFET
    w: float | None  # µm, this line's total width (w × m); None when the line gives no w
    l: float | None  # µm
    nf: int = 1


@dataclass
class Netlist:
    cell: str
    ports: list[str]
    devices: list[Device]
    caps: list[tuple[str, str, float]]  # (net, net, farads)
    resistors: int = 0

    def net_cap(self) -> dict[str, float]:
        """Parasitic capacitance (F) on each net: the sum of every capacitor that touches it."""
        out: dict[str, float] = {}
        for a, b, c in self.caps:
            for n in {a, b}:
                out[n] = out.get(n, 0.0) + c
        return out

    def net_cap_count(self) -> dict[str, int]:
        """Number of non-zero capacitors on each net."""
        out: dict[str, int] = {}
        for a, b, c in self.caps:
            if c > 0:
                for n in {a, b}:
                    out[n] = out.get(n, 0) + 1
        return out

    def merged(self) -> dict[str, tuple[int, float]]:
        """{model: (device count, total W in µm)} after merging parallel devices as netgen does:
        MOSFETs of one model and L whose gate, bulk and drain/source pair (either order) are the
        same nets are one device (fingers drawn as separate transistors merge)."""
        groups: dict[tuple, float] = {}
        for d in self.devices:
            if len(d.nets) == 4:
                dr, g, s, b = d.nets
                key = (d.model, g, b, frozenset((dr, s)), d.l)
            else:
                key = (d.model, d.name)
            groups[key] = groups.get(key, 0.0) + (d.w or 0.0)
        out: dict[str, tuple[int, float]] = {}
        for key, w in groups.items():
            n, tw = out.get(key[0], (0, 0.0))
            out[key[0]] = (n + 1, tw + w)
        return out


_SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
                "p": 1e-12, "f": 1e-15, "a": 1e-18}


def _spice_number(text: str) -> tuple[float, bool]:
    """(value, had a scale suffix) of a SPICE number such as 0.17049f, 1, 2.5u."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-zA-Z]*", text.strip(),
                     flags=re.I)
    if not m:
        raise ValueError(f"not a number: {text!r}")
    v = float(m.group(1))
    suffix = (m.group(2) or "").lower()
    return (v * _SPICE_SCALE[suffix], True) if suffix else (v, False)


def _tokens(line: str) -> list[str]:
    """Split a netlist line at blanks, keeping quoted expressions (ad='a * b') whole."""
    return re.findall(r"""(?:[^\s'"]+|'[^']*'|"[^"]*")+""", line)


def parse_extracted(path: Path, cell: str) -> Netlist:
    """Read the `.subckt cell` of a SPICE netlist: Magic's ext2spice output (the .pex.spice with
    X devices and C lines) or the schematic export. Continuation lines (+) are joined and a `$`
    comment is dropped. Inside the cell only X (devices), C and R lines are allowed; W and L are
    in µm (a number with a scale suffix is converted). Raises CheckError on a missing, empty,
    garbled (an unparsed line or value) or truncated (no .ends) file, or one without the cell."""
    text = _read(path, "extracted netlist")
    logical: list[tuple[int, str]] = []
    for n, raw in enumerate(text.splitlines(), start=1):
        ln = raw.split("$", 1)[0].rstrip()
        if not ln.strip() or ln.lstrip().startswith("*"):
            continue
        if ln.lstrip().startswith("+"):
            if not logical:
                raise CheckError(f"extracted netlist: {path} line {n}: continuation with nothing to continue")
            logical[-1] = (logical[-1][0], logical[-1][1] + " " + ln.lstrip()[1:])
        else:
            logical.append((n, ln.strip()))
    nl: Netlist | None = None
    depth_other = 0
    ended = False
    for n, ln in logical:
        tok = _tokens(ln)
        head = tok[0].lower()
        where = f"extracted netlist: {path} line {n}"
        if head == ".subckt":
            if nl is not None and not ended:
                raise CheckError(f"{where}: .subckt inside .subckt {cell} (its .ends is missing)")
            if len(tok) < 2:
                raise CheckError(f"{where}: .subckt without a name")
            if tok[1] == cell:
                if nl is not None:
                    raise CheckError(f"{where}: a second .subckt {cell}")
                nl = Netlist(cell, tok[2:], [], [])
                ended = False
            else:
                depth_other += 1
            continue
        if head == ".ends":
            if depth_other:
                depth_other -= 1
            elif nl is not None and not ended:
                ended = True
            else:
                raise CheckError(f"{where}: .ends without its .subckt")
            continue
        if depth_other or nl is None or ended:
            if head in (".end", ".option", ".options", ".param", ".include", ".lib") or depth_other:
                continue  # outside the cell: not this parser's business
            raise CheckError(f"{where}: unparsed line outside .subckt {cell}: {ln!r}")
        kind = head[0]
        try:
            if kind == "x":
                params = {}
                pos = []
                for t in tok[1:]:
                    if "=" in t:
                        k, v = t.split("=", 1)
                        params[k.lower()] = v
                    elif params:
                        raise ValueError(f"net or model {t!r} after the parameters")
                    else:
                        pos.append(t)
                if len(pos) < 2:
                    raise ValueError("a device needs nets and a model")
                model, nets = pos[-1], tuple(pos[:-1])
                if "fet" in model and len(nets) != 4:
                    raise ValueError(f"MOSFET {model} with {len(nets)} nets, expected 4 (d g s b)")

                def um(key):
                    if key not in params:
                        return None
                    v, scaled = _spice_number(params[key])
                    return v / 1e-6 if scaled else v

                def whole(key):
                    if key not in params:
                        return 1
                    v, _ = _spice_number(params[key])
                    if v != int(v) or v < 1:
                        raise ValueError(f"{key}={params[key]} is not a whole number ≥ 1")
                    return int(v)
                w, l = um("w"), um("l")
                if "fet" in model and (w is None or l is None or w <= 0 or l <= 0):
                    raise ValueError(f"MOSFET without a positive w and l ({params.get('w')}, {params.get('l')})")
                m = whole("m")
                nl.devices.append(Device(tok[0], model, nets, None if w is None else w * m, l, whole("nf")))
            elif kind == "c":
                if len(tok) != 4:
                    raise ValueError(f"a capacitor line has {len(tok)} fields, expected 4 (name net net value)")
                c, _ = _spice_number(tok[3])
                if c < 0:
                    raise ValueError(f"negative capacitance {tok[3]}")
                nl.caps.append((tok[1], tok[2], c))
            elif kind == "r":
                if len(tok) < 4:
                    raise ValueError("a resistor line needs name, two nets and a value")
                _spice_number(tok[3])
                nl.resistors += 1
            else:
                raise ValueError("not a device, capacitor or resistor line")
        except ValueError as e:
            raise CheckError(f"{where}: garbled: {e}: {ln[:120]!r}") from e
    if nl is None:
        raise CheckError(f"extracted netlist: {path} has no .subckt {cell}")
    if not ended:
        raise CheckError(f"extracted netlist: {path} has no .ends for {cell} (truncated)")
    return nl

"""Read the specification: binding rows, their limits and conditions, and every item to build.

The specification is the only source of limits. It is read from ../shared/spec/specification.md
beside the checkout when that exists, else from spec/specification.md in the repository, a copy
made unchanged by `cp` (tests/test_spec.py fails when both exist and differ). Any line that the
parser expects and does not find raises SpecError: a changed specification must change this
code, never drop a row silently.
"""
from __future__ import annotations

import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import REPO, CheckError


class SpecError(CheckError):
    pass


def locate(explicit: str | os.PathLike | None = None) -> Path:
    """Path of the specification to read: argument, $UFCIMLATCH_SPEC, shared/, repository copy."""
    for cand in (explicit, os.environ.get("UFCIMLATCH_SPEC")):
        if cand:
            p = Path(cand)
            if not p.is_file():
                raise SpecError(f"specification not found at {p}")
            return p
    shared = REPO.parent / "shared" / "spec" / "specification.md"
    if shared.is_file():
        return shared
    copy = REPO / "spec" / "specification.md"
    if copy.is_file():
        return copy
    raise SpecError(f"specification not found at {shared} nor {copy}")


# Unit scale to SI.
UNITS = {
    "V": 1.0, "mV": 1e-3, "µV": 1e-6, "uV": 1e-6,
    "s": 1.0, "ns": 1e-9, "ps": 1e-12,
    "J": 1.0, "pJ": 1e-12, "fJ": 1e-15,
    "µm²": 1.0, "um2": 1.0, "um^2": 1.0,
    "LSB": 1.0,
}

# Key of each binding row, found by a word of its text. A row whose text matches none of these
# still appears (keyed by its own text) and so is listed as not built.
ROW_KEYS = [
    ("offset", re.compile(r"\boffset\b")),
    ("noise", re.compile(r"\bnoise\b")),
    ("delay", re.compile(r"\bdelay\b")),
    ("energy", re.compile(r"\benergy\b")),
    ("kickback", re.compile(r"\bkickback\b")),
    ("area", re.compile(r"\barea\b")),
]

# Rows that do not depend on corner or temperature: judged once per kit, on the layout.
LAYOUT_ROWS = {"area"}


@dataclass(frozen=True)
class Row:
    key: str
    text: str
    op: str  # "<=" or ">="
    value: float  # in the unit below
    unit: str
    binding: bool

    @property
    def limit_si(self) -> float:
        return self.value * UNITS[self.unit]

    def holds(self, measured_si: float) -> bool:
        """True when a measured value (SI units) meets this row's limit (limit included)."""
        if measured_si is None or measured_si != measured_si:  # None or NaN
            raise SpecError(f"row {self.key}: no value to judge")
        lim = self.limit_si
        # Compare in the row's own unit, rounded to 1e-9 of a unit, so that a value printed
        # at the limit (3 ns read back as 3.0000000000000004e-09) is at the limit.
        m = round(measured_si / UNITS[self.unit], 9)
        if self.op == "<=":
            return m <= round(lim / UNITS[self.unit], 9)
        if self.op == ">=":
            return m >= round(lim / UNITS[self.unit], 9)
        raise SpecError(f"row {self.key}: unknown relation {self.op}")


@dataclass(frozen=True)
class KitSpec:
    short: str  # as the specification names it, e.g. SKY130
    kit: str  # folder under $PDK_ROOT
    supply: float  # volts: the low supply the rows are measured at
    devices: tuple[str, ...]


@dataclass(frozen=True)
class Item:
    """Something the specification asks to be built: a bench, view, block, cell, check or fault."""
    section: str
    text: str

    @property
    def ident(self) -> str:
        return f"{self.section}: {self.text}"


@dataclass
class Spec:
    path: Path
    kits: list[KitSpec]
    corners: list[str]
    temperatures: list[float]
    rows: list[Row]
    items: list[Item] = field(default_factory=list)

    def row(self, key: str) -> Row:
        for r in self.rows:
            if r.key == key:
                return r
        raise SpecError(f"no binding row {key!r} in {self.path}")

    def kit(self, kit: str) -> KitSpec:
        for k in self.kits:
            if k.kit == kit:
                return k
        raise SpecError(f"the specification names no kit {kit!r}")


KIT_FOLDERS = {"SKY130": "sky130A", "SG13G2": "ihp-sg13g2"}

ROW_RE = re.compile(r"^(?P<text>.*?)\s*(?P<op>≤|≥)\s*(?P<value>[0-9]+(?:\.[0-9]+)?)\s*(?P<unit>[^\s,]+)(?P<rest>.*)$")


def _bullets(lines: list[str], start: int) -> list[tuple[int, str]]:
    """Bullet lines (indent, text) following line `start` up to the first blank line."""
    out = []
    for ln in lines[start + 1:]:
        if not ln.strip():
            break
        m = re.match(r"^(\s*)- (.*)$", ln)
        if not m:
            raise SpecError(f"unparsed line in a list: {ln!r}")
        out.append((len(m.group(1)), m.group(2).strip()))
    if not out:
        raise SpecError(f"empty list after line {start + 1}")
    return out


def _find(lines: list[str], pattern: str) -> int:
    rx = re.compile(pattern)
    hits = [i for i, ln in enumerate(lines) if rx.search(ln)]
    if len(hits) != 1:
        raise SpecError(f"expected one line matching {pattern!r}, found {len(hits)}")
    return hits[0]


def _number(s: str) -> float:
    return float(s.replace("−", "-").replace("–", "-"))


def parse(path: str | os.PathLike | None = None) -> Spec:
    p = locate(path)
    text = p.read_text(encoding="utf-8")
    lines = text.splitlines()

    # Kits: "- SKY130 at 1.2 V: nfet..., with ..." under "Central block".
    kits = []
    i = _find(lines, r"^Central block:")
    for _, b in _bullets(lines, i):
        m = re.match(r"^(\S+) at ([0-9.]+) V: (.*)$", b)
        if not m:
            raise SpecError(f"unparsed kit line: {b!r}")
        short = m.group(1)
        if short not in KIT_FOLDERS:
            raise SpecError(f"kit {short!r} of the specification has no folder mapping")
        devs = tuple(re.findall(r"\b(?:nfet|pfet)_\w+|\bsg13_\w+", m.group(3)))
        kits.append(KitSpec(short, KIT_FOLDERS[short], float(m.group(2)), devs))

    # Binding rows and their conditions.
    i = _find(lines, r"^Binding rows\.")
    head = lines[i]
    m = re.search(r", at ((?:[a-z]{2}, )*[a-z]{2}) and ([a-z]{2}), at ((?:[−\-0-9]+, )*[−\-0-9]+) and ([−\-0-9]+) °C:", head)
    if not m:
        raise SpecError(f"unparsed conditions line: {head!r}")
    corners = [c.strip() for c in m.group(1).split(",")] + [m.group(2)]
    temps = [_number(t.strip()) for t in m.group(3).split(",")] + [_number(m.group(4))]
    if "low supply" not in head:
        raise SpecError(f"conditions line no longer names the low supply: {head!r}")
    rows = []
    for _, b in _bullets(lines, i):
        rm = ROW_RE.match(b)
        if not rm:
            raise SpecError(f"unparsed binding row: {b!r}")
        unit = rm.group("unit")
        if unit not in UNITS:
            raise SpecError(f"unknown unit {unit!r} in row {b!r}")
        key = next((k for k, rx in ROW_KEYS if rx.search(rm.group("text"))), None)
        if key is None:
            key = re.sub(r"\W+", "_", rm.group("text")).strip("_").lower()
        rows.append(Row(key, b, "<=" if rm.group("op") == "≤" else ">=",
                        float(rm.group("value")), unit, True))
    if len({r.key for r in rows}) != len(rows):
        raise SpecError("two binding rows share a key")

    # Items to build: milestone bullets (nested benches flattened), faults, next release.
    items: list[Item] = []
    for pat, sec in ((r"^Milestone 1:", "Milestone 1"), (r"^Milestone 2:", "Milestone 2"),
                     (r"^Milestone 3:", "Milestone 3"), (r"^Faults, ", "Faults"),
                     (r"^Next release:", "Next release")):
        j = _find(lines, pat)
        parent = ""
        for ind, b in _bullets(lines, j):
            if ind == 0:
                parent = b.rstrip(":")
                if b.endswith(":"):
                    continue  # a heading bullet ("Benches:"): its children are the items
                items.append(Item(sec, b))
            else:
                items.append(Item(sec, f"{parent}: {b}"))

    # The CI paragraph's own faults and damaged copies.
    j = _find(lines, r"^CI must run this check")
    para = lines[j]
    fm = re.search(r"CI also plants faults \(([^)]*)\)", para)
    dm = re.search(r"damages a copy in two more ways, and LVS alone must fail each: ([^.]*)\.", para)
    mm = re.search(r"memories also pass (a transistor-level [^;.]*)", para)
    if not (fm and dm and mm):
        raise SpecError("CI paragraph: planted faults, damaged copies or memory pattern test not found")
    for f in re.split(r",\s*", fm.group(1)):
        items.append(Item("CI planted fault", f.strip()))
    for f in re.split(r",?\s*and\s+|,\s*", dm.group(1)):
        if f.strip():
            items.append(Item("CI damaged copy", f.strip()))
    items.append(Item("CI memory test", mm.group(1).strip()))

    return Spec(p, kits, corners, temps, rows, items)

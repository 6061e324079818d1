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
    """Path of the specification to read: an explicit argument (tests of a changed text), else
    ../shared beside the checkout, else the repository's unchanged copy. No environment variable
    can put another specification in place of these; every results file records which one it
    was judged against (ufcimlatch.provenance), and the unmet list refuses any other."""
    if explicit:
        p = Path(explicit)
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

# A row's own conditions, read from its text: the phrase, the bench condition it sets (as the
# datasheets name them) and the unit scale of the number. "at 5 mV input" sets |vid| = 5 mV;
# "at 50 MHz" the clock frequency; "onto a 1 pF input node" the input node's capacitance; "from a
# 40-sample ... Monte Carlo" the Monte Carlo's sample count (condition `samples`).
# A figure is judged against a row only where the bench ran at these values.
ROW_CONDITIONS = [
    (re.compile(r"\bat ([0-9]+(?:\.[0-9]+)?) (mV|V) input\b"), "vid", {"mV": 1e-3, "V": 1.0}),
    (re.compile(r"\bat ([0-9]+(?:\.[0-9]+)?) (kHz|MHz|GHz)\b"), "fclk", {"kHz": 1e3, "MHz": 1e6, "GHz": 1e9}),
    (re.compile(r"\bonto an? ([0-9]+(?:\.[0-9]+)?) (fF|pF|nF) input node\b"), "cin",
     {"fF": 1e-15, "pF": 1e-12, "nF": 1e-9}),
    (re.compile(r"\bfrom an? ([0-9]+)-(sample)\b"), "samples", {"sample": 1.0}),
]

# The SI unit of each row unit (records hold SI values).
SI_UNIT = {"V": "V", "mV": "V", "µV": "V", "uV": "V", "s": "s", "ns": "s", "ps": "s",
           "J": "J", "pJ": "J", "fJ": "J", "µm²": "µm²", "um2": "µm²", "um^2": "µm²", "LSB": "LSB"}


@dataclass(frozen=True)
class Row:
    key: str
    text: str
    op: str  # "<=" or ">="
    value: float  # in the unit below
    unit: str
    binding: bool
    # The row's own bench conditions from its text ((name, SI value), see ROW_CONDITIONS).
    conditions: tuple = ()

    @property
    def si_unit(self) -> str:
        return SI_UNIT[self.unit]

    @property
    def limit_text(self) -> str:
        """The limit as results and datasheets print it, e.g. '≤ 3 ns'."""
        return f"{'≤' if self.op == '<=' else '≥'} {self.value:g} {self.unit}"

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
    min_l_um: float | None = None  # "with L ≥ x µm", where the specification gives one


# The blocks of the design, each found by a phrase of the specification (a changed text raises),
# and whether it has a layout (DRC, LVS, extraction and the layout faults apply to it).
BLOCKS = (
    ("comparator", r"^Central block: a StrongARM-type latch comparator", True),
    ("bitcell8t", r"^- 16 of the project's own 8T cells", True),
    ("column", r"^- Charge-domain multiply-accumulate on ", True),
    ("sar", r"^- 4-bit SAR read-out that uses the comparator", True),
    ("sar_logic", r"^- Sequencer and SAR logic written in Verilog", False),
)
LAYOUT_BLOCKS = tuple(b for b, _, lay in BLOCKS if lay)
ALL = "*"  # an item of the whole project, not of one kit or block


@dataclass(frozen=True)
class Item:
    """Something the specification asks to be built: a bench, view, block, cell, check or fault,
    for one kit and one block (ALL where it belongs to the whole project)."""
    section: str
    text: str
    kit: str = ALL
    block: str = ALL

    @property
    def ident(self) -> str:
        return f"{self.kit}/{self.block}: {self.section}: {self.text}"


@dataclass
class Spec:
    path: Path
    kits: list[KitSpec]
    corners: list[str]
    temperatures: list[float]
    rows: list[Row]
    items: list[Item] = field(default_factory=list)
    stretch: list[Item] = field(default_factory=list)  # measured and printed; they gate nothing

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

    def item(self, ident: str) -> Item:
        for i in self.items:
            if i.ident == ident:
                return i
        raise SpecError(f"the specification has no item {ident!r}")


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
    try:
        text = p.read_bytes().decode("utf-8")
    except UnicodeDecodeError as e:
        raise SpecError(f"specification {p} is not UTF-8 text (byte {e.start}: {e.reason})") from e
    except OSError as e:
        raise SpecError(f"specification {p} cannot be read: {e}") from e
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
        if not devs:
            raise SpecError(f"kit line names no device: {b!r}")
        lm = re.search(r"L ≥ ([0-9.]+) µm", m.group(3))
        kits.append(KitSpec(short, KIT_FOLDERS[short], float(m.group(2)), devs,
                            float(lm.group(1)) if lm else None))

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
        conds = []
        for rx, name, scale in ROW_CONDITIONS:
            for cm in rx.finditer(b):
                conds.append((name, float(cm.group(1)) * scale[cm.group(2)]))
        if len({n for n, _ in conds}) != len(conds):
            raise SpecError(f"row {b!r} sets one condition twice")
        rows.append(Row(key, b, "<=" if rm.group("op") == "≤" else ">=",
                        float(rm.group("value")), unit, True, tuple(conds)))
    if len({r.key for r in rows}) != len(rows):
        raise SpecError("two binding rows share a key")

    items, stretch = _items(lines, kits, rows)
    return Spec(p, kits, corners, temps, rows, items, stretch)


def _kit_block_of(section: str, text: str, kits: list[KitSpec]) -> list[tuple[str, str]]:
    """The (kit, block) pairs an item of a milestone, fault or next-release list is built for.

    Milestone 1 names SKY130 and Milestone 2 "the same topology on SG13G2": a bench, the sizing,
    the independent check and the hand-over are the comparator's on each kit; the Magic layout is
    SKY130's and the KLayout layout SG13G2's. The column and its faults are built on both kits
    (the specification names a capacitor of each); one datasheet covers both kits."""
    every = [k.kit for k in kits]
    block = "comparator"
    if section == "Milestone 3" or section == "Faults" or section == "Next release":
        for name, rx, _ in BLOCKS[1:]:
            if re.search(rx.replace("^- ", ""), text):
                block = name
        if re.search(r"\b(?:SAR bit order|Verilog)\b", text):
            block = "sar_logic"
        elif re.search(r"\b(?:columns? tiled|multiply-accumulate)\b", text):
            block = "column"
    if section == "Milestone 1" and "Magic" in text:
        return [("sky130A", block)]
    if section == "Milestone 2":
        if "both kits" in text:
            return [(ALL, block)]
        return [("ihp-sg13g2", block)]
    return [(k, block) for k in every]


def _items(lines: list[str], kits: list[KitSpec], rows: list[Row]) -> tuple[list[Item], list[Item]]:
    """Every item to build, per kit and block, and the stretch rows."""
    every = [k.kit for k in kits]
    items: list[Item] = []
    stretch: list[Item] = []

    def add(section, text, pairs):
        for kit, block in pairs:
            items.append(Item(section, text, kit, block))

    for name, rx, _ in BLOCKS:
        _find(lines, rx)  # each block is still named by the specification

    # Milestone bullets (nested benches flattened), faults, next release.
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
                text = b
            else:
                text = f"{parent}: {b}"
            add(sec, text, _kit_block_of(sec, text, kits))
            if sec == "Milestone 3" and text.startswith("Stretch rows:"):
                for part in re.split(r",\s*and\s+", text.split(":", 1)[1].strip().rstrip(".")):
                    for k in every:
                        stretch.append(Item("Stretch row", part.strip(), k, "column"))
    if not stretch:
        raise SpecError("Milestone 3: the stretch rows were not found")

    # Each kit's devices (and minimum L) for the central block.
    for k in kits:
        rule = f"{k.short} at {k.supply:g} V: only {' and '.join(k.devices)}"
        if k.min_l_um is not None:
            rule += f", with L ≥ {k.min_l_um:g} µm"
        items.append(Item("Kit rule", rule, k.kit, "comparator"))

    # The binding rows' own conditions (a number in the row's text other than its limit).
    for r in rows:
        m = ROW_RE.match(r.text)
        for cond in re.findall(r"\b(?:at|onto|from)\b[^,≤≥]*?[0-9][^,≤≥]*", m.group("text") + m.group("rest")):
            for k in every:
                items.append(Item("Row condition", f"{r.key}: {cond.strip()}", k, "comparator"))

    # Each block has a CACE datasheet that drives its benches, and the runner path.
    j = _find(lines, r"^Each block has a CACE datasheet that drives its xschem benches\.")
    if "the report says which path ran" not in lines[j]:
        raise SpecError(f"unparsed datasheet paragraph: {lines[j]!r}")
    for name, _, _ in BLOCKS:
        add("Datasheet", "a CACE datasheet that drives its xschem benches", [(k, name) for k in every])
        add("Datasheet", "the same benches under plain ngspice from a Python runner where CACE fails, "
            "and the report says which path ran", [(k, name) for k in every])

    # The CI paragraph.
    j = _find(lines, r"^CI must run this check")
    para = lines[j]
    fm = re.search(r"CI also plants faults \(([^)]*)\)", para)
    dm = re.search(r"damages a copy in two more ways, and LVS alone must fail each: ([^.]*)\.", para)
    mm = re.search(r"memories also pass (a transistor-level [^;.]*)", para)
    if not (fm and dm and mm):
        raise SpecError("CI paragraph: planted faults, damaged copies or memory pattern test not found")
    layout_pairs = [(k, b) for k in every for b in LAYOUT_BLOCKS]
    for f in re.split(r",\s*", fm.group(1)):
        add("CI planted fault", f.strip(), layout_pairs)
    for f in re.split(r",?\s*and\s+|,\s*", dm.group(1)):
        if f.strip():
            add("CI damaged copy", f.strip(), layout_pairs)
    add("CI memory test", mm.group(1).strip(), [(k, "column") for k in every])
    # The paragraph's other demands, each found by its phrase (a changed text raises).
    demands = [
        (r"ngspice runs the short form of every test bench", "the short form of every test bench runs in CI",
         [(k, b) for k in every for b, _, _ in BLOCKS]),
        (r"at typical and at least two extreme corners", "each measured figure held against the "
         "specification's table at typical and at least two extreme corners", [(k, "comparator") for k in every]),
        (r"a short fixed-seed Monte Carlo where matching matters", "a short fixed-seed Monte Carlo where "
         "matching matters", [(k, b) for k in every for b in ("comparator", "column")]),
        (r"The central block is laid out whole", "the central block laid out whole",
         [(k, "comparator") for k in every]),
        (r"each layout has zero errors on the kit's full DRC deck", "zero errors on the kit's full DRC deck",
         layout_pairs),
        (r"matches its schematic in LVS with pins and device sizes", "matches its schematic in LVS with pins and "
         "device sizes (no property errors, no black box of own cells)", layout_pairs),
        (r"meets its figures after parasitic extraction", "meets its figures after parasitic extraction",
         layout_pairs),
        (r"Each reported figure and Liberty entry type is compared with an independent simulation",
         "every reported figure compared with an independent simulation", [(k, b) for k in every for b, _, _ in BLOCKS]),
        (r"a test compares SDC, derates, limits and corner-RC pairs with the spec's values",
         "the datasheet's limits, corners, temperatures, supplies and loads compared with the specification's",
         [(k, b) for k in every for b, _, _ in BLOCKS]),
        (r"A row that analysis and three recorded attempts show out of reach",
         "a row out of reach stays printed as unmet with the best figure of three recorded attempts", [(ALL, ALL)]),
        (r"ends within 60 minutes", "CI ends within 60 minutes", [(ALL, ALL)]),
    ]
    for rx, text, pairs in demands:
        if not re.search(rx, para):
            raise SpecError(f"CI paragraph no longer says {rx!r}")
        add("CI", text, pairs)
    idents = [i.ident for i in items]
    if len(set(idents)) != len(idents):
        raise SpecError("two items of the specification share an identity")
    return items, stretch

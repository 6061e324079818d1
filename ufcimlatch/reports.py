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

    @property
    def clean(self) -> bool:
        return self.total == 0 and not self.rules


def parse_drc(path: Path, cell: str) -> DrcReport:
    """Report written by comparator/layout/drc.tcl: header, cell, style, rule lines, total, end."""
    lines = [ln.rstrip("\n") for ln in _read(path, "DRC").splitlines()]
    if lines[0] != "ufcimlatch magic drc report":
        raise CheckError(f"DRC: {path} does not start with the report header")
    if lines[-1] != "end":
        raise CheckError(f"DRC: {path} has no end line (truncated)")
    got_cell = style = total = None
    rules: list[tuple[int, str]] = []
    for ln in lines[1:-1]:
        if m := re.fullmatch(r"cell (\S+)", ln):
            got_cell = m.group(1)
        elif m := re.fullmatch(r"style (\S+)", ln):
            style = m.group(1)
        elif m := re.fullmatch(r"rule (\d+) (.+)", ln):
            rules.append((int(m.group(1)), m.group(2)))
        elif m := re.fullmatch(r"total (\d+)", ln):
            if total is not None:
                raise CheckError(f"DRC: two total lines in {path}")
            total = int(m.group(1))
        else:
            raise CheckError(f"DRC: unparsed line in {path}: {ln!r}")
    if got_cell != cell:
        raise CheckError(f"DRC: report is for cell {got_cell!r}, expected {cell!r}")
    if style != "drc(full)":
        raise CheckError(f"DRC: report used style {style!r}, the full deck drc(full) is required")
    if total is None:
        raise CheckError(f"DRC: no total line in {path}")
    if total == 0 and rules:
        raise CheckError(f"DRC: total 0 but {len(rules)} rule lines in {path}: undecided")
    if total > 0 and not rules:
        raise CheckError(f"DRC: total {total} but no rule lines in {path}: undecided")
    return DrcReport(got_cell, style, total, rules)


# ---------------------------------------------------------------- netgen LVS
@dataclass
class LvsReport:
    top: str
    final: str
    match: bool
    reasons: list[str] = field(default_factory=list)


def parse_netgen(report: Path, json_report: Path, top: str) -> LvsReport:
    """Judge a netgen report (text and -json) for cell `top`.

    Pass only on "Final result: Circuits match uniquely." with no property errors, no failed
    pin matching, no bad nets or elements in any cell, and equal pin lists in the top cell.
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
    try:
        cells = json.loads(_read(json_report, "LVS json"))
    except json.JSONDecodeError as e:
        raise CheckError(f"LVS: {json_report} is not valid JSON: {e}") from e
    if not isinstance(cells, list) or not cells:
        raise CheckError(f"LVS: {json_report} holds no cell results")
    seen_top = False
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
    if not seen_top:
        raise CheckError(f"LVS: cell {top} was not compared (no entry in {json_report})")
    return LvsReport(top, final, not reasons, reasons)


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
    ly = kdb.Layout()
    ly.read(str(path))
    c = ly.cell(cell)
    if c is None:
        raise CheckError(f"GDS {path} has no cell {cell}")
    b = c.dbbox()
    if b.empty():
        raise CheckError(f"GDS cell {cell} is empty")
    return b.width(), b.height()

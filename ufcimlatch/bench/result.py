"""What a bench run gives back: its records (BenchResult) or the reason it gave none (BenchError)."""

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path
from typing import Any

from .. import CheckError


class BenchError(CheckError):
    """A bench could not produce its values (tool missing, crash, timeout, bad output)."""


@dataclass
class BenchResult:
    path: str                      # "cace" or "runner"
    datasheet: Path
    # One record per named result variable per data-file line:
    # {"param": result name, "parameter": datasheet parameter name,
    #  "conditions": {name: SI value, ...} (a line's condition columns, e.g. its signed vid,
    #  replace the run's value), "value": in the spec's unit, "unit": the spec's unit}
    values: list[dict[str, Any]]
    limits: dict[str, dict[str, float | None]]  # {result: {"min": x, "max": y}}, spec's unit
    view: str = "schematic"        # "schematic" or "extracted" (DUT netlist used)
    run_dir: Path | None = None    # where this run's files are
    elapsed_s: float = 0.0
    # Status column of CACE's summary.md, per result (e.g. "Pass"), as CACE
    # printed it; informational only, empty for the runner path.
    tool_status: dict[str, str] = field(default_factory=dict)
    notes: list[str] = field(default_factory=list)

"""The process kits this project builds on, and a clear error for any other name."""
from __future__ import annotations

import os
from dataclasses import dataclass
from pathlib import Path

from . import CheckError


class KitError(CheckError):
    pass


@dataclass(frozen=True)
class Kit:
    name: str  # folder under $PDK_ROOT
    short: str  # as the specification names it
    built: tuple[str, ...]  # blocks with a schematic, layout and benches on this kit

    @property
    def root(self) -> Path:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise KitError("PDK_ROOT is not set: the process kits cannot be found")
        p = Path(pdk_root) / self.name
        if not p.is_dir():
            raise KitError(f"kit {self.name} is not installed: {p} does not exist")
        return p


KITS = {
    "sky130A": Kit("sky130A", "SKY130", ("comparator",)),
    "ihp-sg13g2": Kit("ihp-sg13g2", "SG13G2", ()),
}


def get(name: str, block: str | None = None) -> Kit:
    """The kit called `name`, checked to be on this machine (and to carry `block`, if given)."""
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}: the kits of this project are "
                       f"{', '.join(KITS)}")
    kit = KITS[name]
    kit.root  # raises when not installed
    if block is not None and block not in kit.built:
        raise KitError(f"block {block!r} is not built on kit {name} yet "
                       f"(built there: {', '.join(kit.built) or 'nothing'})")
    return kit

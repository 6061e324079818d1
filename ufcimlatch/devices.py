"""The comparator's devices, read from a DUT netlist (the schematic export or the extracted one).

Each device is named as in the netlist (XM1 in the schematic export, X2 in Magic's extraction, where a
device of nf fingers may stand as nf instances) with its nets, size and its role in the StrongARM
topology, found from its nets alone (no name is trusted):

  tail       nfet, gate clk
  input_p    nfet, gate inp          input_n   nfet, gate inn
  latch_n_p  nfet, gate latn, drain latp   latch_n_n  nfet, gate latp, drain latn
  latch_p_p  pfet, gate latn, drain latp   latch_p_n  pfet, gate latp, drain latn
  reset      pfet, gate rstn
  out        the output inverters (gate latn or latp, drain outp or outn)

A device that fits none, or a netlist without a role that the topology needs, raises CheckError:
a bench that reads device operating points must not silently read another device.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from . import CheckError

ROLES = ("tail", "input_p", "input_n", "latch_n_p", "latch_n_n", "latch_p_p", "latch_p_n", "reset", "out")
NEEDED = ROLES  # every role must be present at least once

_PARAM = re.compile(r"(\w+)\s*=\s*('[^']*'|\"[^\"]*\"|\{[^}]*\}|[^\s']+)")
_NUM = re.compile(r"^[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?$")


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    d: str
    g: str
    s: str
    b: str
    w: float  # total width, µm (W as the netlist gives it)
    l: float  # µm
    nf: int
    m: int
    role: str

    @property
    def kind(self) -> str:
        return "pfet" if "pfet" in self.model else "nfet"


def _lines(text: str, where: Path | str = "netlist") -> list[str]:
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip() if "$" in raw else raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not out:
                raise CheckError(f"{where}: continuation line without a line before it: {raw!r}")
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line.strip())
    return out


def subckt_lines(netlist: Path | str, cell: str = "comparator") -> list[str]:
    """The element lines inside subcircuit `cell` of a SPICE netlist, continuation lines joined and
    comments dropped (the one reader of a DUT netlist's lines for this module, ufcimlatch.noise and
    ufcimlatch.tau). No file, or no such subcircuit, raises."""
    p = Path(netlist)
    if not p.is_file():
        raise CheckError(f"no netlist at {p}")
    inside = found = False
    out: list[str] = []
    for line in _lines(p.read_text(), p):
        tok = line.split()
        head = tok[0].lower()
        if head == ".subckt":
            inside = len(tok) > 1 and tok[1] == cell
            found = found or inside
        elif head == ".ends":
            inside = False
        elif inside:
            out.append(line)
    if not found:
        raise CheckError(f"no subcircuit {cell} in {p}")
    return out


def _value(text: str, key: str, params: dict[str, str]) -> float:
    v = params.get(key)
    if v is None:
        raise CheckError(f"device without {key}: {text!r}")
    v = v.strip("'\"{}")
    if not _NUM.match(v):
        raise CheckError(f"device {key} is not a number: {v!r} in {text!r}")
    return float(v)


def _role(kind: str, d: str, g: str, s: str) -> str | None:
    ds = {d, s}
    if kind == "nfet":
        if g == "clk":
            return "tail"
        if g == "inp":
            return "input_p"
        if g == "inn":
            return "input_n"
        if g in ("latn", "latp") and ds & {"outp", "outn"}:
            return "out"
        if g == "latn" and "latp" in ds:
            return "latch_n_p"
        if g == "latp" and "latn" in ds:
            return "latch_n_n"
    else:
        if g == "rstn":
            return "reset"
        if g in ("latn", "latp") and ds & {"outp", "outn"}:
            return "out"
        if g == "latn" and "latp" in ds:
            return "latch_p_p"
        if g == "latp" and "latn" in ds:
            return "latch_p_n"
    return None


def devices(netlist: Path | str, cell: str = "comparator") -> list[Device]:
    """The devices of subcircuit `cell` in `netlist`, each with its role (see the module's text)."""
    p = Path(netlist)
    devs: list[Device] = []
    for line in subckt_lines(p, cell):
        tok = line.split()
        if not tok[0].lower().startswith("x"):
            continue
        first = next((i for i, t in enumerate(tok) if "=" in t), len(tok))
        pos = tok[1:first]
        rest = " ".join(tok[first:])
        params = {k.lower(): v for k, v in _PARAM.findall(rest)}
        if _PARAM.sub("", rest).strip():
            raise CheckError(f"unparsed parameters {_PARAM.sub('', rest).strip()!r} in {line!r}")
        if len(pos) != 5:
            raise CheckError(f"device line not of the form 'X d g s b model ...': {line!r}")
        d, g, s, b, model = pos
        if "fet" not in model:
            raise CheckError(f"instance of {model!r} inside {cell}: not a kit transistor ({line!r})")
        kind = "pfet" if "pfet" in model else "nfet"
        role = _role(kind, d, g, s)
        if role is None:
            raise CheckError(f"device {tok[0]} ({kind}, d={d} g={g} s={s}) fits no role of the topology")
        if role.startswith("latch_n") or role in ("input_p", "input_n", "tail"):
            # the drain of an nfet is the node away from the source side of the stack
            low = {"tail": "vss", "input_p": "tail", "input_n": "tail"}.get(role)
            if low is None:
                low = "sn" if role == "latch_n_n" else "sp"
            if s != low and d == low:
                d, s = s, d
        elif role.startswith("latch_p") or role == "reset":
            if d == "vlat" and s != "vlat":
                d, s = s, d
        elif role == "out" and d not in ("outp", "outn"):
            d, s = s, d
        nf = int(_value(line, "nf", params)) if "nf" in params else 1
        m = int(_value(line, "m", params)) if "m" in params else 1
        devs.append(Device(tok[0], model, d, g, s, b, _value(line, "w", params), _value(line, "l", params),
                           nf, m, role))
    missing = [r for r in NEEDED if not any(dv.role == r for dv in devs)]
    if missing:
        raise CheckError(f"{p}: no device for role(s) {', '.join(missing)}")
    return devs


def of_role(devs: list[Device], role: str) -> list[Device]:
    """The devices of one role (several where the extraction split a device into its fingers)."""
    if role not in ROLES:
        raise CheckError(f"unknown device role {role!r}")
    out = [d for d in devs if d.role == role]
    if not out:
        raise CheckError(f"no device of role {role}")
    return out


def spice_path(dev: Device, inst: str = "x1") -> str:
    """ngspice's path to the device's operating-point parameters, e.g. @m.x1.xm1.msky130_fd_pr__nfet_01v8_lvt.

    The kit's devices are subcircuits around a model card named 'm' + the subcircuit name; ngspice
    lower-cases instance names."""
    return f"@m.{inst.lower()}.{dev.name.lower()}.m{dev.model.lower()}"

"""Regeneration time constant tau of the latch, two ways, and the metastability rate it implies.

Comparators in Nanometer CMOS Technology, Section 2.1 (eq. 2.1-2.3) and Section 2.2 (eq. 2.16):
once the cross-coupled inverters regenerate, the difference of the latch nodes grows as
exp(t/tau) with tau = C/(gm - 1/r): gm the transconductance of one inverter (nfet + pfet), 1/r
its output conductance and C the capacitance on its output node.

View 1, the operating point (`op_values`): the comparator held at its metastable point in ngspice
(clk = rstn = vlat, inp = inn = vcm, the DC solution led by a .nodeset to the unstable equilibrium
between the two decided states; latn = latp there when the two halves are equal); gm, gds and the
capacitances of each device as BSIM4 gives them there, the parasitic capacitors of the netlist on
latn/latp, and the output inverters' gates. The node capacitance is the differential one:
C = dQ(latn)/dV(latn) - dQ(latn)/dV(latp) (a capacitor between latn and latp counts twice); sn,
sp, outp, outn are held still (the model's simplification). The same point's 2x2 small-signal
admittance of latn/latp, from an ac analysis with sn, sp, outp, outn at ac ground, checks this
bookkeeping: it is ngspice's own assembly of the same quantities (it differs by the drop on each
device's source/drain series resistance, which the reported gm leaves out; see _series_bound).
The poles of the whole linearised circuit at that point (a pole-zero analysis) give tau_pz, the
small-signal tau with every node free: recorded to explain the agreement, no part of the check.

View 2, the transient (`fit_growth`, `slope_tau`): one evaluation from a clean reset with the
input bisected to the trip point and then moved by +/-0.1 mV and +/-1 mV; tau from a straight-line
fit of ln|latp - latn| in the window where it grows exponentially (FIT_WINDOW, fractions of
vlat) at +/-0.1 mV, and from the slope of the delay against ln(1/overdrive) between the two
overdrives. The datasheet's delay-versus-overdrive curves give the slope too (`curve_tau`).

Metastability (`metastability`): Comparators in Nanometer CMOS Technology, Section 2.4.2.1
(eq. 2.28-2.29), with the time left of the evaluation half-period after the decision delay.

API (for the sign-off):
  run(view, dut_netlist, conditions, workdir, jobs, kit="sky130A", supply=None) -> [record, ...]
  agreement(records, tol=TOL, curves=None) -> check dict {check, passed, detail, rows, least, greatest}
  curve_tau(points), curves_from_records(runner values) -> tau from a delay-versus-overdrive curve
  metastability(tau, delay, sigma_offset, sigma_noise, ...) -> dict
"""
from __future__ import annotations

import math
import os
import re
import shutil
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import REPO, CheckError
from .devices import devices, spice_path, subckt_lines
from .independent import crossing, read_wave
from .kits import get as get_kit

DECK = REPO / "comparator" / "bench" / "tau_latch.spice"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
NGSPICE_TIMEOUT_S = 1800  # a guard against a hung ngspice, not a bound on work

# Conditions other than corner, temperature and vcm (SI), as the datasheet's defaults give them.
SUPPLY = {"vdd": 1.2, "vlat": 1.2, "cload": 10e-15, "t_dR": 100e-12}
# The deck's timing: the ideal clk edge at the pin starts at TCLK and lasts TEDGE (0-100 %), so the
# pin crosses vlat/2 at TCLK + TEDGE/2; rstn follows t_dR later.
TCLK = 0.2e-9
TEDGE = 100e-12
# Bisection of the trip point: NBIS transients from -VBIS to +VBIS (resolution 2 VBIS / 2**NBIS,
# about 1 uV); each stops TBIS after the clk edge, long enough for the latch to leave the
# metastable point by tens of mV at the slowest condition even 1 uV from the trip point.
VBIS = 8e-3
NBIS = 14
TBIS = 6e-9
TSTEP_BIS = 5e-12
# Growth runs: vid = trip +/- DELTAS[0] and trip +/- DELTAS[1], to TRUN after the clk edge, with a
# time step of at most TSTEP.
DELTAS = (0.1e-3, 1e-3)
TRUN = 8e-9
TSTEP = 2e-12
# Exponential fit window: |latp - latn| from FIT_WINDOW[0]*vlat to FIT_WINDOW[1]*vlat (first
# crossings after the clk edge). Chosen from the local growth rate d ln|latp-latn|/dt of all
# 27 conditions in both views (see /work/notes/readme_tau.md): below 2 % the common mode of
# latn/latp is still falling towards the metastable point at the slow conditions; above 15 % the
# inverters leave their linear range and the growth slows.
FIT_WINDOW = (0.02, 0.15)
FIT_MIN_POINTS = 10
# The fit must be a straight line in ln|latp - latn|: its largest residual within this (ln units,
# 0.05 = 5 % of the difference). A window that holds a step or a bend is no exponential.
FIT_MAX_RESIDUAL = 0.05
# The delay for the slope is the first time |latp - latn| reaches this fraction of vlat.
DELAY_LEVEL = 0.5
# ac analysis frequency of the bookkeeping check (every other node held at ac ground, so the
# admittance is G + jwC exactly, whatever the frequency)
FAC = 100e6
# The operating point must be the metastable one (the unstable equilibrium between the decided
# states, |latp - latn| about vlat): |latp - latn| within BALANCE_MAX * vlat. The two netlists'
# halves are equal at DC and give 0; a latch nfet 5 % wider gives 3.1 mV (tt, 27 °C); the input
# is left at vcm (moving it to balance such a latch would need about 0.16 V and move the point).
BALANCE_MAX = 0.05

# Agreement tolerance (see /work/notes/readme_tau.md for the derivation and the measured spread):
# tau from the transient (fit, delay slope, the datasheet curve's slope) against tau from the
# operating point agrees when 1/(1 + TOL[0]) <= rho <= 1 + TOL[1], rho = tau_transient / tau_op.
# Measured over tt/ss/ff x -40/27/85 °C x vcm 0.70/0.85/1.00, both views, and the two datasheet
# curves: rho from 0.993 to 1.226. Of that, the small-signal effects that the operating-point
# model leaves out (sn/sp free, the output inverters' Miller capacitance, the devices' series
# resistance; tau_pz / tau_op) give 1.037 to 1.219, and the large signal (the operating point
# still moving, the steeper-than-linear current near threshold; tau_fit / tau_pz) 0.969 to 1.031.
# The band is that spread with 10 % margin each side, rounded outwards: 0.993/1.1 = 0.903 ->
# 1/1.11; 1.226*1.1 = 1.349 -> 1.35.
TOL = (0.11, 0.35)
# BOOK_TOL_FLOOR: the operating point's C and gm - 1/r against the admittance at the same point;
# each is allowed the series-resistance bound of that point (`_series_bound`, 0.5 % to 4.8 % over
# the 54 points) plus this floor. Measured: |gm - 1/r deviation| at most 0.51 of the bound, |C
# deviation| at most 0.16 of it; the floor keeps a point whose bound is near 0 from failing on
# rounding (the files hold 7 significant digits).
BOOK_TOL_FLOOR = 0.005

# BSIM4 operating-point parameters read per device: gm, gds, gmbs, vds (its sign tells whether the
# device conducts from its netlist drain, see _cap_matrix), id, the intrinsic capacitance matrix
# (BSIM4 orders it by the conducting direction), the overlap and junction capacitances (by the
# netlist's terminals).
INTRINSIC = tuple(f"c{a}{b}" for a in "gdsb" for b in "gdsb")
PARAMS = ("gm", "gds", "gmbs", "id", "vds") + INTRINSIC + ("cgso", "cgdo", "cgbo", "capbd", "capbs")
NODES = ("latn", "latp")
OP_NODES = ("v(c_temp)", "v(c_vcm)", "v(inp)", "v(inn)", "v(vlat)", "v(clk)", "v(rstn)", "v(x1.latn)",
            "v(x1.latp)", "v(x1.sn)", "v(x1.sp)", "v(outp)", "v(outn)")
WAVE_COLUMNS = ("v(c_temp)", "v(c_vcm)", "v(inp)", "v(inn)", "v(vlat)", "v(clk)", "v(x1.latp)", "v(x1.latn)")


# =============================================================================== netlist
_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
           "a": 1e-18}
_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpfa])?[a-zA-Z]*$", re.I)


def spice_number(text: str) -> float:
    """A SPICE number with an optional scale suffix (1.5f, 0.2p, 3meg, 0)."""
    m = _NUMBER.match(text.strip())
    if not m:
        raise CheckError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * _SUFFIX.get((m.group(2) or "").lower(), 1.0)


def netlist_parts(netlist: Path, cell: str = "comparator") -> tuple[dict[str, tuple], list[tuple]]:
    """The instances of subcircuit `cell` with their four nets in the netlist's own order
    (d, g, s, b), and its capacitors (name, net, net, farad)."""
    p = Path(netlist)
    terms: dict[str, tuple] = {}
    caps: list[tuple] = []
    for line in subckt_lines(p, cell):
        tok = line.split()
        head = tok[0].lower()
        if head.startswith("x"):
            if len(tok) < 6:
                raise CheckError(f"{p}: instance line too short: {line!r}")
            terms[tok[0]] = tuple(tok[1:5])
        elif head.startswith("c"):
            pos = [t for t in tok[1:] if "=" not in t]
            if len(pos) != 3:
                raise CheckError(f"{p}: capacitor line not of the form 'C n1 n2 value': {line!r}")
            caps.append((tok[0], pos[0], pos[1], spice_number(pos[2])))
        else:
            raise CheckError(f"{p}: element {tok[0]} inside {cell} is neither a transistor nor a capacitor")
    return terms, caps


# =============================================================================== the operating point
_LINE = re.compile(r"^(\S+) = (\S+?)(?:,(\S+))?$")


def read_op(path: Path, expected: list[str]) -> tuple[dict[str, float], dict[str, tuple]]:
    """The operating-point file written by the deck: `name = value` lines (each of `expected`
    exactly once, finite), then the two ac blocks, then the pz block. Returns (values, {"latn":
    (v(latn), v(latp)), "latp": (...)} as complex numbers, keyed by the node the current went into,
    and "poles": the poles found, possibly none).

    Raises CheckError when the file is missing, empty, garbled (a line of another form, a value that
    is not a number or not finite, a name twice or unexpected) or cut short (a name or block missing)."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"operating-point file {path} is missing")
    lines = [ln.strip() for ln in path.read_text(errors="replace").splitlines() if ln.strip()]
    if not lines:
        raise CheckError(f"operating-point file {path} is empty")
    values: dict[str, float] = {}
    ac: dict[str, dict[str, complex]] = {}
    poles: list[complex] = []
    block = None
    want = set(expected)
    ended = False
    for n, ln in enumerate(lines, start=1):
        if ended:
            raise CheckError(f"operating-point file {path} is garbled: line {n} after the end mark: {ln!r}")
        if ln == "pz":
            if block == "pz":
                raise CheckError(f"operating-point file {path} is garbled: pz twice")
            block = "pz"
            continue
        if block == "pz":
            m = re.match(r"^pole\((\d+)\) = (\S+?),(\S+)$", ln)
            if ln == "end":
                ended = True
                continue
            if not m:
                raise CheckError(f"operating-point file {path} is garbled: line {n} in the pz block: {ln!r}")
            try:
                poles.append(complex(float(m.group(2)), float(m.group(3))))
            except ValueError:
                raise CheckError(f"operating-point file {path} is garbled: line {n}: {ln!r}") from None
            continue
        if ln in ("ac_into_latn", "ac_into_latp"):
            block = ln[len("ac_into_"):]
            if block in ac:
                raise CheckError(f"operating-point file {path} is garbled: {ln} twice")
            ac[block] = {}
            continue
        if ln == "end":
            ended = True
            continue
        m = _LINE.match(ln)
        if not m:
            raise CheckError(f"operating-point file {path} is garbled: line {n}: {ln!r}")
        name = m.group(1).lower()
        try:
            re_ = float(m.group(2))
            im = float(m.group(3)) if m.group(3) is not None else None
        except ValueError:
            raise CheckError(f"operating-point file {path} is garbled: line {n}: {ln!r}") from None
        if not math.isfinite(re_) or (im is not None and not math.isfinite(im)):
            raise CheckError(f"operating-point file {path} is garbled: line {n} holds a value that is not finite")
        if block is None:
            if im is not None or name not in want:
                raise CheckError(f"operating-point file {path} is garbled: unexpected line {n}: {ln!r}")
            if name in values:
                raise CheckError(f"operating-point file {path} is garbled: {name} twice")
            values[name] = re_
        else:
            if im is None or name not in ("v(x1.latn)", "v(x1.latp)") or name in ac[block]:
                raise CheckError(f"operating-point file {path} is garbled: line {n} in the ac block: {ln!r}")
            ac[block][name] = complex(re_, im)
    missing = sorted(want - set(values))
    if missing:
        raise CheckError(f"operating-point file {path} is cut short: {len(missing)} value(s) missing, "
                         f"e.g. {missing[0]}")
    if not ended or set(ac) != {"latn", "latp"} or any(len(b) != 2 for b in ac.values()):
        raise CheckError(f"operating-point file {path} is cut short: the ac blocks or the end mark are missing")
    out = {k: (b["v(x1.latn)"], b["v(x1.latp)"]) for k, b in ac.items()}
    out["poles"] = poles
    return values, out


def _cap_matrix(terms: tuple, p: dict[str, float]) -> dict[tuple, float]:
    """dQ(terminal net)/dV(net) of one device, keyed by (net, net), from its BSIM4 parameters.

    ngspice's BSIM4 reports the intrinsic capacitances cXY = dQX/dVY with d and s taken in the
    direction the device conducts (its reported vds is negative when that is from the netlist's
    source), the overlap (cgso, cgdo, cgbo) and junction (capbd, capbs) capacitances by the
    netlist's terminals (both measured on one device written both ways round)."""
    D, G, S, B = terms
    rev = p["vds"] < 0
    eff = {"g": G, "d": S if rev else D, "s": D if rev else S, "b": B}
    m: dict[tuple, float] = {}

    def add(a, b, c):
        m[(a, b)] = m.get((a, b), 0.0) + c
    for a in "gdsb":
        for b in "gdsb":
            add(eff[a], eff[b], p[f"c{a}{b}"])
    for x, c in ((S, p["cgso"]), (D, p["cgdo"]), (B, p["cgbo"]), ):
        add(G, G, c), add(x, x, c), add(G, x, -c), add(x, G, -c)
    for x, c in ((D, p["capbd"]), (S, p["capbs"])):
        add(B, B, c), add(x, x, c), add(B, x, -c), add(x, B, -c)
    return m


def _series_bound(dev_terms: tuple, p: dict[str, float], v: dict[str, float]) -> float:
    """An upper bound of the relative difference that a device's source/drain series resistance
    makes between its reported (internal) gm and the terminal one: (gm + gmbs + gds) (Rs + Rd),
    with Rs + Rd from the drop between the terminals' vds and the internal one."""
    D, _, S, _ = dev_terms
    vd, vs = v.get(f"v(x1.{D})", v.get(f"v({D})")), v.get(f"v(x1.{S})", v.get(f"v({S})"))
    if vd is None or vs is None or abs(p["id"]) < 1e-12:
        return 0.0
    drop = abs(abs(vd - vs) - abs(p["vds"]))
    return (abs(p["gm"]) + abs(p["gmbs"]) + abs(p["gds"])) * drop / abs(p["id"])


def op_values(netlist: Path, values: dict[str, float], ac: dict[str, tuple], nodes=NODES) -> dict:
    """gm, 1/r, C and tau of the latch at the metastable point from the operating-point values
    (`read_op`), and the same point's admittance for the bookkeeping check.

    Per node n of `nodes` (o the other): gm = the gm of the two devices with gate o and drain n
    (the inverter that drives n); 1/r = the gds of every device with its channel on n (that
    inverter and the reset switch); C = dQ(n)/dV(n) - dQ(n)/dV(o) over every device and every
    parasitic capacitor of the netlist (the output inverter's gate included; sn, sp, outp, outn
    still). The record's gm, r, c are the two nodes' means; tau_op = c / (gm - 1/r)."""
    devs = devices(netlist)
    terms, caps = netlist_parts(netlist)
    missing = [d.name for d in devs if d.name not in terms]
    if missing:
        raise CheckError(f"devices {missing} not found in {netlist}")
    mat: dict[tuple, float] = {}
    gm = {n: 0.0 for n in nodes}
    go = {n: 0.0 for n in nodes}
    bound = 0.0
    a, b = nodes
    for d in devs:
        p = {k: values[f"{spice_path(d)}[{k}]"] for k in PARAMS}
        for k, c in _cap_matrix(terms[d.name], p).items():
            mat[k] = mat.get(k, 0.0) + c
        for n, o in ((a, b), (b, a)):
            if d.g == o and n in (d.d, d.s) and d.role.startswith("latch"):
                gm[n] += p["gm"]
            if n in (d.d, d.s) and d.role != "out":
                go[n] += p["gds"]
        if d.role.startswith("latch"):
            bound = max(bound, _series_bound(terms[d.name], p, values))
    cdev = {n: mat.get((n, n), 0.0) - mat.get((n, o), 0.0) for n, o in ((a, b), (b, a))}
    cpar = {n: 0.0 for n in nodes}
    for _, x, y, c in caps:
        for n, o in ((a, b), (b, a)):
            if n in (x, y) and x != y:
                cpar[n] += 2 * c if {x, y} == {n, o} else c
    c_node = {n: cdev[n] + cpar[n] for n in nodes}
    g_node = {n: gm[n] - go[n] for n in nodes}
    for n in nodes:
        if not gm[n] > 0:
            raise CheckError(f"no transconductance drives {n} at the operating point (gm {gm[n]:g} S)")
        if not c_node[n] > 0:
            raise CheckError(f"the capacitance on {n} at the operating point is {c_node[n]:g} F")
    gm_m = (gm[a] + gm[b]) / 2
    go_m = (go[a] + go[b]) / 2
    c_m = (c_node[a] + c_node[b]) / 2
    if not gm_m > go_m:
        raise CheckError(f"gm {gm_m:g} S does not exceed 1/r {go_m:g} S at the operating point: no regeneration")
    # the admittance: Z columns = node voltages for a unit current into latn, into latp
    z = np.array([[ac["latn"][0], ac["latp"][0]], [ac["latn"][1], ac["latp"][1]]], dtype=complex)
    try:
        y = np.linalg.inv(z)
    except np.linalg.LinAlgError:
        raise CheckError("the ac impedance matrix of latn/latp is singular") from None
    w = 2 * math.pi * FAC
    yd = {"latn": y[0, 0] - y[0, 1], "latp": y[1, 1] - y[1, 0]}
    c_ac = {n: float(yd[n].imag / w) for n in ("latn", "latp")}
    g_ac = {n: float(-yd[n].real) for n in ("latn", "latp")}
    rhp = [p.real for p in ac.get("poles", []) if p.real > 0 and abs(p.imag) <= 1e-6 * p.real]
    tau_pz = 1 / max(rhp) if len(rhp) == 1 else None
    return {"tau_op": c_m / (gm_m - go_m), "gm": gm_m, "r": 1 / go_m, "c": c_m, "tau_pz": tau_pz,
            "parts": {"gm": gm, "gds": go, "c_dev": cdev, "c_par": cpar, "c": c_node, "g": g_node,
                      "c_ac": c_ac, "g_ac": g_ac, "series_bound": bound,
                      "c_ac_mean": (c_ac["latn"] + c_ac["latp"]) / 2,
                      "g_ac_mean": (g_ac["latn"] + g_ac["latp"]) / 2}}


# =============================================================================== the transient
def fit_growth(t: np.ndarray, d: np.ndarray, vlat: float, after: float = 0.0,
               window: tuple[float, float] = FIT_WINDOW) -> dict:
    """tau from a straight-line fit of ln|d| against t between the first time after `after` that
    |d| reaches window[0]*vlat and the first time after that it reaches window[1]*vlat.

    Raises CheckError when |d| does not pass through the window (no growth), when the window holds
    fewer than FIT_MIN_POINTS samples, when d changes sign in it, when the fitted growth is not
    positive, or when a residual exceeds FIT_MAX_RESIDUAL (not an exponential)."""
    t = np.asarray(t, dtype=float)
    d = np.asarray(d, dtype=float)
    lo, hi = window[0] * vlat, window[1] * vlat
    if not 0 < lo < hi:
        raise CheckError(f"fit window {window} of vlat {vlat:g} V is empty")
    a = np.abs(d)
    idx = np.nonzero((t > after) & (a >= lo))[0]
    if idx.size == 0:
        raise CheckError(f"no growth: |latp - latn| never reaches {lo * 1e3:.4g} mV after {after:.4g} s "
                         f"(largest {np.max(a[t > after]) * 1e3 if np.any(t > after) else 0:.4g} mV)")
    i0 = idx[0]
    above = np.nonzero(a[i0:] >= hi)[0]
    if above.size == 0:
        raise CheckError(f"no growth through the window: |latp - latn| reaches {lo * 1e3:.4g} mV at "
                         f"{t[i0]:.4g} s but never {hi * 1e3:.4g} mV")
    i1 = i0 + above[0]
    seg = slice(i0, i1 + 1)
    ts, ds = t[seg], d[seg]
    if ts.size < FIT_MIN_POINTS:
        raise CheckError(f"the fit window holds {ts.size} samples ({t[i0]:.4g} to {t[i1]:.4g} s), "
                         f"fewer than {FIT_MIN_POINTS}: a step, not a growth")
    if np.any(np.sign(ds) != np.sign(ds[0])) or np.any(ds == 0):
        raise CheckError("latp - latn changes sign inside the fit window")
    y = np.log(np.abs(ds))
    slope, icpt = np.polyfit(ts, y, 1)
    if not slope > 0:
        raise CheckError(f"no growth in the fit window (slope {slope:g} /s)")
    res = float(np.max(np.abs(y - (slope * ts + icpt))))
    if res > FIT_MAX_RESIDUAL:
        raise CheckError(f"ln|latp - latn| is not a straight line in the fit window: largest residual "
                         f"{res:.3g} > {FIT_MAX_RESIDUAL} (not an exponential growth)")
    return {"tau": float(1 / slope), "t_lo": float(t[i0]), "t_hi": float(t[i1]), "points": int(ts.size),
            "residual": res, "sign": int(np.sign(ds[0]))}


def delay_to(t: np.ndarray, d: np.ndarray, level: float, after: float) -> float:
    """First time after `after` at which |d| reaches `level` (linear interpolation)."""
    a = np.abs(np.asarray(d, dtype=float))
    idx = np.nonzero((t[1:] > after) & (a[1:] >= level) & (a[:-1] < level))[0]
    if idx.size == 0:
        raise CheckError(f"|latp - latn| never reaches {level * 1e3:.4g} mV after {after:.4g} s: no decision")
    i = idx[0]
    return float(t[i] + (level - a[i]) * (t[i + 1] - t[i]) / (a[i + 1] - a[i]))


def slope_tau(delays: dict[float, float]) -> float:
    """tau as the least-squares slope of delay against ln(1/overdrive) ({overdrive V: delay s});
    Comparators in Nanometer CMOS Technology, Section 2.1, eq. 2.3: t_d = tau ln(dV_end/dV_0)."""
    pts = sorted((float(v), float(t)) for v, t in delays.items())
    if len(pts) < 2 or any(v <= 0 for v, _ in pts) or len({v for v, _ in pts}) < len(pts):
        raise CheckError(f"delay slope needs two or more distinct positive overdrives, got {[v for v, _ in pts]}")
    x = np.array([-math.log(v) for v, _ in pts])
    y = np.array([t for _, t in pts])
    if not np.all(np.isfinite(y)):
        raise CheckError("a delay of the slope is not finite")
    slope = float(np.polyfit(x, y, 1)[0])
    if not slope > 0:
        raise CheckError(f"the delay does not grow as the overdrive falls (slope {slope:g} s)")
    return slope


# Points of the datasheet's delay-versus-overdrive curves used for the slope: where the law holds,
# the overdrives at or below this (0.1 and 0.5 mV of the curves' 0.1 .. 100 mV). Measured at
# b03d668 (runner, overdrive_typ and overdrive_slow, schematic, 2026-12-17): the slope per interval
# is 119.3 / 115.7 / 110.0 ps (0.1-0.5, 0.5-1, 1-5 mV) at tt, 27 °C, 0.85 V and 281.2 / 246.0 /
# 191.3 ps at ss, -40 °C, 0.70 V: above 0.5 mV the input still acts while the common mode of
# latn/latp falls and the delay no longer follows tau ln(1/vid).
CURVE_MAX_VID = 0.5e-3
NO_DECISION_S = 1.0


def curve_tau(points: list[tuple[float, float]], max_vid: float = CURVE_MAX_VID) -> float:
    """tau from a delay-versus-overdrive curve [(vid V, delay s), ...] (both signs of vid allowed;
    each |vid| <= max_vid used; a no-decision delay of 1 s is refused)."""
    use: dict[float, list[float]] = {}
    for v, t in points:
        if abs(v) <= max_vid * (1 + 1e-9):
            if t >= NO_DECISION_S * (1 - 1e-9):
                raise CheckError(f"the curve has no decision at |vid| {abs(v) * 1e3:g} mV")
            use.setdefault(abs(float(v)), []).append(float(t))
    return slope_tau({v: sum(ts) / len(ts) for v, ts in use.items()})


_UNIT = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12}


def curves_from_records(values: list[dict], param: str = "delay_od") -> dict[tuple, float]:
    """tau per condition (corner, temperature, vcm) from the runner's records of a delay-versus-
    overdrive curve (records {"param", "value", "unit", "conditions": {..., "vid" (SI, signed)}})."""
    pts: dict[tuple, list] = {}
    for r in values:
        if r.get("param") != param:
            continue
        c = r.get("conditions") or {}
        try:
            key = (str(c["corner"]), float(c["temperature"]), float(c["vcm"]))
            pts.setdefault(key, []).append((float(c["vid"]), float(r["value"]) * _UNIT[r["unit"]]))
        except (KeyError, TypeError, ValueError) as e:
            raise CheckError(f"a {param} record without a usable condition or unit ({e!r}): {r}") from None
    if not pts:
        raise CheckError(f"no {param} record")
    return {k: curve_tau(v) for k, v in pts.items()}


# =============================================================================== the deck
def _num(x: float) -> str:
    return f"{x:.12g}"


def write_deck(dut: Path, kit: str, corner: str, runs: list[dict], supply: dict, workdir: Path,
               name: str = "deck.spice") -> Path:
    """The deck for one corner: its condition block once per run (temp, vcm and file names)."""
    k = get_kit(kit, "comparator")
    src = DECK.read_text()
    m = re.search(r"^\* >>> condition\n(.*?)^\* <<< condition\n", src, re.M | re.S)
    if not m:
        raise CheckError(f"{DECK.name}: no condition block")
    devs = devices(dut)
    prints = "\n".join(f"print {' '.join(f'{spice_path(d)}[{p}]' for p in PARAMS)} >> @op@" for d in devs)

    def fill(text: str, run: dict) -> str:
        text = text.replace("@op_print@", prints)
        for key, val in run.items():
            text = text.replace(f"@{key}@", val if isinstance(val, str) else _num(val))
        return text
    common = {"lib": str(k.root / "libs.tech" / "combined" / "sky130.lib.spice"), "corner": corner,
              "dut": str(Path(dut).resolve()), "vdd": supply["vdd"], "vlat": supply["vlat"],
              "cload": supply["cload"], "tdr": supply["t_dR"], "tclk": TCLK, "tedge": TEDGE,
              "vnode": supply["vlat"] / 2, "nbis": NBIS, "vbis": VBIS, "tstep_bis": TSTEP_BIS,
              "tstop_bis": TCLK + TBIS, "tstep": TSTEP, "tstop": TCLK + TRUN, "d1": DELTAS[0],
              "d2": DELTAS[1], "fac": FAC}
    body = "".join(fill(m.group(1), {**common, **r}) for r in runs)
    deck = src[:m.start()] + body + src[m.end():]
    deck = fill(deck, {**common, "vcm": runs[0]["vcm"]})
    left = sorted(set(re.findall(r"@\w+@", deck)))
    if left:
        raise CheckError(f"{DECK.name}: unfilled placeholders {left}")
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / name
    path.write_text(deck)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    return path


def _ngspice(workdir: Path) -> tuple[str | None, float]:
    from .bench import tools
    t0 = time.monotonic()
    if shutil.which("ngspice") is None:
        return "ngspice is not installed", 0.0
    try:
        p = tools.run(["ngspice", "-b", "deck.spice"], workdir, {**os.environ, "OMP_NUM_THREADS": "1"},
                      NGSPICE_TIMEOUT_S, "ngspice (tau deck)")
    except CheckError as e:
        return str(e), time.monotonic() - t0
    (workdir / "ngspice.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        return f"ngspice failed (exit {p.returncode}); see {workdir}/ngspice.log", time.monotonic() - t0
    return None, time.monotonic() - t0


def read_bisection(path: Path) -> dict:
    """The trip point from the deck's bisection file (NBIS lines `k vid latp-latn t_end`), replayed:
    the bisection's steps must be the ones the rule gives and each run must have reached its stop."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"bisection file {path} is missing")
    rows = []
    for n, ln in enumerate(path.read_text().splitlines(), start=1):
        if not ln.strip():
            continue
        try:
            k, v, d, tl = (float(x) for x in ln.split())
        except ValueError:
            raise CheckError(f"bisection file {path} is garbled: line {n}: {ln!r}") from None
        rows.append((k, v, d, tl))
    if len(rows) != NBIS:
        raise CheckError(f"bisection file {path} holds {len(rows)} steps, {NBIS} expected")
    lo, hi = -VBIS, VBIS
    res = 2 * VBIS / 2 ** NBIS
    for i, (k, v, d, tl) in enumerate(rows):
        mid = (lo + hi) / 2  # as the deck computes it (the file holds 6 significant digits)
        if int(k) != i or not math.isclose(v, mid, rel_tol=1e-5, abs_tol=1e-3 * res):
            raise CheckError(f"bisection file {path}: step {i} at vid {v:g}, not the bisection's {mid:g}")
        if tl < (TCLK + TBIS) * (1 - 1e-6):
            raise CheckError(f"bisection file {path}: step {i} stopped at {tl:.4g} s, before its stop time")
        if d > 0:
            hi = mid
        else:
            lo = mid
    trip = (lo + hi) / 2
    if abs(trip) > VBIS - 2 * res:
        raise CheckError(f"the trip point is at the end of the bisection range (±{VBIS * 1e3:g} mV)")
    return {"trip": trip, "resolution": res}


def _check_wave_probes(w: dict, temp: float, vcm: float, vid: float, vlat: float, path: Path) -> None:
    for col, val, name in (("v(c_temp)", temp, "temperature"), ("v(c_vcm)", vcm, "vcm"),
                           ("v(vlat)", vlat, "vlat")):
        if np.max(np.abs(w[col] - val)) > 1e-6 + 1e-6 * abs(val):
            raise CheckError(f"waveform file {path}: the run applied {name} {w[col][0]:.6g}, not {val:.6g}")
    got = w["v(inp)"] - w["v(inn)"]
    # the file holds 9 significant digits of inp and inn (about 1e-8 V at 1 V): 0.1 % of DELTAS[0]
    if np.max(np.abs(got - vid)) > 1e-3 * DELTAS[0]:
        raise CheckError(f"waveform file {path}: the run applied vid {got[0]:.6g} V, not {vid:.6g} V")


def evaluate(netlist: Path, wd: Path, run: dict, supply: dict) -> dict:
    """One condition's record from the deck's files in `wd` (names in `run`)."""
    vlat = supply["vlat"]
    bis = read_bisection(wd / run["bis"])
    fits, delays = [], {}
    for j, dv in enumerate((DELTAS[0], -DELTAS[0], DELTAS[1], -DELTAS[1])):
        path = wd / f"{run['wave']}_{j}.txt"
        data = read_wave(path, WAVE_COLUMNS, TCLK + TRUN, "tau deck")
        w = {"time": data[:, 0], **{c: data[:, i + 1] for i, c in enumerate(WAVE_COLUMNS)}}
        _check_wave_probes(w, run["temp"], run["vcm"], bis["trip"] + dv, vlat, path)
        tclk = crossing(w["time"], w["v(clk)"], vlat / 2, True)
        d = w["v(x1.latp)"] - w["v(x1.latn)"]
        end = d[-1]
        if abs(end) < DELAY_LEVEL * vlat or (end > 0) != (dv > 0):
            raise CheckError(f"vid = trip {dv * 1e3:+g} mV: latp - latn ends at {end * 1e3:.4g} mV, not a decision "
                             f"of its sign")
        delays.setdefault(dv > 0, {})[abs(dv)] = delay_to(w["time"], d, DELAY_LEVEL * vlat, tclk) - tclk
        try:
            f = fit_growth(w["time"], d, vlat, after=tclk)
        except CheckError as e:
            if abs(dv) == DELTAS[0]:
                raise CheckError(f"vid = trip {dv * 1e3:+g} mV: {e}") from None
            # at the larger overdrive the latch may regenerate while its common mode still falls
            # (cold conditions): that growth is no exponential, and its fit is only recorded
            f = {"tau": None, "error": str(e)}
        f["delta"] = dv
        fits.append(f)
    tau_fit = float(np.mean([f["tau"] for f in fits if abs(f["delta"]) == DELTAS[0]]))
    big = [f["tau"] for f in fits if abs(f["delta"]) == DELTAS[1] and f["tau"] is not None]
    slopes = {("+" if s else "-"): slope_tau(v) for s, v in delays.items()}
    values, ac = read_op(wd / run["op"], expected_op(netlist))
    balance = check_op_point(values, run["temp"], run["vcm"], supply)
    op = op_values(netlist, values, ac)
    parts = {**op["parts"], "balance": balance, "vid_op": values["v(inp)"] - values["v(inn)"],
             "v_latn": values["v(x1.latn)"], "v_sn": values["v(x1.sn)"], "trip": bis["trip"],
             "trip_resolution": bis["resolution"], "fits": fits,
             "delays": {("+" if s else "-"): v for s, v in delays.items()}, "slopes": slopes,
             "tau_fit_large": float(np.mean(big)) if len(big) == 2 else None}
    parts["tau_pz"] = op["tau_pz"]
    return {"tau_op": op["tau_op"], "tau_fit": tau_fit, "tau_slope": float(np.mean(list(slopes.values()))),
            "gm": op["gm"], "r": op["r"], "c": op["c"], "parts": parts}


def expected_op(netlist: Path) -> list[str]:
    return [n.lower() for n in OP_NODES] + [f"{spice_path(d)}[{p}]".lower() for d in devices(netlist) for p in PARAMS]


def check_op_point(values: dict, temp: float, vcm: float, supply: dict) -> float:
    """Refuses an operating point that ran at other conditions than asked (temperature, vcm on both
    inputs, vlat, clk and rstn at vlat) or that is a decided state, not the metastable one
    (|latp - latn| > BALANCE_MAX * vlat). Returns latp - latn (how balanced the point is)."""
    vlat = supply["vlat"]
    for col, val, name in (("v(c_temp)", temp, "temperature"), ("v(c_vcm)", vcm, "vcm"), ("v(inp)", vcm, "inp"),
                           ("v(inn)", vcm, "inn"), ("v(vlat)", vlat, "vlat"), ("v(clk)", vlat, "clk"),
                           ("v(rstn)", vlat, "rstn")):
        if abs(values[col] - val) > 1e-6 + 1e-6 * abs(val):
            raise CheckError(f"the operating point ran at {name} {values[col]:.6g}, not {val:.6g}")
    balance = values["v(x1.latp)"] - values["v(x1.latn)"]
    if not abs(balance) <= BALANCE_MAX * vlat:
        raise CheckError(f"the operating point is not the metastable one: latp - latn = {balance * 1e3:.4g} mV "
                         f"(a decided state; more than {BALANCE_MAX * vlat * 1e3:g} mV)")
    return balance


TIMES: list[dict] = []  # every ngspice process run here: view, corner, conditions, seconds
_TIMES_LOCK = threading.Lock()


def _point(c) -> tuple[str, float, float]:
    if isinstance(c, dict):
        return str(c["corner"]), float(c["temperature"]), float(c["vcm"])
    corner, temp, vcm = c
    return str(corner), float(temp), float(vcm)


def run(view: str, dut_netlist: Path, conditions: list, workdir: Path, jobs: int | None = None,
        kit: str = "sky130A", supply: dict | None = None, simulate: bool = True) -> list[dict]:
    """tau two ways at each condition (corner, temperature °C, vcm V) -- tuples or dicts with
    those keys. One ngspice process per corner (split by temperature when there are fewer corners
    than `jobs`), at most `jobs` (<= 2) at once.

    Returns one record per condition: {"view", "corner", "temperature", "vcm", "tau_op", "tau_fit",
    "tau_slope", "gm", "r", "c" (SI), "parts" (the components), "error" (None, or why the condition
    gave no figure: then the figures are None), "seconds" (the wall time of its ngspice process),
    "runs" (the conditions that process ran)}.

    simulate=False evaluates the files an earlier call with the same arguments left in `workdir`
    (no ngspice run); the deck there must be the one this call would write."""
    get_kit(kit, "comparator")
    supply = {**SUPPLY, **(supply or {})}
    points = [_point(c) for c in conditions]
    if not points:
        raise CheckError("tau: no condition to run")
    if len(set(points)) != len(points):
        raise CheckError("tau: a condition is given twice")
    jobs = max(1, min(2, jobs or 1))
    corners: dict[str, list] = {}
    for corner, temp, vcm in points:
        corners.setdefault(corner, []).append((temp, vcm))
    groups = list(corners.items())
    if len(groups) < jobs:
        groups = [(c, [p for p in pts if p[0] == t]) for c, pts in corners.items()
                  for t in dict.fromkeys(p[0] for p in pts)]
    workdir = Path(workdir)
    dut_netlist = Path(dut_netlist)

    def one(i_group):
        i, (corner, pts) = i_group
        wd = workdir / f"tau_{view}_{corner}_{i}"
        runs = [{"temp": t, "vcm": v, "bis": f"bis_{n}.txt", "op": f"op_{n}.txt", "wave": f"w_{n}"}
                for n, (t, v) in enumerate(pts)]
        secs = 0.0
        try:
            if simulate:
                if wd.exists():
                    for f in wd.iterdir():
                        if f.is_file():
                            f.unlink()
                write_deck(dut_netlist, kit, corner, runs, supply, wd)
                err, secs = _ngspice(wd)
            else:
                new = write_deck(dut_netlist, kit, corner, runs, supply, wd, name="deck.check.spice")
                old = wd / "deck.spice"
                same = old.is_file() and old.read_text() == new.read_text()
                new.unlink()
                err = None if same else f"{wd} holds no run of these conditions (deck.spice differs or is missing)"
        except CheckError as e:
            err = str(e)
        with _TIMES_LOCK:
            TIMES.append({"view": view, "corner": corner, "conditions": len(runs), "seconds": round(secs, 1),
                          "workdir": str(wd), "simulated": simulate})
        out = []
        for r in runs:
            rec = {"view": view, "corner": corner, "temperature": r["temp"], "vcm": r["vcm"],
                   "seconds": round(secs, 1), "runs": len(runs), "workdir": str(wd)}
            try:
                if err:
                    raise CheckError(err)
                rec.update(evaluate(dut_netlist, wd, r, supply))
                rec["error"] = None
            except CheckError as e:
                rec.update({k: None for k in ("tau_op", "tau_fit", "tau_slope", "gm", "r", "c")})
                rec.update({"parts": {}, "error": str(e)})
            out.append(rec)
        return out
    res: dict[tuple, dict] = {}
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        for recs in ex.map(one, enumerate(groups)):
            for r in recs:
                res[(r["corner"], r["temperature"], r["vcm"])] = r
    return [res[p] for p in points]


# =============================================================================== agreement
def _band(tol) -> tuple[float, float]:
    """(lowest, highest) rho for a tolerance given as one number (symmetric) or a pair (low, high)."""
    lo, hi = (tol, tol) if isinstance(tol, (int, float)) else tol
    if not (lo >= 0 and hi >= 0):
        raise CheckError(f"tau agreement tolerance {tol!r} is not >= 0")
    return 1 / (1 + lo), 1 + hi


def _ratio_ok(rho: float, tol) -> bool:
    lo, hi = _band(tol)
    return rho > 0 and lo * (1 - 1e-12) <= rho <= hi * (1 + 1e-12)


def agreement(records: list[dict], tol=TOL, book_floor: float = BOOK_TOL_FLOOR,
              curves: dict | None = None, kit: str = "sky130A") -> dict:
    """One check over the records of one view: it passes when every record has its figures and

    - tau from the transient's fit and from its delay slope each agree with tau from the operating
      point: 1/(1 + tol[0]) <= rho <= 1 + tol[1], rho = tau_transient / tau_op (tol one number: the
      same both sides);
    - the operating point's C and gm - 1/r agree with the admittance ngspice assembles at the same
      point within the record's series-resistance bound + book_floor (the bookkeeping check);

    and, for `curves` ({(corner, temperature, vcm): tau from the datasheet's delay-versus-overdrive
    curve}), that tau agrees with the same condition's tau_op within tol (a curve whose condition
    has no record fails). No record fails. The detail names the least and the greatest ratio and each failure."""
    lo, hi = _band(tol)
    band = f"{lo:.3f}..{hi:.3f}"
    rows: list[dict] = []
    views = sorted({str(r.get("view")) for r in records})
    for r in records:
        where = f"{r.get('corner')} {r.get('temperature')} °C vcm {r.get('vcm')} V"
        why: list[str] = []
        ratios: dict[str, float] = {}
        if r.get("error"):
            why.append(f"no figure: {r['error']}")
        else:
            try:
                top = float(r["tau_op"])
                for k in ("tau_fit", "tau_slope"):
                    v = float(r[k])
                    if not (math.isfinite(v) and math.isfinite(top) and top > 0 and v > 0):
                        raise ValueError(f"{k} {v!r}, tau_op {top!r}")
                    ratios[k] = v / top
                    if not _ratio_ok(ratios[k], tol):
                        why.append(f"{k} / tau_op = {ratios[k]:.3f}, outside {band}")
                p = r["parts"]
                btol = float(p["series_bound"]) + book_floor
                for name, sums, acs, what in (("C", p["c"], p["c_ac"], "capacitance"),
                                              ("gm - 1/r", p["g"], p["g_ac"], "gm - 1/r")):
                    for n in NODES:
                        dev = float(sums[n]) / float(acs[n]) - 1
                        ratios[f"{name} {n}"] = dev
                        if not abs(dev) <= btol:
                            why.append(f"the operating point's {what} on {n} is {dev:+.1%} off the admittance at "
                                       f"the same point, past ±{btol:.1%}")
            except (KeyError, TypeError, ValueError, ZeroDivisionError) as e:
                why.append(f"a record without usable figures ({e!r})")
        rows.append({"where": where, "key": (r.get("corner"), r.get("temperature"), r.get("vcm")),
                     "passed": not why, "why": "; ".join(why) or "agree", "ratios": ratios,
                     "tau_op": r.get("tau_op"), "tau_fit": r.get("tau_fit"), "tau_slope": r.get("tau_slope")})
    for key, tau_c in (curves or {}).items():
        key = (str(key[0]), float(key[1]), float(key[2]))
        match = [r for r in records if not r.get("error") and (str(r.get("corner")), float(r.get("temperature")),
                                                               float(r.get("vcm"))) == key]
        row = {"where": f"curve {key[0]} {key[1]:g} °C vcm {key[2]:g} V", "key": key, "ratios": {},
               "tau_op": None, "tau_fit": None, "tau_slope": None, "tau_curve": tau_c}
        if len(match) != 1:
            row.update(passed=False, why="no operating-point tau at the curve's condition")
        else:
            rho = float(tau_c) / float(match[0]["tau_op"])
            row["ratios"]["tau_curve"] = rho
            row["tau_op"] = match[0]["tau_op"]
            ok = _ratio_ok(rho, tol)
            row.update(passed=ok, why="agree" if ok else
                       f"tau_curve / tau_op = {rho:.3f}, outside {band}")
        rows.append(row)
    seen = [(row["ratios"][k], k, row["where"]) for row in rows for k in ("tau_fit", "tau_slope", "tau_curve")
            if isinstance(row["ratios"].get(k), float) and row["ratios"][k] > 0]
    least = min(seen, default=None)
    greatest = max(seen, default=None)
    passed = bool(rows) and all(row["passed"] for row in rows)
    head = f"tau_transient / tau_op within {band}; op bookkeeping within its series bound + {book_floor:.1%}"
    if seen:
        head += (f"; least ratio {least[0]:.3f} ({least[1]}, {least[2]}), greatest {greatest[0]:.3f} "
                 f"({greatest[1]}, {greatest[2]})")
    fails = [f"{row['where']}: {row['why']}" for row in rows if not row["passed"]]
    detail = head + ("; " + "; ".join(fails) if fails else "") if rows else "no record to compare"
    return {"check": f"tau two ways {'/'.join(views) or '-'}", "kit": kit, "block": "comparator", "passed": passed,
            "detail": detail, "rows": rows, "least": least, "greatest": greatest}


# =============================================================================== metastability
def metastability(tau: float, delay: float, sigma_offset: float, sigma_noise: float, fclk: float = 50e6,
                  v_delay: float = 5e-3, mean_offset: float = 0.0, v_range: float | None = None) -> dict:
    """The probability that a decision is not complete within the evaluation half-period.

    The delay grows as tau ln(1/|v|) (Comparators in Nanometer CMOS Technology, Section 2.1, eq. 2.3):
    t_d(v) = delay + tau ln(v_delay/|v|), `delay` the decision delay at |vid| = v_delay. The time left
    after that delay in the evaluation half-period is t_left = 1/(2 fclk) - delay; the decision is not
    complete in time when |v| < v_m = v_delay exp(-t_left/tau).

    Input model: v, the input difference relative to the trip point, Gaussian with mean
    -mean_offset and sigma = sqrt(sigma_offset^2 + sigma_noise^2) (the offset row's sample sigma and the
    noise row's sigma; an input at the nominal threshold, offset and noise around it): P = Phi((v_m -
    mu)/sigma) - Phi((-v_m - mu)/sigma), which for v_m << sigma is 2 v_m times the density at 0.
    Rate = fclk P (per second). Also the book's eq. 2.29 form for an input uniform over v_range
    (default vlat-like 1.2 V): P_u = 2 v_m / v_range, and its own expression exp(-T/(2 tau)) (no
    delay term, dV_m / V_DD of eq. 2.28)."""
    for name, v in (("tau", tau), ("delay", delay), ("fclk", fclk), ("v_delay", v_delay)):
        if not (isinstance(v, (int, float)) and math.isfinite(v) and v > 0):
            raise CheckError(f"metastability: {name} must be a positive number, got {v!r}")
    for name, v in (("sigma_offset", sigma_offset), ("sigma_noise", sigma_noise)):
        if not (isinstance(v, (int, float)) and math.isfinite(v) and v >= 0):
            raise CheckError(f"metastability: {name} must be a number >= 0, got {v!r}")
    sigma = math.hypot(sigma_offset, sigma_noise)
    if not sigma > 0:
        raise CheckError("metastability: sigma_offset and sigma_noise are both 0 (no input distribution)")
    half = 1 / (2 * fclk)
    t_left = half - delay
    # ln v_m, so that a v_m far below the smallest float is still stated
    ln_vm = math.log(v_delay) - t_left / tau
    v_m = math.exp(ln_vm) if ln_vm > -745 else 0.0
    mu = -float(mean_offset)
    dens0 = math.exp(-0.5 * (mu / sigma) ** 2) / (math.sqrt(2 * math.pi) * sigma)
    if ln_vm < math.log(sigma) - 7:  # v_m < 1e-3 sigma: the density is flat over +/- v_m
        log10_p = (ln_vm + math.log(2 * dens0)) / math.log(10)
    else:
        p = 0.5 * (math.erf((v_m - mu) / (sigma * math.sqrt(2))) - math.erf((-v_m - mu) / (sigma * math.sqrt(2))))
        log10_p = math.log10(p) if p > 0 else -math.inf
    v_range = 1.2 if v_range is None else v_range
    log10_pu = min(0.0, (ln_vm + math.log(2 / v_range)) / math.log(10))
    log10_book = -half / tau / math.log(10)
    return {"tau": tau, "delay": delay, "fclk": fclk, "t_half": half, "t_left": t_left,
            "v_m": v_m, "log10_v_m": ln_vm / math.log(10), "sigma": sigma, "mean_offset": mean_offset,
            "p": 10 ** log10_p, "log10_p": log10_p, "rate": fclk * 10 ** log10_p,
            "log10_rate": log10_p + math.log10(fclk),
            "p_uniform": 10 ** log10_pu, "log10_p_uniform": log10_pu, "v_range": v_range,
            "p_book": 10 ** log10_book, "log10_p_book": log10_book,
            "log10_rate_book": log10_book + math.log10(fclk),
            "model": ("v (input relative to the trip point) ~ N(-mean_offset, sqrt(sigma_offset^2 + "
                      "sigma_noise^2)); not complete when |v| < v_m = v_delay exp(-(1/(2 fclk) - delay)/tau)")}


# =============================================================================== command line
def _main(argv: list[str] | None = None) -> int:
    import argparse
    import json
    ap = argparse.ArgumentParser(prog="python3 -m ufcimlatch.tau", description=__doc__.split("\n\n")[0])
    ap.add_argument("--dut", type=Path, default=REPO / "comparator" / "netlist" / "comparator.spice")
    ap.add_argument("--view", default="schematic")
    ap.add_argument("--cond", action="append", default=[], help="corner,temp,vcm (repeat); default: the 9 at 0.85 V")
    ap.add_argument("--workdir", type=Path, required=True)
    ap.add_argument("-j", "--jobs", type=int, default=2)
    ap.add_argument("--json", type=Path)
    ap.add_argument("--no-sim", action="store_true", help="evaluate the files of an earlier run in --workdir")
    a = ap.parse_args(argv)
    conds = [tuple(c.split(",")) for c in a.cond] or [(c, t, 0.85) for c in ("tt", "ss", "ff") for t in (-40, 27, 85)]
    t0 = time.monotonic()
    recs = run(a.view, a.dut, conds, a.workdir, a.jobs, simulate=not a.no_sim)
    for r in recs:
        if r["error"]:
            print(f"{r['corner']} {r['temperature']:g} {r['vcm']:g}: ERROR {r['error']}")
            continue
        p = r["parts"]
        print(f"{r['corner']} {r['temperature']:5g} {r['vcm']:.2f}: tau_op {r['tau_op'] * 1e12:7.1f} ps  "
              f"fit {r['tau_fit'] * 1e12:7.1f}  slope {r['tau_slope'] * 1e12:7.1f}  fit/op "
              f"{r['tau_fit'] / r['tau_op']:.3f}  slope/op {r['tau_slope'] / r['tau_op']:.3f}  gm "
              f"{r['gm'] * 1e6:.1f} uS  1/r {1 / r['r'] * 1e6:.2f} uS  C {r['c'] * 1e15:.2f} fF  "
              f"(par {p['c_par']['latn'] * 1e15:.2f})  C_ac {p['c_ac_mean'] * 1e15:.2f}  g_ac "
              f"{p['g_ac_mean'] * 1e6:.1f}  pz {p['tau_pz'] * 1e12 if p['tau_pz'] else 0:.1f}  "
              f"bound {p['series_bound']:.3%}  trip {p['trip'] * 1e3:+.4f} mV  "
              f"[{r['seconds']} s / {r['runs']}]")
    print(f"wall {time.monotonic() - t0:.1f} s; ngspice processes {len(TIMES)}: "
          + ", ".join(f"{t['corner']} {t['conditions']} cond {t['seconds']} s" for t in TIMES))
    chk = agreement(recs)
    print(("PASS " if chk["passed"] else "FAIL ") + chk["detail"])
    if a.json:
        a.json.write_text(json.dumps(recs, indent=1, default=str))
    return 0


if __name__ == "__main__":
    raise SystemExit(_main())

"""Transient noise sources for the comparator's devices, sized from ngspice's .noise analysis.

ngspice adds no device noise in a transient (see the facts file), so the noise bench runs a copy
of the DUT with one added noise current per device. This module:

1. sizes them (``size``): each device's operating point in the phase where it conducts, read from
   the DUT at DC (comparator/bench/noise_size.spice, one ngspice process per condition):
     evaluation (tail, input pair, latch nfets and pfets): clk = rstn = vlat, inp = inn = vcm, at
       the balanced (metastable) point latn = latp (a .nodeset starts both at the same value; a
       point with |latp - latn| or |sp - sn| above BAL_TOL is refused);
     reset (the four reset pfets): clk = rstn = 0.
   An identical copy of each device (the netlist's own instance line: model, W, L, nf, m and every
   other parameter) is held at those terminal voltages by ideal sources; its drain current flows
   through a 0 V ammeter into a noiseless 1-ohm current-controlled voltage source, so .noise of that
   node is the short-circuit (Norton) drain-current noise PSD in A^2/Hz, with the device's own
   contributions apart (ngspice's per-device vectors; the 1/f part is one of them). The copy's
   current must equal the device's current in the DUT (ID_RTOL, ID_ATOL), else the copy is not at
   the device's point and the sizing fails. The PSD used is the white part (total minus 1/f) at
   F_REF; its spread over BAND and the 1/f part's share of a decision's noise are reported.
   The output inverters (role "out") get no source: they switch only after latn/latp have
   regenerated, and their drains (outp, outn) feed nothing back into the latch; their noise
   cannot change a decision.

2. writes the noisy DUT (``noisy_netlist``): a copy of the DUT subcircuit (same name, same pins)
   with, per sized device, a unit Gaussian stream held for ts (``trrandom(2 ts td 1 0)``, td =
   TD_FRAC * ts; repeatable with ``.option seed=N``, which the file sets) and a current source from
   drain to source of sqrt(PSD / (2 ts)) times that stream times the phase gate (evaluation:
   v(clk)/v(vlat), reset: 1 - v(rstn)/v(vlat); see GATE). A Gaussian sequence of variance s^2 held for ts has
   the one-sided PSD 2 s^2 ts sinc^2(pi f ts): 2 s^2 ts at low frequency, 3 % down at 1/(10 ts).
   The file is a bench artifact written into the run folder, never the block.

3. checks the sources on a static case (``static_check``, comparator/bench/noise_static.spice): the
   same devices alone at their operating points with the sources that noisy_netlist writes (the
   same function writes both), the drain loaded by a noiseless R||C; the transient variance of
   the drain against the integral of .noise's output PSD (1/f part removed) weighted by the held
   sequence's sinc^2. Tolerance STATIC_TOL (see there).

4. the runner's DUT hook ``bench_dut(dut, rdir, conditions, env)`` (tool config
   ``dut_filter: "ufcimlatch.noise:bench_dut"``): sizes at the simulation's condition and returns
   the noisy netlist's path.

5. a diagnostic of the DC sizing (``trajectory``, comparator/bench/noise_traj.spice and
   noise_points.spice): the evaluation devices' PSD at instants of a balanced, noiseless
   evaluation, against the DC sizing. The devices do not sit at the balanced point while the input
   pair integrates (at ss, -40 °C, vcm 0.70 V the input pair carries 1.5x the DC value for 400 ps,
   the latch nfets up to 6.6x when they turn on), so ``peak_sizing`` (bench_dut's condition
   ``noise_point: trajectory_max``) gives an upper bound: each evaluation device at its largest PSD
   along that evaluation.

Errors (a missing or garbled ngspice output, an operating point not found or not balanced, a
copy that does not carry the device's current, a missing .noise vector, a PSD that is not
positive) raise CheckError with the reason: never a figure.
"""
from __future__ import annotations

import hashlib
import json
import math
import os
import re
import shutil
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from . import REPO, CheckError
from .devices import Device, devices, spice_path, subckt_lines
from .kits import get as get_kit

BENCH_DIR = REPO / "comparator" / "bench"
SIZE_DECK = BENCH_DIR / "noise_size.spice"
STATIC_DECK = BENCH_DIR / "noise_static.spice"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
CELL = "comparator"
NGSPICE_TIMEOUT_S = 1800  # a guard against a hung ngspice, not a bound on work

TS = 10e-12  # hold time of the Gaussian streams: sinc^2 is 0.97 at 1/(10 ts) = 10 GHz
F_REF = 1e9  # the white floor is read here (inside the band of a ~1 ns decision)
BAND = (1e8, 3e9)  # the band a ~1 ns decision sees; the white part's spread over it is reported
SWEEP = (1e3, 1e11, 20)  # .noise: start, stop, points per decade (1e9 is a grid point)
T_INT = 1e-9  # a decision's integration time, for the 1/f share (brief: "over ~1 ns")
T_OBS = 10e-6  # the span of decisions that 1/f noise can drift over (500 decisions at 50 MHz)
BAL_TOL = 1e-3  # V: |latp - latn| and |sp - sn| at the balanced point
ID_RTOL, ID_ATOL = 0.01, 1e-9  # the copy's drain current against the device's in the DUT
K_B = 1.380649e-23

ROLE_PHASE = {"tail": "evaluation", "input_p": "evaluation", "input_n": "evaluation",
              "latch_n_p": "evaluation", "latch_n_n": "evaluation", "latch_p_p": "evaluation",
              "latch_p_n": "evaluation", "reset": "reset"}
# The phase gate of each source: 1 while the device conducts, 0 in the other phase. Linear in
# v(clk) or v(rstn), not clipped: the benches drive clk and rstn from vss to vlat (clkbuf on
# Vdrv = vlat), and a clipped gate (max/min) made the transient about 20 % slower for nothing.
GATE = {"evaluation": "v(clk,vss)/v(vlat,vss)",
        "reset": "(1 - v(rstn,vss)/v(vlat,vss))"}
# The streams start at TD_FRAC * ts and change every ts after: a stream step that falls on the
# same instant as a pulse source's corner stopped a transient here ("timestep too small" at the
# clk edge at 1 ns with ts = 10 ps); (3 - sqrt(5))/2 of ts keeps the steps off any round time.
TD_FRAC = (3 - math.sqrt(5)) / 2
PINS = ("inp", "inn", "clk", "rstn", "outp", "outn", "vdd", "vlat", "vss")

# Static check: a noiseless load R_L || C_L on the drain, C_L = STATIC_TAU / (R_L || 1/gds), so
# that every node's band is about 1/(2 pi STATIC_TAU) = 1.06 GHz (the device's own capacitance adds
# a little). Far enough below 10 GHz, where the devices' .noise rises above its white floor (the
# reset pfets' by 9 % at 10 GHz, 88 % at 30 GHz; the source is white): with 50 fF on every drain
# (bands up to about 5 GHz) that rise gave ratios of 0.95 to 0.98 on the reset pfets and the input
# pair. STATIC_TSTOP of transient (the first STATIC_SKIP dropped); the variance's statistical error
# from STATIC_BATCHES batch variances.
STATIC_RL = 2e3
STATIC_TAU = 150e-12
STATIC_TSTOP = 2e-6
STATIC_SKIP = 2e-9
STATIC_BATCHES = 40
# The waveform is sampled (linearize) every STATIC_SAMPLE * ts, a step that is no multiple of ts:
# a node faster than ts varies within each hold (the process is cyclostationary with period ts),
# and samples at one fixed phase of the hold were measured 4 to 6 % below the time average on
# the fastest nodes (tail, input pair at the balanced point, reset pfets; R||C of about 30 ps).
STATIC_SAMPLE = (1 + math.sqrt(5)) / 2
# |var_tran / var_noise - 1| <= STATIC_TOL = 10 %: 4 standard errors of the variance (each 1.0 to
# 1.5 % with these settings, 6 %; a device whose error is above STATIC_STAT_MAX = 2 % is
# undecided and fails) plus 3.5 % for the rise of .noise's PSD above the band, which the white
# source does not carry (reported per device as "above_band": at most 3.3 %, reset pfets at ss,
# -40 °C; 2.4 % at tt 27 °C) and 0.5 % for the white part's spread over the band (under 1 %
# peak to peak) and the small-signal .noise against the large-signal transient. A factor 2 in the
# source's PSD gives a ratio 2 (or 0.5): 100 % (50 %) away from 1.
STATIC_TOL = 0.10
STATIC_STAT_MAX = 0.02


# ------------------------------------------------------------------------------- data
@dataclass
class DeviceNoise:
    name: str
    role: str
    phase: str
    model: str
    w: float
    l: float
    nf: int
    m: int
    d: str
    g: str
    s: str
    b: str
    volts: dict  # net -> V at the device's phase (the DUT's operating point)
    id_dut: float  # A, the device's current in the DUT (ngspice's id)
    id_copy: float  # A, the copy's current (ngspice's id)
    i_drain: float  # A, the copy's drain current through the ammeter (into the drain)
    gm: float
    gds: float
    psd: float  # A^2/Hz: white part of the drain-current noise at F_REF (what the source carries)
    psd_total_ref: float  # A^2/Hz: total (with 1/f) at F_REF
    band_spread: float  # (max - min) / psd of the white part over BAND
    flicker_corner: float  # Hz: where the 1/f part equals the white part at F_REF (0 if below SWEEP)
    flicker_share: float  # the 1/f part's variance over a T_INT decision, relative to the white part's
    psd_balanced: float = 0.0  # A^2/Hz: the white part at F_REF at the DC point (= psd unless raised)
    freq: list = field(repr=False, default_factory=list)
    white: list = field(repr=False, default_factory=list)  # A^2/Hz
    flicker: list = field(repr=False, default_factory=list)  # A^2/Hz

    @property
    def sigma(self) -> float:
        """A, the amplitude of the source per unit of the Gaussian stream at TS (for reports)."""
        return source_amplitude(self.psd, TS)


@dataclass
class Sizing:
    dut: str
    sha256: str
    conditions: dict  # corner, temperature (°C), vcm, vdd, vlat (V)
    balance: dict  # latn, latp, sn, sp at the balanced point (V), and the differences
    devices: list  # of DeviceNoise
    seconds: float = 0.0
    workdir: str = ""
    # "balanced": every source carries its device's PSD at the DC point of its phase; "trajectory_max":
    # the evaluation devices' raised to the largest along a balanced evaluation (see peak_sizing)
    point: str = "balanced"

    def device(self, name: str) -> DeviceNoise:
        for d in self.devices:
            if d.name == name:
                return d
        raise CheckError(f"sizing has no device {name}")

    def to_json(self) -> str:
        return json.dumps(asdict(self), indent=1)

    @staticmethod
    def from_json(text: str) -> "Sizing":
        try:
            raw = json.loads(text)
            devs = [DeviceNoise(**d) for d in raw.pop("devices")]
            return Sizing(devices=devs, **raw)
        except (ValueError, TypeError, KeyError) as e:
            raise CheckError(f"sizing file is garbled: {e}") from e


# ------------------------------------------------------------------------------- conditions
def conditions_si(conditions: dict) -> dict:
    """corner, temperature (°C), vcm, vdd, vlat (V) from a condition dict in datasheet units
    (the runner's: corner 'tt', temperature 27, vcm 0.85, vlat 1.2, ...). vdd, which only the
    output inverters see (they are not sized), defaults to vlat."""
    out: dict = {}
    corner = conditions.get("corner")
    if not isinstance(corner, str) or not re.fullmatch(r"[a-z]{2}(_mm)?", corner.strip()):
        raise CheckError(f"noise sizing: corner {corner!r} is not a model-library section name")
    out["corner"] = corner.strip()
    for key in ("temperature", "vcm", "vlat", "vdd"):
        v = conditions.get(key)
        if v is None and key == "vdd":
            v = out["vlat"]
        if v is None:
            raise CheckError(f"noise sizing: condition {key} is missing")
        try:
            out[key] = float(v)
        except (TypeError, ValueError) as e:
            raise CheckError(f"noise sizing: condition {key} = {v!r} is not a number") from e
        if not math.isfinite(out[key]):
            raise CheckError(f"noise sizing: condition {key} = {v!r} is not finite")
    if not 0.3 <= out["vlat"] <= 2.0 or not 0 < out["vcm"] < out["vlat"] + 0.5:
        raise CheckError(f"noise sizing: vlat {out['vlat']} V, vcm {out['vcm']} V out of range")
    return out


def _num(x: float) -> str:
    return f"{x:.12g}"


# ------------------------------------------------------------------------------- netlist reading
def instance_lines(netlist: Path, cell: str = CELL) -> dict[str, tuple[list[str], str, str]]:
    """{instance name: (its four nets in the netlist's order, model, parameter text)} of the
    X lines inside `cell` (read by ufcimlatch.devices.subckt_lines)."""
    p = Path(netlist)
    out: dict[str, tuple[list[str], str, str]] = {}
    for line in subckt_lines(p, cell):
        tok = line.split()
        if tok[0].lower().startswith("x"):
            first = next((i for i, t in enumerate(tok) if "=" in t), len(tok))
            if first != 6:
                raise CheckError(f"{p}: device line not of the form 'X d g s b model params': {line!r}")
            params = line.split(None, 6)[6] if len(line.split(None, 6)) > 6 else ""
            out[tok[0]] = (tok[1:5], tok[5], params)
    return out


def sized_devices(netlist: Path) -> list[Device]:
    """The devices that get a noise source: all but the output inverters."""
    devs = [d for d in devices(netlist, CELL) if d.role != "out"]
    unknown = [d.name for d in devs if d.role not in ROLE_PHASE]
    if unknown:
        raise CheckError(f"no phase for device(s) {', '.join(unknown)}")
    return devs


def _net_ok(net: str) -> str:
    if not re.fullmatch(r"[A-Za-z_][\w]*", net):
        raise CheckError(f"net name {net!r} cannot be used as a node name in the noise decks")
    return net.lower()


def _vnet(net: str) -> str:
    """ngspice vector of a DUT net in the sizing deck (pins are top-level nodes)."""
    n = net.lower()
    return f"v({n})" if n in PINS else f"v(x1.{n})"


# ------------------------------------------------------------------------------- ngspice
def _ngspice(workdir: Path, deck: str = "deck.spice", what: str = "noise deck") -> float:
    from .bench import tools
    if shutil.which("ngspice") is None:
        raise CheckError("ngspice is not installed")
    (workdir / ".spiceinit").write_text(SPICEINIT)
    t0 = time.monotonic()
    p = tools.run(["ngspice", "-b", deck], workdir, {**os.environ, "OMP_NUM_THREADS": "1"},
                  NGSPICE_TIMEOUT_S, f"ngspice ({what})")
    (workdir / "ngspice.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise CheckError(f"{what}: ngspice failed (exit {p.returncode}); see {workdir}/ngspice.log")
    if f"{what}: done" not in p.stdout:
        raise CheckError(f"{what}: ngspice did not reach the end of its control block; "
                         f"see {workdir}/ngspice.log")
    return time.monotonic() - t0


def _fill(template: Path, values: dict[str, str]) -> str:
    text = template.read_text()
    for k, v in values.items():
        text = text.replace(f"@{k}@", v)
    left = sorted(set(re.findall(r"@\w+@", text)))
    if left:
        raise CheckError(f"{template.name}: unfilled placeholders {left}")
    return text


def read_table(path: Path, names: list[str], rows: int | None = None) -> dict[str, np.ndarray]:
    """Columns `names` of a wrdata file (wr_vecnames, wr_singlescale): each must be present,
    each value a finite number, `rows` rows when given. Raises CheckError with the reason."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"ngspice output {path} is missing")
    lines = [ln.split() for ln in path.read_text(errors="replace").splitlines() if ln.strip()]
    if len(lines) < 2:
        raise CheckError(f"ngspice output {path} is empty or has no data row")
    head = [h.lower() for h in lines[0]]
    data = []
    for n, ln in enumerate(lines[1:], start=2):
        if len(ln) != len(head):
            raise CheckError(f"ngspice output {path} is garbled: line {n} has {len(ln)} values, "
                             f"the header {len(head)}")
        try:
            row = [float(x) for x in ln]
        except ValueError as e:
            raise CheckError(f"ngspice output {path} is garbled: line {n}: {e}") from e
        if not all(math.isfinite(x) for x in row):
            raise CheckError(f"ngspice output {path}: line {n} holds a value that is not finite")
        data.append(row)
    if rows is not None and len(data) != rows:
        raise CheckError(f"ngspice output {path}: {len(data)} rows, expected {rows}")
    arr = np.array(data)
    out = {}
    for name in names:
        key = name.lower()
        # the first column is the plot's scale; a vector of that name is also found there
        idx = [i for i, h in enumerate(head) if h == key]
        if not idx:
            raise CheckError(f"ngspice output {path} has no vector {name}")
        out[name] = arr[:, idx[-1]]
    return out


# ------------------------------------------------------------------------------- PSD from .noise
def noise_vectors(dev_path: str) -> tuple[str, str]:
    """ngspice's names of a device's total and 1/f noise vectors in a noise1 plot."""
    base = "onoise." + dev_path.lstrip("@")
    return base, base + ".1overf"


def psd_from_noise(path: Path, dev_path: str, what: str) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """(frequency, white PSD, 1/f PSD), A^2/Hz, of a copy from its .noise file (1-ohm transfer).

    The output spectrum must be the device's own total (it is the only noisy element of that
    output's circuit): a file where they differ was read from another output."""
    tot, fl = noise_vectors(dev_path)
    nsw = int(round(math.log10(SWEEP[1] / SWEEP[0]) * SWEEP[2])) + 1
    t = read_table(path, ["frequency", "onoise_spectrum", tot, fl], rows=nsw)
    f = t["frequency"]
    if abs(f[0] / SWEEP[0] - 1) > 1e-6 or abs(f[-1] / SWEEP[1] - 1) > 1e-6 or np.any(np.diff(f) <= 0):
        raise CheckError(f"{what}: .noise frequencies in {path} are not the sweep {SWEEP}")
    if np.any(np.abs(t["onoise_spectrum"] - t[tot]) > 1e-6 * np.abs(t[tot]) + 1e-30):
        raise CheckError(f"{what}: {path}: the output noise is not the device's own "
                         f"(another noisy element on that output?)")
    s_tot = t[tot] ** 2
    s_fl = t[fl] ** 2
    white = s_tot - s_fl
    if np.any(s_tot <= 0) or np.any(white <= 0):
        bad = f[np.argmax((s_tot <= 0) | (white <= 0))]
        raise CheckError(f"{what}: the noise PSD from {path} is not positive at {bad:.3g} Hz")
    return f, white, s_fl


def _loginterp(f: np.ndarray, y: np.ndarray, x: float) -> float:
    return float(np.exp(np.interp(math.log(x), np.log(f), np.log(y))))


def _logtrapz(f: np.ndarray, y: np.ndarray) -> float:
    """Integral of y df over the grid f (log-spaced), trapezoids in ln f of y*f."""
    lnf = np.log(f)
    g = y * f
    return float(np.sum((g[1:] + g[:-1]) * np.diff(lnf)) / 2)


def flicker_share(f: np.ndarray, white_ref: float, fl: np.ndarray, t_int: float = T_INT,
                  t_obs: float = T_OBS) -> float:
    """Variance of the 1/f part over a box integration of t_int, between 1/t_obs and the top of
    the sweep, relative to the white part's (white_ref / (2 t_int)). The 1/f part below the
    sweep's start is extended with the slope of its first decade."""
    x = np.pi * f * t_int
    h2 = np.sinc(x / np.pi) ** 2
    f_lo = 1.0 / t_obs
    if f_lo < f[0]:
        i1 = int(np.argmin(np.abs(f - 10 * f[0])))
        slope = math.log(fl[i1] / fl[0]) / math.log(f[i1] / f[0])
        fe = np.geomspace(f_lo, f[0], 41)[:-1]
        fle = fl[0] * (fe / f[0]) ** slope
        f = np.concatenate([fe, f])
        fl = np.concatenate([fle, fl])
        h2 = np.sinc(f * t_int) ** 2
    else:
        keep = f >= f_lo
        f, fl, h2 = f[keep], fl[keep], h2[keep]
    return _logtrapz(f, fl * h2) / (white_ref / (2 * t_int))


def source_amplitude(psd: float, ts: float) -> float:
    """A per unit of the Gaussian stream: a sequence of variance s^2 held for ts has the one-sided
    PSD 2 s^2 ts at low frequency, so s = sqrt(PSD / (2 ts))."""
    if not psd > 0 or not ts > 0:
        raise CheckError(f"noise source: PSD {psd!r} A^2/Hz and ts {ts!r} s must be positive")
    return math.sqrt(psd / (2 * ts))


def source_lines(dev: DeviceNoise, ts: float) -> list[str]:
    """The two lines of one device's noise source, in the DUT subcircuit's nets."""
    amp = source_amplitude(dev.psd, ts)
    gate = GATE[dev.phase]
    n = dev.name.lower()
    return [f"* {dev.name} ({dev.role}, {dev.phase}): white drain-current noise {dev.psd:.4e} A^2/Hz "
            f"at {F_REF:.3g} Hz; held {ts:.3g} s",
            f"vnz_{n} nz_{n} vss dc 0 trrandom(2 {_num(ts)} {_num(ts * TD_FRAC)} 1 0)",
            f"bnz_{n} {dev.d} {dev.s} I = {amp:.9e} * v(nz_{n},vss) * {gate}"]


# ------------------------------------------------------------------------------- sizing
def _copy_block(i: int, dev: Device, inst: tuple[list[str], str, str]) -> str:
    nets, model, params = inst
    d = _net_ok(dev.d)
    uniq = []
    for n in nets:
        n = _net_ok(n)
        if n not in uniq:
            uniq.append(n)
    others = [n for n in uniq if n != d]
    if sum(1 for n in nets if n.lower() == d) != 1:
        raise CheckError(f"device {dev.name}: its drain net {dev.d} is also another terminal's; "
                         f"the drain current cannot be read apart")
    lines = [f"* copy of {dev.name} ({dev.role}, {ROLE_PHASE[dev.role]})"]
    for n in others:
        lines.append(f"vb{i}_{n} c{i}_{n} 0 dc 0")
    lines += [f"vb{i}_{d} c{i}_{d}_s 0 dc 0", f"vam{i} c{i}_{d}_s c{i}_{d} 0", f"h{i} o{i} 0 vam{i} 1",
              f"xc{i} {' '.join(f'c{i}_{n.lower()}' for n in nets)} {model} {params}"]
    return "\n".join(lines)


def _copy_path(i: int, dev: Device) -> str:
    return f"@m.xc{i}.m{dev.model.lower()}"


def _op_reads(tag: str, devs: list[tuple[int, Device]], nets: list[str]) -> str:
    lines = []
    names = [_vnet(n) for n in nets]
    for i, dev in devs:
        lines.append(f"let id_{tag}_{i} = {spice_path(dev)}[id]")
        names.append(f"id_{tag}_{i}")
    for i, dev in devs:
        for n in dict.fromkeys(x.lower() for x in (dev.d, dev.g, dev.s, dev.b)):
            lines.append(f"alter vb{i}_{n} dc = {_vnet(n)}")
    lines.insert(len(devs), f"wrdata op_{tag}.txt {' '.join(names)}")
    return "\n".join(lines)


def write_size_deck(dut: Path, cond: dict, workdir: Path, kit: str = "sky130A") -> tuple[Path, list]:
    k = get_kit(kit, "comparator")
    dut = Path(dut).resolve()
    devs = sized_devices(dut)
    inst = instance_lines(dut)
    indexed = list(enumerate(devs, start=1))
    for _, dv in indexed:
        if dv.name not in inst:
            raise CheckError(f"device {dv.name} has no instance line in {dut}")
    nets = sorted({_net_ok(n) for dv in devs for n in (dv.d, dv.g, dv.s, dv.b)} | set(PINS))
    copies = "\n".join(_copy_block(i, dv, inst[dv.name]) for i, dv in indexed)
    ev = [(i, d) for i, d in indexed if ROLE_PHASE[d.role] == "evaluation"]
    rs = [(i, d) for i, d in indexed if ROLE_PHASE[d.role] == "reset"]
    if not ev or not rs:
        raise CheckError(f"{dut}: no device conducting in the {'evaluation' if not ev else 'reset'} phase")
    rc = []
    cnames = []
    for i, dv in indexed:
        p = _copy_path(i, dv)
        rc += [f"let ic_{i} = {p}[id]", f"let ia_{i} = i(vam{i})", f"let gm_{i} = {p}[gm]",
               f"let gds_{i} = {p}[gds]"]
        cnames += [f"ic_{i}", f"ia_{i}", f"gm_{i}", f"gds_{i}"]
    rc.append(f"wrdata op_copies.txt {' '.join(cnames)}")
    nz = []
    for i, dv in indexed:
        tot, fl = noise_vectors(_copy_path(i, dv))
        nz += [f"noise v(o{i}) vnin dec {SWEEP[2]} {_num(SWEEP[0])} {_num(SWEEP[1])} 1",
               "setplot previous", f"wrdata noise_{i}.txt onoise_spectrum {tot} {fl}"]
    deck = _fill(SIZE_DECK, {
        "lib": str(k.root / "libs.tech" / "combined" / "sky130.lib.spice"), "corner": cond["corner"],
        "dut": str(dut), "temp": _num(cond["temperature"]), "vdd": _num(cond["vdd"]),
        "vlat": _num(cond["vlat"]), "vcm": _num(cond["vcm"]), "vmid": _num(cond["vlat"] / 2),
        "copies": copies, "read_eval": _op_reads("eval", ev, nets),
        "read_reset": _op_reads("reset", rs, nets), "read_copies": "\n".join(rc), "noise": "\n".join(nz)})
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / "deck.spice"
    path.write_text(deck)
    return path, indexed


def read_sizing(workdir: Path, dut: Path, cond: dict, indexed: list[tuple[int, Device]]) -> Sizing:
    """The sizing from the outputs of a run of the sizing deck in `workdir`."""
    dut = Path(dut).resolve()
    nets = sorted({n.lower() for _, dv in indexed for n in (dv.d, dv.g, dv.s, dv.b)} | set(PINS))
    ev = [(i, d) for i, d in indexed if ROLE_PHASE[d.role] == "evaluation"]
    rs = [(i, d) for i, d in indexed if ROLE_PHASE[d.role] == "reset"]
    ops = {"evaluation": read_table(workdir / "op_eval.txt", [_vnet(n) for n in nets]
                                    + [f"id_eval_{i}" for i, _ in ev], rows=1),
           "reset": read_table(workdir / "op_reset.txt", [_vnet(n) for n in nets]
                               + [f"id_reset_{i}" for i, _ in rs], rows=1)}
    cop = read_table(workdir / "op_copies.txt",
                     [f"{x}_{i}" for i, _ in indexed for x in ("ic", "ia", "gm", "gds")], rows=1)
    e = ops["evaluation"]
    bal = {n: float(e[_vnet(n)][0]) for n in ("latn", "latp", "sn", "sp")}
    bal["latp_minus_latn"] = bal["latp"] - bal["latn"]
    bal["sp_minus_sn"] = bal["sp"] - bal["sn"]
    if abs(bal["latp_minus_latn"]) > BAL_TOL or abs(bal["sp_minus_sn"]) > BAL_TOL:
        raise CheckError(f"noise sizing: the evaluation operating point is not the balanced one: "
                         f"latp - latn = {bal['latp_minus_latn'] * 1e3:.4g} mV, sp - sn = "
                         f"{bal['sp_minus_sn'] * 1e3:.4g} mV (limit {BAL_TOL * 1e3:g} mV)")
    out = []
    for i, dv in indexed:
        phase = ROLE_PHASE[dv.role]
        op = ops[phase]
        tag = "eval" if phase == "evaluation" else "reset"
        volts = {n: float(op[_vnet(n)][0]) for n in dict.fromkeys(x.lower() for x in (dv.d, dv.g, dv.s, dv.b))}
        id_dut = float(op[f"id_{tag}_{i}"][0])
        id_copy = float(cop[f"ic_{i}"][0])
        if abs(id_copy - id_dut) > ID_RTOL * abs(id_dut) + ID_ATOL:
            raise CheckError(f"noise sizing: the copy of {dv.name} does not find the device's operating "
                             f"point: {id_copy:.6g} A in the copy, {id_dut:.6g} A in the DUT ({phase})")
        f, white, fl = psd_from_noise(workdir / f"noise_{i}.txt", _copy_path(i, dv), f"device {dv.name}")
        psd = _loginterp(f, white, F_REF)
        inband = (f >= BAND[0] * (1 - 1e-9)) & (f <= BAND[1] * (1 + 1e-9))
        spread = float((white[inband].max() - white[inband].min()) / psd)
        above = fl >= psd
        corner = float(f[np.nonzero(above)[0][-1]]) if above.any() else 0.0
        out.append(DeviceNoise(
            name=dv.name, role=dv.role, phase=phase, model=dv.model, w=dv.w, l=dv.l, nf=dv.nf, m=dv.m,
            d=dv.d.lower(), g=dv.g.lower(), s=dv.s.lower(), b=dv.b.lower(), volts=volts, id_dut=id_dut,
            id_copy=id_copy, i_drain=float(cop[f"ia_{i}"][0]), gm=float(cop[f"gm_{i}"][0]),
            gds=float(cop[f"gds_{i}"][0]), psd=psd, psd_balanced=psd, psd_total_ref=_loginterp(f, white + fl, F_REF),
            band_spread=spread, flicker_corner=corner, flicker_share=flicker_share(f, psd, fl),
            freq=f.tolist(), white=white.tolist(), flicker=fl.tolist()))
    return Sizing(dut=str(dut), sha256=hashlib.sha256(dut.read_bytes()).hexdigest(), conditions=dict(cond),
                  balance=bal, devices=out, workdir=str(workdir))


def size(dut: Path, conditions: dict, workdir: Path, kit: str = "sky130A") -> Sizing:
    """Size the noise sources of `dut` at one condition (datasheet units, see conditions_si):
    one ngspice process in `workdir`. Writes sizing.json there and returns the Sizing."""
    cond = conditions_si(conditions)
    workdir = Path(workdir)
    _, indexed = write_size_deck(dut, cond, workdir, kit)
    seconds = _ngspice(workdir, what="noise_size")
    sz = read_sizing(workdir, dut, cond, indexed)
    sz.seconds = seconds
    (workdir / "sizing.json").write_text(sz.to_json())
    return sz


# ------------------------------------------------------------------------------- noisy netlist
def noisy_netlist(dut: Path, sizing: Sizing, out: Path, ts: float = TS, seed: int | None = None) -> Path:
    """Write into `out` a copy of the DUT netlist whose subcircuit (same name, same pins) carries
    one noise source per sized device (see the module's text), and `.option seed=<seed>`.

    The DUT must be the netlist that was sized (same devices, nets and sizes)."""
    dut = Path(dut)
    if seed is None or isinstance(seed, bool) or int(seed) != seed or int(seed) < 1:
        raise CheckError(f"noisy netlist: a fixed seed (a positive integer) is needed, got {seed!r}")
    text = dut.read_text()
    have = {d.name: d for d in sized_devices(dut)}
    names = {d.name for d in sizing.devices}
    if set(have) != names:
        raise CheckError(f"noisy netlist: the sizing's devices {sorted(names)} are not the DUT's "
                         f"{sorted(have)}")
    for d in sizing.devices:
        h = have[d.name]
        if (h.d.lower(), h.s.lower(), h.model, h.w, h.l, h.nf, h.m) != (d.d, d.s, d.model, d.w, d.l, d.nf, d.m):
            raise CheckError(f"noisy netlist: device {d.name} of {dut} is not the one sized")
    low = text.lower()
    for d in sizing.devices:
        n = d.name.lower()
        if re.search(rf"\b(nz_{n}|vnz_{n}|bnz_{n})\b", low):
            raise CheckError(f"noisy netlist: {dut} already has a name nz_{n}, vnz_{n} or bnz_{n}")
    lines = text.splitlines()
    start = next((i for i, ln in enumerate(lines)
                  if [t.lower() for t in ln.split()[:1]] == [".subckt"] and ln.split()[1:2] == [CELL]), None)
    if start is None:
        raise CheckError(f"noisy netlist: no .subckt {CELL} in {dut}")
    end = next((i for i in range(start + 1, len(lines)) if lines[i].strip().lower().startswith(".ends")), None)
    if end is None:
        raise CheckError(f"noisy netlist: .subckt {CELL} in {dut} has no .ends")
    c = sizing.conditions
    add = [f"* >>> noise sources (ufcimlatch.noise.noisy_netlist): a bench artifact, not the block",
           f"* sized at {c['corner']}, {c['temperature']:g} degC, vcm {c['vcm']:g} V, vlat {c['vlat']:g} V "
           f"from {sizing.dut} (sha256 {sizing.sha256[:12]}), point {sizing.point}",
           f"* current = sqrt(PSD / (2 ts)) * N(0,1) held for ts = {ts:g} s, times the phase gate"]
    for d in sizing.devices:
        add += source_lines(d, ts)
    add.append("* <<< noise sources")
    new = lines[:end] + add + lines[end:] + ["", f".option seed={int(seed)}", ""]
    head = [f"* Noisy copy of {dut.name} for the noise bench (ufcimlatch.noise): written into the run "
            f"folder, never committed as the block"]
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(head + new))
    return out


POINTS = ("balanced", "trajectory_max")


def peak_sizing(sizing: Sizing, traj: dict) -> Sizing:
    """A copy of `sizing` whose evaluation devices carry the largest white PSD found along the
    balanced evaluation (`traj`, from trajectory()) or at the DC point, whichever is larger: an
    upper bound of each device's PSD along that evaluation (at the sampled times). The reset pfets
    keep theirs."""
    out = Sizing.from_json(sizing.to_json())
    out.point = "trajectory_max"
    for d in out.devices:
        if d.phase != "evaluation":
            continue
        t = traj["devices"].get(d.name)
        if t is None or not t["psd"]:
            raise CheckError(f"peak sizing: the trajectory has no PSD for {d.name}")
        d.psd = max(d.psd_balanced, max(t["psd"]))
    return out


def _cache_key(dut: Path, cond: dict, kit: str, point: str = "balanced") -> str:
    h = hashlib.sha256(Path(dut).read_bytes())
    h.update(json.dumps({"cond": cond, "kit": kit, "sweep": SWEEP, "fref": F_REF, "point": point},
                        sort_keys=True).encode())
    h.update(Path(__file__).read_bytes())
    return h.hexdigest()[:20]


def bench_dut(dut: Path, rdir: Path, conditions: dict, env: dict) -> Path:
    """The runner's DUT hook (dut_filter "ufcimlatch.noise:bench_dut").

    Sizes the sources at the simulation's condition (corner, temperature, vcm, vlat[, vdd] in
    datasheet units; one ngspice process, about 10 s, in rdir/noise_sizing/) and writes
    rdir/comparator_noisy.spice with `.option seed=<seed>` (the `seed` condition, else the
    runner's `random`); ts from the condition `noise_ts` (ps) if given, else TS. The condition
    `noise_point` picks the sizing point: "balanced" (default; the DC point of each device's phase)
    or "trajectory_max" (the evaluation devices at their largest PSD along a balanced noiseless
    evaluation, peak_sizing; two more ngspice processes, about 20 s). A sizing of the same DUT text
    at the same condition and point made earlier in the same run (the folder above rdir,
    noise_sizing_cache/) is reused. Returns the noisy netlist's path."""
    rdir = Path(rdir)
    seed = conditions.get("seed", conditions.get("random"))
    try:
        seed = int(float(seed))
    except (TypeError, ValueError) as e:
        raise CheckError(f"bench_dut: no usable seed in the conditions (seed/random = {seed!r})") from e
    ts = TS
    if conditions.get("noise_ts") is not None:
        ts = float(conditions["noise_ts"]) * 1e-12
        if not 0 < ts <= 100e-12:
            raise CheckError(f"bench_dut: noise_ts {conditions['noise_ts']!r} ps out of (0, 100]")
    kit = str(conditions.get("PDK") or "sky130A")
    point = str(conditions.get("noise_point") or "balanced")
    if point not in POINTS:
        raise CheckError(f"bench_dut: noise_point {point!r} is not one of {', '.join(POINTS)}")
    cond = conditions_si(conditions)
    cache = rdir.parent / "noise_sizing_cache"
    key = _cache_key(dut, cond, kit, point)
    cached = cache / f"{key}.json"
    if cached.is_file():
        sz = Sizing.from_json(cached.read_text())
    else:
        sz = size(dut, cond, rdir / "noise_sizing", kit)
        if point == "trajectory_max":
            sz = peak_sizing(sz, trajectory(dut, cond, rdir / "noise_trajectory", kit=kit, sizing=sz))
        cache.mkdir(parents=True, exist_ok=True)
        tmp = cache / f"{key}.{os.getpid()}.{id(sz)}.tmp"
        tmp.write_text(sz.to_json())
        os.replace(tmp, cached)
    (rdir / "noise_sizing.json").write_text(sz.to_json())
    return noisy_netlist(dut, sz, rdir / "comparator_noisy.spice", ts=ts, seed=seed)


# ------------------------------------------------------------------------------- static check
def read_raw(path: Path, names: list[str]) -> dict[str, np.ndarray]:
    """Vectors `names` (and the scale, "time") of an ngspice binary raw file of real data.
    Raises CheckError when the file is missing, garbled or cut short."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"raw file {path} is missing")
    blob = path.read_bytes()
    mark = blob.find(b"Binary:\n")
    if mark < 0:
        raise CheckError(f"raw file {path} is garbled: no 'Binary:' section")
    head = blob[:mark].decode(errors="replace").splitlines()
    try:
        nvar = int(next(ln.split(":", 1)[1] for ln in head if ln.startswith("No. Variables:")))
        npts = int(next(ln.split(":", 1)[1] for ln in head if ln.startswith("No. Points:")))
        flags = next(ln.split(":", 1)[1].strip() for ln in head if ln.startswith("Flags:"))
        vi = head.index("Variables:")
    except (StopIteration, ValueError) as e:
        raise CheckError(f"raw file {path} is garbled: header {e}") from e
    if "complex" in flags:
        raise CheckError(f"raw file {path} holds complex data, not a transient")
    var = [ln.split()[1].lower() for ln in head[vi + 1:vi + 1 + nvar]]
    if len(var) != nvar:
        raise CheckError(f"raw file {path} is garbled: {len(var)} variables listed, {nvar} announced")
    data = blob[mark + len(b"Binary:\n"):]
    if len(data) < nvar * npts * 8:
        raise CheckError(f"raw file {path} is cut short: {len(data)} bytes, {nvar * npts * 8} expected")
    arr = np.frombuffer(data[:nvar * npts * 8], dtype="<f8").reshape(npts, nvar)
    if not np.all(np.isfinite(arr)):
        raise CheckError(f"raw file {path} holds values that are not finite")
    out = {}
    for n in ["time"] + list(names):
        if n.lower() not in var:
            raise CheckError(f"raw file {path} has no vector {n}")
        out[n] = arr[:, var.index(n.lower())]
    return out


def static_cl(dev: DeviceNoise) -> float:
    """The load capacitance of a device's drain in the static check (see STATIC_TAU)."""
    if not dev.gds >= 0:
        raise CheckError(f"static check: {dev.name} has gds {dev.gds!r}")
    return STATIC_TAU * (1 / STATIC_RL + dev.gds)


def _static_cell(i: int, dev: DeviceNoise, inst: tuple[list[str], str, str], ts: float) -> tuple[str, list[str]]:
    nets, model, params = inst
    ports = list(dict.fromkeys([n.lower() for n in nets] + ["clk", "rstn", "vlat", "vss"]))
    lines = [f".subckt nzcell{i} {' '.join(ports)}",
             f"{dev.name} {' '.join(n.lower() for n in nets)} {model} {params}"]
    lines += source_lines(dev, ts)
    lines.append(".ends")
    return "\n".join(lines), ports


def write_static_deck(sizing: Sizing, workdir: Path, ts: float = TS, seed: int = 1,
                      tstop: float = STATIC_TSTOP, kit: str = "sky130A") -> tuple[Path, list]:
    k = get_kit(kit, "comparator")
    dut = Path(sizing.dut)
    inst = instance_lines(dut)
    c = sizing.conditions
    cells, top, save, nz, items = [], [], [], [], []
    for i, dev in enumerate(sizing.devices, start=1):
        if dev.name not in inst:
            raise CheckError(f"static check: device {dev.name} has no instance line in {dut}")
        cell, ports = _static_cell(i, dev, inst[dev.name], ts)
        cells.append(cell)
        phase_v = {"clk": c["vlat"] if dev.phase == "evaluation" else 0.0,
                   "rstn": c["vlat"] if dev.phase == "evaluation" else 0.0, "vlat": c["vlat"], "vss": 0.0}
        top.append(f"* {dev.name} ({dev.role}, {dev.phase}) at its operating point")
        for p in ports:
            v = dev.volts.get(p, phase_v.get(p))
            if v is None:
                raise CheckError(f"static check: no voltage for net {p} of {dev.name}")
            if p == dev.d:
                top += [f"vs{i}_{p} s{i}_{p}_src 0 dc {_num(v + dev.i_drain * STATIC_RL)}",
                        f"rl{i} s{i}_{p}_src s{i}_{p} {_num(STATIC_RL)} noisy=0",
                        f"cl{i} s{i}_{p} 0 {_num(static_cl(dev))}"]
            else:
                top.append(f"vs{i}_{p} s{i}_{p} 0 dc {_num(v)}")
        top.append(f"xst{i} {' '.join(f's{i}_{p}' for p in ports)} nzcell{i}")
        node = f"s{i}_{dev.d}"
        save.append(f"v({node})")
        path = f"@m.xst{i}.{dev.name.lower()}.m{dev.model.lower()}"
        tot, fl = noise_vectors(path)
        nz += [f"noise v({node}) vnin dec {SWEEP[2]} {_num(SWEEP[0])} {_num(SWEEP[1])} 1",
               "setplot previous", f"wrdata static_noise_{i}.txt onoise_spectrum {tot} {fl}"]
        items.append((i, dev, node, path))
    deck = _fill(STATIC_DECK, {
        "lib": str(k.root / "libs.tech" / "combined" / "sky130.lib.spice"), "corner": c["corner"],
        "temp": _num(c["temperature"]), "option_seed": f".option seed={int(seed)}",
        "cells": "\n\n".join(cells), "top": "\n".join(top), "save": "save " + " ".join(save),
        "tstep": _num(ts * STATIC_SAMPLE), "tstop": _num(tstop), "noise": "\n".join(nz)})
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / "deck.spice"
    path.write_text(deck)
    return path, items


def compare_static(workdir: Path, items: list, ts: float, tstop: float, tol: float = STATIC_TOL,
                   sizing: Sizing | None = None) -> list[dict]:
    """Per device: the transient variance of its drain node against .noise's (see static_check)."""
    raw = read_raw(workdir / "static.raw", [f"v({node})" for _, _, node, _ in items])
    t = raw["time"]
    if t[-1] < tstop * (1 - 1e-9):
        raise CheckError(f"static check: the transient stopped at {t[-1]:.4g} s, before {tstop:.4g} s")
    keep = t >= STATIC_SKIP
    out = []
    for i, dev, node, path in items:
        x = raw[f"v({node})"][keep]
        x = x - x.mean()
        var_t = float(np.mean(x * x))
        batches = np.array_split(x, STATIC_BATCHES)
        bv = np.array([np.mean(b * b) for b in batches])
        stat = float(np.std(bv, ddof=1) / math.sqrt(len(bv)) / var_t) if var_t > 0 else math.inf
        f, white, fl = psd_from_noise(workdir / f"static_noise_{i}.txt", path, f"static check {dev.name}")
        hold = np.sinc(f * ts) ** 2
        var_n = _logtrapz(f, white * hold)
        var_n_flat = _logtrapz(f, white)
        var_fl = _logtrapz(f, fl)
        ratio = var_t / var_n
        # the share of .noise's variance from the device PSD's rise above its white floor (mostly
        # above 10 GHz): the expectation with the device's PSD held at its floor, against var_n
        above = float("nan")
        if sizing is not None:
            sd = sizing.device(dev.name)
            if len(sd.white) == len(f):
                above = 1 - _logtrapz(f, white * hold * sd.psd / np.array(sd.white)) / var_n
        passed = abs(ratio - 1) <= tol and stat <= STATIC_STAT_MAX
        why = ("within tolerance" if passed else
               f"statistical error {stat:.1%} above {STATIC_STAT_MAX:.0%}: undecided" if stat > STATIC_STAT_MAX else
               f"transient variance {ratio:.3f} x .noise's, outside 1 ± {tol:g}")
        out.append({"device": dev.name, "role": dev.role, "phase": dev.phase, "node": node,
                    "var_tran": var_t, "var_noise": var_n, "var_noise_no_hold": var_n_flat,
                    "var_noise_flicker": var_fl, "above_band": above, "ratio": ratio, "stat_error": stat,
                    "passed": passed, "why": why})
    return out


def static_check(dut: Path, conditions: dict, workdir: Path, view: str = "schematic", seed: int = 1,
                 ts: float = TS, tstop: float = STATIC_TSTOP, tol: float = STATIC_TOL,
                 kit: str = "sky130A", sizing: Sizing | None = None) -> dict:
    """The static-case check of the noise sources at one condition (datasheet units).

    Sizes `dut` (unless `sizing` is given), then runs comparator/bench/noise_static.spice: every
    sized device alone at its operating point with the source noisy_netlist writes for it, its
    drain on a noiseless R_L || C_L; the transient variance of each drain (held Gaussian streams,
    no device noise) against the integral of .noise's output PSD of the same node without the
    device's 1/f part, times sinc^2(pi f ts) (the held sequence's spectrum). Passes when every
    device's ratio is within 1 ± tol and its statistical error is at most STATIC_STAT_MAX.

    Returns {"check", "kit", "block", "passed", "detail", "devices": [per device numbers],
    "conditions", "ts", "tstop", "seed", "runs", "seconds", "workdir"}. A failed run, a missing
    or garbled output raise CheckError (never a pass)."""
    workdir = Path(workdir)
    t0 = time.monotonic()
    runs = 0
    if sizing is None:
        sizing = size(dut, conditions, workdir / "sizing", kit)
        runs += 1
    deck, items = write_static_deck(sizing, workdir / "static", ts, seed, tstop, kit)
    _ngspice(deck.parent, what="noise_static")
    runs += 1
    devs = compare_static(deck.parent, items, ts, tstop, tol, sizing)
    passed = bool(devs) and all(d["passed"] for d in devs)
    c = sizing.conditions
    where = f"{c['corner']} {c['temperature']:g} °C vcm {c['vcm']:g} V"
    parts = [f"{d['device']} ({d['role']}): ratio {d['ratio']:.3f} ± {d['stat_error']:.3f} "
             f"{'pass' if d['passed'] else 'FAIL (' + d['why'] + ')'}" for d in devs]
    res = {"check": f"noise sources static {view}", "kit": kit, "block": "comparator", "passed": passed,
           "detail": f"{where}: transient variance / .noise variance (1/f removed, hold sinc^2), "
                     f"tolerance ±{tol:.0%}; " + "; ".join(parts),
           "devices": devs, "conditions": c, "ts": ts, "tstop": tstop, "seed": seed, "runs": runs,
           "seconds": time.monotonic() - t0, "workdir": str(workdir)}
    (workdir / "static_check.json").write_text(json.dumps(res, indent=1))
    return res


# ------------------------------------------------------------------------------- diagnostic
TRAJ_DECK = BENCH_DIR / "noise_traj.spice"
POINTS_DECK = BENCH_DIR / "noise_points.spice"
TRAJ_TIMES = (100e-12, 150e-12, 200e-12, 250e-12, 300e-12, 400e-12, 600e-12, 1000e-12)


def trajectory(dut: Path, conditions: dict, workdir: Path, times: tuple = TRAJ_TIMES,
               t_dr: float = 100e-12, kit: str = "sky130A", sizing: Sizing | None = None) -> dict:
    """A diagnostic of the DC sizing, not a gate: the evaluation devices' drain-current noise
    (white part at F_REF) along a balanced, noiseless evaluation (noise_traj.spice: inp = inn =
    vcm, ideal 50 ps clk edge, rstn t_dr later) at `times` after the clk edge's 50 % point,
    against the PSD the sources carry (sized at the DC balanced point). Two ngspice processes
    (plus one sizing unless `sizing` is given). Returns {"times", "devices": {name: {"role",
    "psd_sized", "psd", "id"}}, "nodes": {net: [V at each time]}, "seconds"}."""
    cond = conditions_si(conditions)
    workdir = Path(workdir)
    k = get_kit(kit, "comparator")
    t0 = time.monotonic()
    dut = Path(dut).resolve()
    if sizing is None:
        sizing = size(dut, cond, workdir / "sizing", kit)
    devs = [d for d in sized_devices(dut) if ROLE_PHASE[d.role] == "evaluation"]
    inst = instance_lines(dut)
    nets = sorted({_net_ok(n) for dv in devs for n in (dv.d, dv.g, dv.s, dv.b)})
    lib = str(k.root / "libs.tech" / "combined" / "sky130.lib.spice")
    tw = workdir / "traj"
    tw.mkdir(parents=True, exist_ok=True)
    tstop = 1e-9 + max(times) + 100e-12
    (tw / "deck.spice").write_text(_fill(TRAJ_DECK, {
        "lib": lib, "corner": cond["corner"], "dut": str(dut), "temp": _num(cond["temperature"]),
        "vdd": _num(cond["vdd"]), "vlat": _num(cond["vlat"]), "vcm": _num(cond["vcm"]),
        "tdr": _num(t_dr), "tstop": _num(tstop), "vectors": " ".join(_vnet(n) for n in nets)}))
    _ngspice(tw, what="noise_traj")
    w = read_table(tw / "traj.txt", ["time"] + [_vnet(n) for n in nets])
    if w["time"][-1] < tstop * (1 - 1e-9):
        raise CheckError(f"trajectory: the transient stopped at {w['time'][-1]:.4g} s, before {tstop:.4g} s")
    at = {n: [float(np.interp(1e-9 + t, w["time"], w[_vnet(n)])) for t in times] for n in nets}
    indexed = list(enumerate(devs, start=1))
    pts = []
    for j in range(len(times)):
        pts.append(f"* point {j}: {times[j] * 1e12:g} ps after the clk edge")
        for i, dv in indexed:
            for n in dict.fromkeys(x.lower() for x in (dv.d, dv.g, dv.s, dv.b)):
                pts.append(f"alter vb{i}_{n} dc = {_num(at[n][j])}")
        pts.append("op")
        pts.append(f"wrdata op_{j}.txt " + " ".join(f"ic_{i}" for i, _ in indexed))
        for i, dv in indexed:
            pts.insert(len(pts) - 1, f"let ic_{i} = {_copy_path(i, dv)}[id]")
        for i, dv in indexed:
            tot, fl = noise_vectors(_copy_path(i, dv))
            pts += [f"noise v(o{i}) vnin dec {SWEEP[2]} {_num(SWEEP[0])} {_num(SWEEP[1])} 1",
                    "setplot previous", f"wrdata noise_{j}_{i}.txt onoise_spectrum {tot} {fl}"]
    pw = workdir / "points"
    pw.mkdir(parents=True, exist_ok=True)
    (pw / "deck.spice").write_text(_fill(POINTS_DECK, {
        "lib": lib, "corner": cond["corner"], "temp": _num(cond["temperature"]),
        "copies": "\n".join(_copy_block(i, dv, inst[dv.name]) for i, dv in indexed),
        "points": "\n".join(pts)}))
    _ngspice(pw, what="noise_points")
    out = {"times": list(times), "devices": {}, "nodes": at, "conditions": cond}
    for i, dv in indexed:
        psd, ids = [], []
        for j in range(len(times)):
            f, white, _ = psd_from_noise(pw / f"noise_{j}_{i}.txt", _copy_path(i, dv), f"{dv.name} point {j}")
            psd.append(_loginterp(f, white, F_REF))
            ids.append(float(read_table(pw / f"op_{j}.txt", [f"ic_{i}"], rows=1)[f"ic_{i}"][0]))
        out["devices"][dv.name] = {"role": dv.role, "psd_sized": sizing.device(dv.name).psd, "psd": psd, "id": ids}
    out["seconds"] = time.monotonic() - t0
    (workdir / "trajectory.json").write_text(json.dumps(out, indent=1))
    return out

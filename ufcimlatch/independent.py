"""Independent checks of the datasheet's figures (delay, energy, kickback, dv_out; offset; droop).

Each figure has its own hand-written deck, comparator/bench/ind_<figure>.spice, written apart from
the datasheet benches (comparator/xschem/tb_*.sch): not netlisted by xschem, its own clock/reset
drivers (two inverters of kit lvt devices, L 0.35 um), its own timing, and its own measurement:
the deck only writes waveforms with `wrdata`; the figures are computed here with numpy.

One ngspice process runs every condition of one corner (the model library is loaded once, about
10 s here): the deck's condition block is written once per (temperature, vcm[, swept value]), each
time `alterparam ...; reset; option temp=...`. Each waveform file also carries the temperature,
vcm, vid and t_dR the simulator applied (probe sources), and `read_wave` refuses a file whose
probes are not the condition asked for, or that is missing, empty, garbled or truncated (a run
that did not reach its stop time): such a file never gives a figure.

The offset (a Monte Carlo figure, MC_FIGURES) has its own deck and method: see the section
"offset" below (continuous clocking and a slow vid ramp per sample, centred on the datasheet
bench's trip point of the same sample; the bench bisects from the reset state).

The droop (DROOP_FIGURES: figure "droop", the datasheet's droop_step records dd_step, wrong_step,
glitch_step per decision) has its own deck and method too: see the section "droop" below (the same
pin droop by another source model, a current sink on the pin behind the nominal source; its own
drivers and t_s measured from its own clk pin), and beside it run_droop_static, the static offset
shift at the drooped supply (the reference for the datasheet's droop_offset). "droop" is not in
FIGURES or MC_FIGURES: the sign-off does not run it (yet).

API (called by ufcimlatch.signoff):
  run(figure, view, dut_netlist, kit, points, cond, workdir, jobs)
      -> {(corner, temp, vcm, sign[, swept value]): {"value", "error", "conditions", "sweep", "parts", "seconds"}}
  compare(figure, reported_records, independent, tol=None, param=None) -> [pair, ...]
  agreement_check(figure, view, kit, pairs, tol=None) -> check dict "<figure> independent <view>"
"""
from __future__ import annotations

import math
import os
import re
import shutil
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import REPO, CheckError
from .kits import get as get_kit

BENCH_DIR = REPO / "comparator" / "bench"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
MIN_POINTS = 100
NGSPICE_TIMEOUT_S = 1800  # a guard against a hung ngspice, not a bound on work
T1 = 2e-9  # centre of the first rising clock edge at the drivers' inputs (the decks' t1)
TIN = 50e-12  # the ideal edges at the drivers' inputs (the decks' tin)
FIGURES = ("delay", "energy", "kickback", "dv_out")
MC_FIGURES = ("offset",)  # Monte Carlo figures: per-sample trip points and their population
# the conditions that a run needs (SI), as the datasheet names them (dv_out also reads t_dv, see T_DV)
COND_NAMES = ("vdd", "vlat", "vid", "t_dR", "cload", "fclk", "cin")
SWEEPABLE = ("vdd", "vlat", "vid", "t_dR")
PROBES = ("v(c_temp)", "v(c_vcm)", "v(c_vid)", "v(c_tdr)")

# Agreement tolerances, |reported - independent| <= tol * |reported| (see comparator/bench/README.md,
# "Independent checks", for the measured spread they cover and the faults they catch).
TOL = {"delay": 0.05, "energy": 0.05, "kickback": 0.05, "dv_out": 0.10}
# An absolute floor under the relative tolerance, where a figure can be near zero: dv_out read
# 500 ps after the clock when the latch has barely left its reset (t_dR 400 ps at ss, -40 °C:
# about 1 mV, where the two decks were measured 0.19 mV apart on the extracted netlist). A factor
# of 2 on the other points (tens to hundreds of mV) stays far past it.
ABS_FLOOR = {"dv_out": 0.5e-3}
UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "µs": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15,
         "J": 1.0, "nJ": 1e-9, "pJ": 1e-12, "fJ": 1e-15, "aJ": 1e-18,
         "V": 1.0, "mV": 1e-3, "uV": 1e-6, "µV": 1e-6}
DISPLAY = {"delay": ("ns", 1e-9), "energy": ("fJ", 1e-15), "kickback": ("mV", 1e-3), "dv_out": ("mV", 1e-3),
           "offset": ("mV", 1e-3)}
NO_DECISION_S = 1.0  # the datasheet delay bench writes 1 s when the output never crossed
# dv_out is read this long after the clk pin's 50 % crossing unless cond["t_dv"] says otherwise:
# the time the datasheet states for its dv_out ("500 ps after the clk pin's 50 % crossing")
T_DV = 500e-12


@dataclass(frozen=True)
class Deck:
    file: str
    columns: tuple[str, ...]  # wrdata vectors after time
    periods: float  # stop time = T1 + periods * per
    decisions: dict  # measured decision k -> sign


DECKS = {
    "delay": Deck("ind_delay.spice", PROBES + ("v(vdd)", "v(vlat)", "v(clk)", "v(rstn)", "v(outp)", "v(outn)"),
                  2.5, {2: "-", 3: "+"}),
    "dv_out": Deck("ind_dv_out.spice", PROBES + ("v(vdd)", "v(vlat)", "v(clk)", "v(x1.latp)", "v(x1.latn)"),
                   2.5, {2: "-", 3: "+"}),
    "energy": Deck("ind_energy.spice", PROBES + ("v(vdd)", "v(vlat)", "v(vdrv)", "v(clk)", "v(rstn)",
                                                 "i(vdd_s)", "i(vlat_s)", "i(vdrv_s)", "i(vam_ck)", "i(vam_rs)"),
                   5.875, {3: "+", 4: "-", 5: "+", 6: "-"}),
    "kickback": Deck("ind_kickback.spice", PROBES + ("v(vdd)", "v(vlat)", "v(clk)", "v(inp)", "v(inn)"),
                     2.75, {2: "-", 3: "+"}),
}


def _fig(figure: str) -> str:
    if figure not in FIGURES:
        raise CheckError(f"unknown figure {figure!r}: the independent checks are {', '.join(FIGURES)}")
    return figure


# ------------------------------------------------------------------------------- waveform files
def read_wave(path: Path, columns: tuple[str, ...], tstop: float, what: str = "independent bench") -> np.ndarray:
    """The columns time, *columns of a wrdata file (set wr_singlescale, wr_vecnames).

    Raises CheckError, with the reason, when the file is missing, empty, garbled (a header other
    than time and `columns`, a value that is not a number or not finite, a row of another width,
    time not increasing) or truncated (fewer than MIN_POINTS rows, or a last time short of `tstop`).
    """
    path = Path(path)
    want = ("time",) + tuple(columns)
    if not path.is_file():
        raise CheckError(f"{what}: waveform file {path} is missing")
    text = path.read_text(encoding="utf-8", errors="replace")
    lines = [ln for ln in text.splitlines() if ln.strip()]
    if not lines:
        raise CheckError(f"{what}: waveform file {path} is empty")
    head = tuple(lines[0].split())
    if head != want:
        raise CheckError(f"{what}: waveform file {path} is garbled: header {head}, expected {want}")
    rows = []
    for n, ln in enumerate(lines[1:], start=2):
        parts = ln.split()
        if len(parts) != len(want):
            raise CheckError(f"{what}: waveform file {path} is garbled or cut short: "
                             f"line {n} has {len(parts)} values, expected {len(want)}")
        try:
            row = [float(x) for x in parts]
        except ValueError as e:
            raise CheckError(f"{what}: waveform file {path} is garbled: line {n}: {e}") from e
        if not all(np.isfinite(row)):
            raise CheckError(f"{what}: waveform file {path} is garbled: line {n} holds a value that is not finite")
        rows.append(row)
    if len(rows) < MIN_POINTS:
        raise CheckError(f"{what}: waveform file {path} is truncated: {len(rows)} rows, "
                         f"at least {MIN_POINTS} expected")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise CheckError(f"{what}: waveform file {path} is garbled: time does not increase")
    if data[-1, 0] < tstop * (1 - 1e-6):
        raise CheckError(f"{what}: waveform file {path} is truncated: the run stopped at "
                         f"{data[-1, 0]:.4g} s, before its stop time {tstop:.4g} s")
    return data


def crossing(t: np.ndarray, v: np.ndarray, level: float, rising: bool, after: float = 0.0,
             before: float = math.inf) -> float:
    """First time in (after, before] at which v crosses `level` in the given sense (linear
    interpolation). Raises CheckError when there is none."""
    s = v - level
    sense = (s[:-1] < 0) & (s[1:] >= 0) if rising else (s[:-1] > 0) & (s[1:] <= 0)
    idx = np.nonzero((t[1:] > after) & (t[1:] <= before) & sense)[0]
    if idx.size == 0:
        raise CheckError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} V "
                         f"between {after:.4g} s and {before:.4g} s")
    i = idx[0]
    return float(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))


def integral(t: np.ndarray, p: np.ndarray, a: float, b: float) -> float:
    """Trapezoidal integral of p(t) from a to b (the end points interpolated)."""
    if not (t[0] <= a < b <= t[-1]):
        raise CheckError(f"integration window {a:.4g}..{b:.4g} s outside the waveform {t[0]:.4g}..{t[-1]:.4g} s")
    m = (t > a) & (t < b)
    tt = np.concatenate(([a], t[m], [b]))
    pp = np.concatenate(([np.interp(a, t, p)], p[m], [np.interp(b, t, p)]))
    return float(np.sum((pp[1:] + pp[:-1]) * np.diff(tt)) / 2)


# ------------------------------------------------------------------------------- figures from waves
def _cols(data: np.ndarray, columns: tuple[str, ...]) -> dict[str, np.ndarray]:
    return {"time": data[:, 0], **{c: data[:, i + 1] for i, c in enumerate(columns)}}


def _edge(k: int, per: float) -> float:
    """Centre of the k-th rising edge at the drivers' inputs."""
    return T1 + (k - 1) * per


def measure(figure: str, w: dict[str, np.ndarray], c: dict) -> dict[str, dict]:
    """The figure per sign from one condition's waveforms `w` (column name -> array), with the
    condition `c` (SI: vdd, vlat, fclk, [t_dv]). Returns {sign: {"value", "error", "parts"}}."""
    per = 1.0 / c["fclk"]
    t = w["time"]
    out: dict[str, dict] = {}
    deck = DECKS[_fig(figure)]
    if figure == "energy":
        p = {"e_vdd": -w["v(vdd)"] * w["i(vdd_s)"], "e_vlat": -w["v(vlat)"] * w["i(vlat_s)"],
             "e_clk": w["v(clk)"] * w["i(vam_ck)"], "e_rstn": w["v(rstn)"] * w["i(vam_rs)"],
             "e_driver": -w["v(vdrv)"] * w["i(vdrv_s)"]}
        cycles: dict[str, list[dict]] = {"+": [], "-": []}
        for k, sgn in deck.decisions.items():
            # one period from the middle of the reset phase before decision k (after the
            # inputs switched), through its evaluation and the following reset
            a = _edge(k, per) - per / 8
            e = {n: integral(t, v, a, a + per) for n, v in p.items()}
            e["energy"] = e["e_vdd"] + e["e_vlat"] + e["e_clk"] + e["e_rstn"]
            cycles[sgn].append(e)
        for sgn, es in cycles.items():
            parts = {n: float(np.mean([e[n] for e in es])) for n in es[0]}
            parts["cycles"] = [e["energy"] for e in es]
            out[sgn] = {"value": parts["energy"], "error": None, "parts": parts}
        return out
    for k, sgn in deck.decisions.items():
        tk = _edge(k, per)
        try:
            tclk = crossing(t, w["v(clk)"], c["vlat"] / 2, True, after=tk - per / 4)
            if tclk > tk + per / 4:
                raise CheckError(f"the clk pin crossed 50 % {tclk - tk:.4g} s after the edge of decision {k}")
            tend = tk + per / 2  # the drivers' inputs fall here; the pins later
            if figure == "delay":
                right, wrong = ("v(outp)", "v(outn)") if sgn == "+" else ("v(outn)", "v(outp)")
                try:
                    tout = crossing(t, w[right], c["vdd"] / 2, True, after=tclk, before=tend)
                except CheckError:
                    raise CheckError(f"no decision: {right[2:-1]} did not cross vdd/2 after the clk pin "
                                     f"in decision {k} (vid {sgn})") from None
                m = (t >= tclk) & (t <= tend)
                if np.max(w[wrong][m]) >= c["vdd"] / 2:
                    raise CheckError(f"wrong decision: {wrong[2:-1]} crossed vdd/2 too in decision {k} (vid {sgn})")
                out[sgn] = {"value": tout - tclk, "error": None, "parts": {"t_clk": tclk, "t_out": tout}}
            elif figure == "dv_out":
                if "t_dv" not in c:
                    raise CheckError("dv_out needs the time t_dv after the clk pin's 50 % crossing")
                at = tclk + c["t_dv"]
                d = np.interp(at, t, w["v(x1.latp)"]) - np.interp(at, t, w["v(x1.latn)"])
                out[sgn] = {"value": float(d if sgn == "+" else -d), "error": None,
                            "parts": {"t_clk": tclk, "at": at}}
            else:  # kickback
                # the inputs float from per/8 before the rising edge to per/8 after the falling one
                t0 = tk - TIN  # the drivers' inputs start to rise at tk - TIN/2: the pins are still low
                t_close = tk + per / 2 + per / 8 - TIN
                m = (t >= t0) & (t <= t_close)
                parts = {}
                for name in ("inp", "inn"):
                    v = w[f"v({name})"]
                    v0 = float(np.interp(t0, t, v))
                    parts[f"kb_{name}"] = float(np.max(np.abs(v[m] - v0)))
                    parts[f"res_{name}"] = float(abs(np.interp(tend, t, v) - v0))
                parts["kb_residual"] = max(parts["res_inp"], parts["res_inn"])
                out[sgn] = {"value": max(parts["kb_inp"], parts["kb_inn"]), "error": None, "parts": parts}
        except CheckError as e:
            out[sgn] = {"value": None, "error": str(e), "parts": {}}
    return out


# ------------------------------------------------------------------------------- running the decks
def tstop(figure: str, fclk: float) -> float:
    return T1 + DECKS[_fig(figure)].periods / fclk


def _sweep(cond: dict) -> tuple[str | None, list]:
    lists = [n for n in cond if isinstance(cond[n], (list, tuple))]
    bad = [n for n in lists if n not in SWEEPABLE]
    if bad or len(lists) > 1:
        raise CheckError(f"independent run: at most one swept condition among {', '.join(SWEEPABLE)}, "
                         f"got lists for {', '.join(lists)}")
    if not lists:
        return None, [None]
    vals = [float(v) for v in cond[lists[0]]]
    if not vals:
        raise CheckError(f"independent run: condition {lists[0]} has no value")
    return lists[0], vals


def _num(x: float) -> str:
    return f"{x:.12g}"


def write_deck(figure: str, kit: str, corner: str, dut: Path, runs: list[dict], workdir: Path) -> Path:
    """The deck of `figure` for one corner, its condition block written once per run (each run a
    dict of SI values: temp, vcm, vid, vdd, vlat, tdr, cload, per, cin, wave, tstop)."""
    k = get_kit(kit, "comparator")
    file = (DECKS[figure].file if figure in DECKS else
            {"offset": OFFSET_DECK, "droop": DROOP_DECK, "droop_static": DROOP_STATIC_DECK}[figure])
    src = (BENCH_DIR / file).read_text()
    m = re.search(r"^\* >>> condition\n(.*?)^\* <<< condition\n", src, re.M | re.S)
    if not m:
        raise CheckError(f"{file}: no condition block")

    def fill(text: str, run: dict) -> str:
        for key, val in run.items():
            text = text.replace(f"@{key}@", val if isinstance(val, str) else _num(val))
        return text
    body = "".join(fill(m.group(1), r) for r in runs)
    deck = src[:m.start()] + body + src[m.end():]
    deck = fill(deck, {"lib": str(k.root / "libs.tech" / "combined" / "sky130.lib.spice"), "corner": corner,
                       "dut": str(Path(dut).resolve()),
                       **{n: v for n, v in runs[0].items() if n not in ("wave", "temp", "tstop")}})
    left = sorted(set(re.findall(r"@\w+@", deck)))
    if left:
        raise CheckError(f"{file}: unfilled placeholders {left}")
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / "deck.spice"
    path.write_text(deck)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    return path


def _ngspice(workdir: Path) -> tuple[str | None, float]:
    """One ngspice process in its own process group, through the bench package's tool runner, so
    that an interrupted run stops it (ufcimlatch.bench.tools.abort_tools)."""
    from .bench import tools
    t0 = time.monotonic()
    if shutil.which("ngspice") is None:
        return "ngspice is not installed", 0.0
    try:
        p = tools.run(["ngspice", "-b", "deck.spice"], workdir, {**os.environ, "OMP_NUM_THREADS": "1"},
                      NGSPICE_TIMEOUT_S, "ngspice (independent bench)")
    except CheckError as e:  # a time-out (a hung run), a start failure, or an interrupted run
        return str(e), time.monotonic() - t0
    (workdir / "ngspice.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        return f"ngspice failed (exit {p.returncode}); see {workdir}/ngspice.log", time.monotonic() - t0
    return None, time.monotonic() - t0


def _check_probes(w: dict, run: dict, path: Path) -> None:
    want = {"v(c_temp)": (run["temp"], "temperature", 1e-6), "v(c_vcm)": (run["vcm"], "vcm", 1e-9),
            "v(c_vid)": (run["vid"], "vid", 1e-12), "v(c_tdr)": (run["tdr"] * 1e9, "t_dR (ns)", 1e-6)}
    for col, (val, name, tol) in want.items():
        got = w[col]
        if np.max(np.abs(got - val)) > tol + 1e-6 * abs(val):
            raise CheckError(f"waveform file {path}: the run applied {name} {got[0]:.6g}, not {val:.6g}")


TIMES: list[dict] = []  # every ngspice process run here: figure, view, corner, runs, seconds (appended)
_TIMES_LOCK = threading.Lock()


def run_deck(figure: str, view: str, kit: str, corner: str, model: str, dut_netlist: Path, runs: list[dict],
             wd: Path, drop: tuple = ()) -> tuple[str | None, float]:
    """Write the figure's deck for `runs` (their keys but `drop`; models section `model`) in wd,
    remove the waveform files an earlier run left, run ngspice once and record its time in TIMES.
    Returns (error or None, seconds); a deck that cannot be written is an error, not a raise."""
    try:
        write_deck(figure, kit, model, dut_netlist, [{k: v for k, v in r.items() if k not in drop} for r in runs], wd)
        for r in runs:
            (wd / r["wave"]).unlink(missing_ok=True)
        err, secs = _ngspice(wd)
    except CheckError as e:
        err, secs = str(e), 0.0
    with _TIMES_LOCK:
        TIMES.append({"figure": figure, "view": view, "corner": corner, "runs": len(runs),
                      "seconds": round(secs, 1), "workdir": str(wd)})
    return err, secs


def run(figure: str, view: str, dut_netlist: Path, kit: str, points: list[tuple], cond: dict,
        workdir: Path, jobs: int | None = None) -> dict[tuple, dict]:
    """The independent figure at each point (corner, temp, vcm) and each sign of vid.

    cond: SI values of vdd, vlat, vid (|vid|), t_dR, cload, fclk, cin (and, for dv_out, t_dv: the
    time after the clk pin's 50 % crossing at which the latch difference is read; T_DV if absent). One of
    vdd, vlat, vid, t_dR may be a list: it is then looped in the same process and each key gets
    the swept value as a fifth element. One ngspice process per corner (split further by
    temperature when there are fewer corners than `jobs`); at most `jobs` (<= 2) at once.

    Returns {(corner, temp, vcm, sign[, value]): {"value": SI or None, "error": reason or None,
    "conditions": the SI conditions of that point (vid signed), "sweep": swept name or None,
    "parts": the figure's components, "seconds": the wall time of the ngspice process that ran it}}. A run or waveform that fails gives errors, never a figure.
    Bad arguments (an unknown figure, a missing condition) raise CheckError.

    figure "offset": see run_offset (cond also carries the bench's samples; keys end in the seed).
    figure "droop": see run_droop (cond carries the droop cases; keys end in the case, sign and t_s).
    """
    if figure in MC_FIGURES:
        return run_offset(view, dut_netlist, kit, points, cond, workdir, jobs)
    if figure in DROOP_FIGURES:
        return run_droop(view, dut_netlist, kit, points, cond, workdir, jobs)
    _fig(figure)
    get_kit(kit, "comparator")  # an unknown kit or a block not built on it raises here
    missing = [n for n in COND_NAMES if n not in cond]
    if missing:
        raise CheckError(f"independent {figure}: conditions missing: {', '.join(missing)}")
    if not points:
        raise CheckError(f"independent {figure}: no point to run")
    sweep, values = _sweep(cond)
    fclk = float(cond["fclk"])
    jobs = max(1, min(2, jobs or 1))
    corners: dict[str, list] = {}
    for corner, temp, vcm in points:
        corners.setdefault(str(corner), []).append((float(temp), float(vcm)))
    groups = [(c, pts) for c, pts in corners.items()]
    if len(groups) < jobs:  # split by temperature to use the jobs
        groups = [(c, [p for p in pts if p[0] == t]) for c, pts in corners.items()
                  for t in dict.fromkeys(p[0] for p in pts)]
    workdir = Path(workdir)

    def one(i_group):
        i, (corner, pts) = i_group
        wd = workdir / f"{figure}_{view}_{corner}_{i}"
        runs, keys = [], []
        for temp, vcm in pts:
            for val in values:
                c = {n: (float(cond[n]) if n != sweep else val) for n in COND_NAMES}
                if figure == "dv_out":
                    c["t_dv"] = float(cond.get("t_dv", T_DV))
                name = f"w_{len(runs)}.txt"
                runs.append({"temp": temp, "vcm": vcm, "vid": abs(c["vid"]), "vdd": c["vdd"], "vlat": c["vlat"],
                             "tdr": c["t_dR"], "cload": c["cload"], "per": 1.0 / fclk, "cin": c["cin"],
                             "wave": name, "tstop": tstop(figure, fclk)})
                keys.append((corner, temp, vcm, val, c))
        res = {}
        err, secs = run_deck(figure, view, kit, corner, corner, dut_netlist, runs, wd)
        for r, (corner_, temp, vcm, val, c) in zip(runs, keys):
            try:
                if err:
                    raise CheckError(err)
                path = wd / r["wave"]
                w = _cols(read_wave(path, DECKS[figure].columns, r["tstop"], f"independent {figure} deck"),
                          DECKS[figure].columns)
                _check_probes(w, r, path)
                per_sign = measure(figure, w, c)
            except CheckError as e:
                per_sign = {s: {"value": None, "error": str(e), "parts": {}} for s in "+-"}
            for sgn, m in per_sign.items():
                key = (corner_, temp, vcm, sgn) + ((val,) if sweep else ())
                cc = {"corner": corner_, "temperature": temp, "vcm": vcm, **c,
                      "vid": abs(c["vid"]) if sgn == "+" else -abs(c["vid"])}
                res[key] = {**m, "conditions": cc, "sweep": sweep, "seconds": round(secs, 1)}
        return res
    out: dict[tuple, dict] = {}
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        for r in ex.map(one, enumerate(groups)):
            out.update(r)
    return out


# ------------------------------------------------------------------------------- comparison
_MATCH = ("vdd", "vlat", "t_dR", "cload", "fclk", "cin")


def _sign(v: float) -> str:
    if v == 0:
        raise CheckError("vid 0 has no sign")
    return "+" if v > 0 else "-"


GREATER_OF = {"kickback": ("kb_inp", "kb_inn")}  # a figure that the bench reports as the greater of two


def compare(figure: str, reported_records: list[dict], independent: dict[tuple, dict],
            tol: float | None = None, param: str | None = None) -> list[dict]:
    """One verdict per point: the datasheet bench's record against the independent figure at the
    same (corner, temperature, vcm, sign of vid[, swept value]), agreeing when
    |reported - independent| <= tol * |reported| (the reported figure is the reference).

    reported_records: the bench's records; those whose "param" is `param` (default: the figure's
    name) are the figure, the others are ignored, except for kickback, whose records kb_inp and
    kb_inn at the same point must be there and kickback must equal the greater of the two (the
    two inputs' peaks differ by about 0.1 % on this comparator, below any simulation-to-simulation
    tolerance, so only this check tells the greater from the lesser).

    Fails, with the reason: a point either side lacks, two records at one point, a record whose
    conditions (vdd, vlat, |vid|, t_dR, cload, fclk, cin) are not those of the independent run,
    a reported None or no-decision value, an independent error, a kickback that is not the greater
    of its bench's kb_inp and kb_inn.

    figure "offset": see compare_offset. figure "droop": see compare_droop (`param` names the
    records' case, "step" unless given; `tol` a dict of droop_tolerances)."""
    if figure in MC_FIGURES:
        return compare_offset(reported_records, independent, tol)
    if figure in DROOP_FIGURES:
        return compare_droop(reported_records, independent, tol, param)
    _fig(figure)
    tol = TOL[figure] if tol is None else tol
    param = param or figure
    siblings: dict[tuple, dict] = {}
    for r in reported_records:
        if r.get("param") in GREATER_OF.get(figure, ()):
            c = r.get("conditions") or {}
            try:
                k = (str(c["corner"]), float(c["temperature"]), float(c["vcm"]), _sign(float(c["vid"])))
                siblings.setdefault(k, {}).setdefault(r["param"], []).append(
                    None if r.get("value") is None else float(r["value"]) * UNITS[r.get("unit")])
            except (KeyError, TypeError, ValueError, CheckError):
                continue
    reported_records = [r for r in reported_records if r.get("param") == param]
    sweeps = {e.get("sweep") for e in independent.values()}
    if len(sweeps) > 1:
        raise CheckError(f"independent {figure} results mix sweeps {sweeps}")
    sweep = sweeps.pop() if sweeps else None
    rep: dict[tuple, dict] = {}
    pairs: list[dict] = []

    def pair(key, reported, ind, passed, why, diff=None):
        p = {"corner": key[0], "temp": key[1], "vcm": key[2], "sign": key[3], "reported": reported,
             "independent": ind, "passed": passed, "why": why, "diff": diff}
        if sweep:
            p[sweep] = key[4] if len(key) > 4 else None
        return p

    for r in reported_records:
        c = r.get("conditions") or {}
        try:
            key = (str(c["corner"]), float(c["temperature"]), float(c["vcm"]), _sign(float(c["vid"])))
            if sweep:
                # a swept vid is its magnitude (the sign is the key's fourth element), as run() keys it
                key += (abs(float(c[sweep])) if sweep == "vid" else float(c[sweep]),)
        except (KeyError, TypeError, ValueError, CheckError) as e:
            pairs.append({"corner": c.get("corner"), "temp": c.get("temperature"), "vcm": c.get("vcm"),
                          "sign": None, "reported": r.get("value"), "independent": None, "passed": False,
                          "why": f"a datasheet record without a usable condition ({e}): {c}", "diff": None})
            continue
        unit = r.get("unit")
        value = r.get("value")
        if value is not None:
            if unit not in UNITS:
                pairs.append(pair(key, value, None, False, f"a datasheet record in unknown unit {unit!r}"))
                continue
            value = float(value) * UNITS[unit]
        key = _near(key, independent)
        if key in rep:
            rep[key]["dup"] = True
            continue
        rep[key] = {"value": value, "conditions": c, "param": r.get("param")}
    for key in sorted(set(rep) | set(independent), key=lambda k: tuple(str(x) for x in k)):
        r, ind = rep.get(key), independent.get(key)
        rv = r and r["value"]
        iv = ind and ind.get("value")
        if r is None:
            pairs.append(pair(key, None, iv, False, "the datasheet bench has no figure at this point"))
        elif r.get("dup"):
            pairs.append(pair(key, rv, iv, False, "two datasheet records at this point"))
        elif ind is None:
            pairs.append(pair(key, rv, None, False, "no independent run at this point"))
        elif (figure == "delay" and rv is not None and rv >= NO_DECISION_S * (1 - 1e-9)
              and str(ind.get("error") or "").startswith("no decision")):
            # both benches saw the expected output stay low: they agree (a row judges such a point
            # past its limit; a curve shows it as no decision)
            pairs.append(pair(key, rv, None, True, "both benches: no decision (the expected output did not rise)"))
        elif ind.get("error"):
            pairs.append(pair(key, rv, None, False, f"independent {figure}: {ind['error']}"))
        elif iv is None:
            pairs.append(pair(key, rv, None, False, f"independent {figure}: no figure"))
        elif rv is None:
            pairs.append(pair(key, None, iv, False, "the datasheet bench reported no figure"))
        elif figure == "delay" and rv >= NO_DECISION_S * (1 - 1e-9):
            pairs.append(pair(key, rv, iv, False, f"the datasheet bench reported no decision ({rv:g} s)"))
        else:
            reasons, diff, ok = [], None, False
            off = _other_conditions(r["conditions"], ind["conditions"], sweep)
            if off:
                reasons.append(off)
            elif rv == 0:
                reasons.append("the datasheet figure is 0: agreement undecided")
            else:
                diff = (iv - rv) / abs(rv)
                floor = ABS_FLOOR.get(figure, 0.0)
                ok = abs(iv - rv) <= max(tol * abs(rv) * (1 + 1e-12), floor)
                if ok and abs(iv - rv) > tol * abs(rv) * (1 + 1e-12):
                    reasons.append(f"agree within the floor of {floor / DISPLAY[figure][1]:g} "
                                   f"{DISPLAY[figure][0]} ({diff:+.2%})")
                elif ok:
                    reasons.append(f"agree within ±{tol:.0%} ({diff:+.2%})")
                elif (iv > 0) != (rv > 0):
                    reasons.append(f"opposite signs: the datasheet bench's figure and the independent one, past ±{tol:.0%}")
                else:
                    reasons.append(f"the independent figure is {diff:+.1%} off the datasheet bench's, past ±{tol:.0%}")
            greater = _not_greater(figure, key, rv, siblings)
            if greater:
                ok = False
                reasons.append(greater)
            pairs.append(pair(key, rv, iv, ok, "; ".join(reasons), diff))
    if not pairs:
        raise CheckError(f"no {figure} figure to compare with the independent deck")
    return pairs


def _not_greater(figure: str, key: tuple, value: float, siblings: dict) -> str:
    names = GREATER_OF.get(figure)
    if not names:
        return ""
    got = siblings.get(key[:4], {})
    vals = [got.get(n) for n in names]
    if any(v is None or len(v) != 1 or v[0] is None for v in vals):
        return (f"the datasheet bench's {' and '.join(names)} at this point are missing or not one each: "
                f"cannot tell that {figure} is the greater")
    a, b = vals[0][0], vals[1][0]
    if not math.isclose(value, max(a, b), rel_tol=1e-9, abs_tol=1e-15):
        which = "the lesser" if math.isclose(value, min(a, b), rel_tol=1e-9, abs_tol=1e-15) else "neither"
        return (f"the datasheet bench's {figure} {value:g} is {which} of its {names[0]} {a:g} and "
                f"{names[1]} {b:g}, not the greater")
    return ""


def _near(key: tuple, independent: dict) -> tuple:
    """The independent key equal to `key` within rounding of temperature, vcm and the swept value
    (the datasheet's values pass through unit conversions), else `key` itself."""
    for k in independent:
        if len(k) == len(key) and k[0] == key[0] and k[3] == key[3] and all(
                math.isclose(a, b, rel_tol=1e-9, abs_tol=1e-12) for a, b in zip(k[1:3] + k[4:], key[1:3] + key[4:])):
            return k
    return key


def _other_conditions(rc: dict, ic: dict, sweep: str | None) -> str:
    for n in _MATCH + ("vid",):
        if n == sweep or n not in rc:
            continue
        a, b = float(rc[n]), float(ic[n])
        if n == "vid":
            a, b = abs(a), abs(b)
        if not math.isclose(a, b, rel_tol=1e-9, abs_tol=1e-15):
            return f"the datasheet bench ran at {n} {a:g}, the independent deck at {b:g}"
    return ""


def agreement_check(figure: str, view: str, kit: str, pairs: list[dict], tol: float | None = None) -> dict:
    """One check per figure and view listing each pair's verdict; it fails when any pair fails
    or when there is no pair."""
    if figure in MC_FIGURES:
        return offset_agreement_check(view, kit, pairs, tol)
    if figure in DROOP_FIGURES:
        return droop_agreement_check(view, kit, pairs, tol)
    _fig(figure)
    tol = TOL[figure] if tol is None else tol
    unit, scale = DISPLAY[figure]

    def f(v):
        return "-" if v is None else f"{v / scale:.4g} {unit}"

    def where(p):
        extra = "".join(f" {k} {p[k]:g}" for k in SWEEPABLE if k in p and p[k] is not None)
        return f"{p['corner']} {p['temp']:g} °C vcm {p['vcm']:g} V vid{p['sign']}{extra}"
    parts = [f"{where(p) if p['sign'] else p['corner']}: datasheet bench {f(p['reported'])}, independent "
             f"{f(p['independent'])}: {'pass' if p['passed'] else 'FAIL'} ({p['why']})" for p in pairs]
    return {"check": f"{figure} independent {view}", "kit": kit, "block": "comparator",
            "passed": bool(pairs) and all(p["passed"] for p in pairs),
            "detail": (f"tolerance ±{tol:.0%}; " + "; ".join(parts)) if pairs else "no pair to compare",
            "pairs": pairs}


# =============================================================================== offset
# The datasheet bench (comparator/xschem/tb_offset.sch) bisects vid per Monte Carlo sample, each
# step one transient from the reset operating point (DC, clk low) to the end of the first
# evaluation half period. This check takes the same samples (same seeds, same order of the
# devices with mismatch) and clocks the comparator continuously at fclk, vid rising along a slow
# ramp by OFFSET_STEP per clock period through a window of +-OFFSET_HALF_WINDOW about the bench's
# trip point of that sample; the trip point is the midpoint of the two vids between which the
# decision flips. A trip point off by more than the window (a factor of 2, a sign error, a swapped
# input) shows as no flip inside the window. The tolerances are derived in comparator/bench/README.md
# ("Independent offset check") from the quantisation of the two methods and the measured
# difference that continuous clocking makes.
OFFSET_DECK = "ind_offset.spice"
OFFSET_COND = ("vdd", "vlat", "t_dR", "cload", "fclk")  # plus "samples" (see run_offset)
OFFSET_STEP = 0.3e-3  # vid step per clock period (V)
OFFSET_HALF_WINDOW = 1.5e-3  # the counted decisions cover centre - this .. centre + this (V)
OFFSET_SETTLE = 1  # decisions before the window, not counted (the first starts from the DC operating point)
OFFSET_TSTEP = 50e-12  # the transient's step (with .option reltol=1e-5 in the deck)
OFFSET_TREF = 0.2e-9  # the ramp passes decision k's level at t1 + (k-1)*per + this (about the clk pin's edge)
OFFSET_COLUMNS = ("seed", "k", "tclk", "vid", "vcm", "temp", "outp", "outn", "latd", "sd", "tail")
# Per-sample agreement |independent - reported| <= OFFSET_TOL_TRIP (V): the bench's half bracket
# (0.05 mV) + this check's half step (OFFSET_STEP/2 = 0.15 mV) + 1.2 mV for the difference between a
# decision from the reset state (the bench) and one in continuous clocking (this check). Measured
# (comparator/bench/README.md): up to 0.49 mV over 120 samples with a 0.025 mV step; up to 0.70 mV
# (0.2 mV step) and 0.75 mV (0.3 mV step) over 480 samples at tt 27, ss -40, ff 85 °C, vcm 0.70 /
# 1.00 V, both views; at vcm 1.00 V a standard deviation of up to 0.29 mV: 1.2 mV is about 4 of them.
OFFSET_TOL_TRIP = 1.4e-3
# Population: the differences e_i = independent - reported of the n samples move the mean by
# mean(e) and the standard deviation by at most std(e) (n - 1), so |mean| + 3 sigma by at most
# |mean(e)| + 3 std(e). Measured over the 40 samples of each of the 12 points above: |mean(e)| <=
# 0.11 mV, |sigma difference| <= 0.15 mV (std(e) <= 0.29 mV); 0.3 mV on the mean and 0.5 mV on sigma,
# never more than what the per-sample tolerance itself bounds (offset_bounds).
OFFSET_TOL_MEAN = 0.3e-3
OFFSET_TOL_SIGMA = 0.5e-3
OFFSET_TRIP_PARAM = "trip"  # the bench's per-sample record
OFFSET_POP = ("offset", "offset_mean", "offset_sigma")  # the bench's per-simulation records
OFFSET_SEED = "seed"  # the condition that names a sample


def offset_levels(centre: float, step: float = OFFSET_STEP, half_window: float = OFFSET_HALF_WINDOW,
                  settle: int = OFFSET_SETTLE) -> list[float]:
    """The vid of each decision (k = 1 ..): `settle` decisions below the window, then the window
    centre - half_window .. centre + half_window in steps of `step`."""
    n = int(round(2 * half_window / step))
    if n < 2 or not math.isclose(n * step, 2 * half_window, rel_tol=1e-9):
        raise CheckError(f"offset window +-{half_window:g} V is not a whole number (>= 2) of steps {step:g} V")
    return [centre - half_window + (j - settle) * step for j in range(n + 1 + settle)]


def offset_samples(records: list[dict], param: str = OFFSET_TRIP_PARAM) -> dict[tuple, list[tuple]]:
    """{(corner, temperature, vcm): [(seed, trip point in V), ...]} from the datasheet bench's
    per-sample records (param `param`, conditions with the sample's seed), in seed order.
    A record without a usable condition, unit or value raises CheckError (the run would be centred
    on nothing); two records of one seed at one point raise too."""
    out: dict[tuple, dict] = {}
    for r in records:
        if r.get("param") != param:
            continue
        c = r.get("conditions") or {}
        try:
            key = (str(c["corner"]), float(c["temperature"]), float(c["vcm"]))
            seed = float(c[OFFSET_SEED])
            value = float(r["value"]) * UNITS[r.get("unit")]
        except (KeyError, TypeError, ValueError) as e:
            raise CheckError(f"a datasheet {param} record without a usable condition, unit or value ({e}): {r}") from None
        if not seed.is_integer() or not math.isfinite(value):
            raise CheckError(f"a datasheet {param} record with seed {seed} and value {value}: {r}")
        if int(seed) in out.setdefault(key, {}):
            raise CheckError(f"two datasheet {param} records of seed {int(seed)} at {key}")
        out[key][int(seed)] = value
    return {k: sorted(v.items()) for k, v in out.items()}


def _samples_at(samples: dict, point: tuple) -> list[tuple]:
    for k, v in samples.items():
        if (len(k) == 3 and str(k[0]) == str(point[0])
                and all(math.isclose(float(a), float(b), rel_tol=1e-9, abs_tol=1e-12)
                        for a, b in zip(k[1:], point[1:]))):
            return list(v)
    return []


def read_offset_rows(path: Path, seed: int, ndec: int, tstop: float,
                     what: str = "independent offset deck") -> np.ndarray:
    """The ndec decision rows (OFFSET_COLUMNS) of one sample's file, checked: the header, one row
    per decision k = 1 .. ndec of this seed, every value a finite number, then the line
    "end <seed> <last time point>" with the last time point at the stop time. Raises CheckError,
    with the reason, for a missing, empty, garbled or truncated file."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{what}: file {path} is missing")
    lines = [ln.split() for ln in path.read_text(encoding="utf-8", errors="replace").splitlines() if ln.strip()]
    if not lines:
        raise CheckError(f"{what}: file {path} is empty")
    if tuple(lines[0]) != OFFSET_COLUMNS:
        raise CheckError(f"{what}: file {path} is garbled: header {tuple(lines[0])}, expected {OFFSET_COLUMNS}")
    rows = []
    for n, parts in enumerate(lines[1:], start=2):
        if parts[0] == "end":
            break
        if len(parts) != len(OFFSET_COLUMNS):
            raise CheckError(f"{what}: file {path} is garbled: line {n} has {len(parts)} values, "
                             f"expected {len(OFFSET_COLUMNS)}")
        try:
            row = [float(x) for x in parts]
        except ValueError as e:
            raise CheckError(f"{what}: file {path} is garbled: line {n}: {e}") from None
        if not all(math.isfinite(x) for x in row):
            raise CheckError(f"{what}: file {path} is garbled: line {n} holds a value that is not finite")
        rows.append(row)
    else:
        raise CheckError(f"{what}: file {path} is truncated: no end line after {len(rows)} decision rows")
    end = lines[len(rows) + 1]
    try:
        end_seed, tlast = float(end[1]), float(end[2])
    except (IndexError, ValueError):
        raise CheckError(f"{what}: file {path} is garbled: end line {' '.join(end)}") from None
    if len(end) != 3 or lines[len(rows) + 2:]:
        raise CheckError(f"{what}: file {path} is garbled: end line {' '.join(end)} or lines after it")
    if end_seed != seed:
        raise CheckError(f"{what}: file {path} is of seed {end[1]}, not {seed}")
    if tlast < tstop * (1 - 1e-6):
        raise CheckError(f"{what}: file {path} is truncated: the run stopped at {tlast:.4g} s, "
                         f"before its stop time {tstop:.4g} s")
    data = np.array(rows) if rows else np.zeros((0, len(OFFSET_COLUMNS)))
    if len(rows) != ndec or list(data[:, 1]) != [float(k) for k in range(1, ndec + 1)]:
        raise CheckError(f"{what}: file {path} is garbled or truncated: decisions "
                         f"{[int(k) for k in data[:, 1]][:8]}..., expected 1 .. {ndec}")
    if np.any(data[:, 0] != seed):
        raise CheckError(f"{what}: file {path} has rows of another seed than {seed}")
    return data


_UNSET = 1e29  # the deck sets each value to 1e30 before its meas: one left there was not measured


def offset_trip(data: np.ndarray, run: dict) -> dict:
    """The trip point of one sample from its decision rows (read_offset_rows) and its run (SI:
    levels, step, settle, temp, vcm, vdd, per). Returns {"value", "error", "parts"}: the error
    (value None) names why no trip point: a value the deck could not measure, a condition not
    applied, an undecided decision, no flip inside the window (and on which side the trip point
    lies), a flip from outp to outn as vid rises, or more than one flip."""
    c = dict(zip(OFFSET_COLUMNS, data.T))
    vdd, per, step = run["vdd"], run["per"], run["step"]
    parts: dict = {}
    try:
        if np.any(np.abs(data) > _UNSET) or np.any(c["tclk"] < 0):
            bad = sorted({OFFSET_COLUMNS[j] for j in np.nonzero(np.any((np.abs(data) > _UNSET) | (
                (np.arange(len(OFFSET_COLUMNS)) == 2) & (data < 0)), axis=0))[0]})
            raise CheckError(f"the deck could not measure {', '.join(bad)}")
        k = c["k"]
        t_edge = T1 + (k - 1) * per
        if np.any(np.abs(c["tclk"] - t_edge) > per / 4):
            raise CheckError("the clk pin did not rise near each clock edge")
        if np.max(np.abs(c["temp"] - run["temp"])) > 1e-6:
            raise CheckError(f"the run applied temperature {c['temp'][0]:.6g}, not {run['temp']:.6g}")
        if np.max(np.abs(c["vcm"] - run["vcm"])) > 1e-9 + 1e-6 * abs(run["vcm"]):
            raise CheckError(f"the run applied vcm {c['vcm'][0]:.6g} V, not {run['vcm']:.6g} V")
        levels = np.array(run["levels"])
        if np.max(np.abs(c["vid"] - levels)) > 0.1 * step:
            j = int(np.argmax(np.abs(c["vid"] - levels)))
            raise CheckError(f"the ramp applied vid {c['vid'][j] * 1e3:.4f} mV at decision {j + 1}, "
                             f"not {levels[j] * 1e3:.4f} mV")
        hi, lo = np.maximum(c["outp"], c["outn"]), np.minimum(c["outp"], c["outn"])
        und = np.nonzero((hi < 0.9 * vdd) | (lo > 0.1 * vdd))[0]
        counted = slice(run["settle"], None)
        if und.size:
            j = int(und[0])
            raise CheckError(f"undecided decision {j + 1} at vid {c['vid'][j] * 1e3:.4f} mV: outp "
                             f"{c['outp'][j]:.3f} V, outn {c['outn'][j]:.3f} V at the end of evaluation")
        d = np.where(c["outp"] > c["outn"], 1, -1)[counted]
        vid = c["vid"][counted]
        parts = {"vid": [float(v) for v in vid], "decision": [int(x) for x in d],
                 "latd_max": float(np.max(np.abs(c["latd"][counted]))),
                 "sd_max": float(np.max(np.abs(c["sd"][counted]))),
                 "tail": [float(np.min(c["tail"][counted])), float(np.max(c["tail"][counted]))],
                 "tail_first": float(c["tail"][0])}
        flips = np.nonzero(d[1:] != d[:-1])[0]
        lo_mv, hi_mv = vid[0] * 1e3, vid[-1] * 1e3
        if flips.size == 0:
            side = "below" if d[0] > 0 else "above"
            wins = "outp" if d[0] > 0 else "outn"
            raise CheckError(f"no flip inside the window: {wins} wins at every vid from {lo_mv:.4f} to "
                             f"{hi_mv:.4f} mV, the trip point lies {side} it")
        if flips.size > 1:
            raise CheckError(f"the decision flips {flips.size} times inside the window ({lo_mv:.4f} to "
                             f"{hi_mv:.4f} mV): {''.join('+' if x > 0 else '-' for x in d)}")
        j = int(flips[0])
        if d[j] > 0:
            raise CheckError(f"the decision goes from outp to outn as vid rises through "
                             f"{(vid[j] + vid[j + 1]) / 2 * 1e3:.4f} mV (inputs or outputs swapped)")
        parts["bracket"] = [float(vid[j]), float(vid[j + 1])]
        return {"value": float((vid[j] + vid[j + 1]) / 2), "error": None, "parts": parts}
    except CheckError as e:
        return {"value": None, "error": str(e), "parts": parts}


def run_offset(view: str, dut_netlist: Path, kit: str, points: list[tuple], cond: dict,
               workdir: Path, jobs: int | None = None) -> dict[tuple, dict]:
    """The independent trip point of each Monte Carlo sample at each point (corner, temp, vcm).

    cond: SI values of vdd, vlat, t_dR, cload, fclk, and "samples": {(corner, temp, vcm): [(seed,
    centre), ...]}, the seeds and the datasheet bench's trip points of the samples
    (offset_samples(records)); optional "step" and "half_window" (V) and "tstep" (s) replace
    OFFSET_STEP, OFFSET_HALF_WINDOW and OFFSET_TSTEP. The models are the corner's _mm section. One ngspice process per point
    (the library loads once for its samples), at most `jobs` (<= 2) at once.

    Returns {(corner, temp, vcm, seed): {"value": trip point (V) or None, "error": reason or None,
    "conditions": the SI conditions with the seed and the centre, "sweep": None, "parts": the
    decisions and reset residuals, "seconds": the process's wall time}}. A point without samples
    gives one key (corner, temp, vcm, None) with its error."""
    get_kit(kit, "comparator")
    missing = [n for n in OFFSET_COND + ("samples",) if n not in cond]
    if missing:
        raise CheckError(f"independent offset: conditions missing: {', '.join(missing)}")
    if not points:
        raise CheckError("independent offset: no point to run")
    step = float(cond.get("step", OFFSET_STEP))
    half = float(cond.get("half_window", OFFSET_HALF_WINDOW))
    tstep = float(cond.get("tstep", OFFSET_TSTEP))
    per = 1.0 / float(cond["fclk"])
    jobs = max(1, min(2, jobs or 1))
    workdir = Path(workdir)
    ndec = len(offset_levels(0.0, step, half))
    tstop = T1 + (ndec - 1) * per + per / 2 + 0.2e-9

    def one(i_point):
        i, (corner, temp, vcm) = i_point
        corner, temp, vcm = str(corner), float(temp), float(vcm)
        base = {"corner": corner, "temperature": temp, "vcm": vcm,
                **{n: float(cond[n]) for n in OFFSET_COND}}
        samples = _samples_at(cond["samples"], (corner, temp, vcm))
        if not samples:
            return {(corner, temp, vcm, None): {"value": None, "conditions": base, "sweep": None, "parts": {},
                                                "error": "the datasheet bench gave no sample to centre the ramp on",
                                                "seconds": 0.0}}
        wd = workdir / f"offset_{view}_{corner}_{i}"
        runs = []
        for n, (seed, centre) in enumerate(samples):
            lv = offset_levels(float(centre), step, half)
            # the ramp's edge ends one period after the last decision, past the stop time: inside the
            # run the input sources have one breakpoint only (at the ramp's start); an edge ending
            # at the last decision made ngspice stop ("timestep too small") at a later clock edge
            v0, v1 = lv[0], lv[-1] + step
            runs.append({"seed": int(seed), "centre": float(centre), "levels": lv, "temp": temp, "vcm": vcm,
                         "vp1": vcm + v0 / 2, "vp2": vcm + v1 / 2, "vn1": vcm - v0 / 2, "vn2": vcm - v1 / 2,
                         "tramp0": T1 + OFFSET_TREF, "tramp": ndec * per, "ndec": ndec,
                         "tstep": tstep, "tstop": tstop, "wave": f"s_{n}.txt",
                         "vdd": base["vdd"], "vlat": base["vlat"], "tdr": base["t_dR"], "cload": base["cload"],
                         "per": per, "step": step, "settle": OFFSET_SETTLE})
        err, secs = run_deck("offset", view, kit, corner, f"{corner}_mm", dut_netlist, runs, wd,
                             drop=("levels", "centre", "step", "settle"))
        res = {}
        for r in runs:
            try:
                if err:
                    raise CheckError(err)
                data = read_offset_rows(wd / r["wave"], r["seed"], ndec, tstop)
                m = offset_trip(data, r)
            except CheckError as e:
                m = {"value": None, "error": str(e), "parts": {}}
            res[(corner, temp, vcm, r["seed"])] = {
                **m, "conditions": {**base, OFFSET_SEED: r["seed"], "centre": r["centre"], "step": step,
                                    "half_window": half}, "sweep": None, "seconds": round(secs, 1)}
        return res
    out: dict[tuple, dict] = {}
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        for r in ex.map(one, enumerate(points)):
            out.update(r)
    return out


def offset_bounds(n: int, tol_trip: float = OFFSET_TOL_TRIP) -> dict[str, float]:
    """What the per-sample tolerance bounds for n samples: when each independent trip point is
    within tol_trip of the reported one, the means differ by at most tol_trip, the standard
    deviations (n - 1) by at most tol_trip * sqrt(n / (n - 1)) (the deviation of the differences,
    whose norm is at most sqrt(n) * tol_trip), and |mean| + 3 sigma by at most tol_mean + 3 tol_sigma."""
    if n < 2:
        raise CheckError(f"{n} sample(s): a standard deviation needs at least 2")
    ts = tol_trip * math.sqrt(n / (n - 1))
    return {"trip": tol_trip, "offset_mean": tol_trip, "offset_sigma": ts, "offset": tol_trip + 3 * ts}


def offset_tolerances(n: int, tol_trip: float = OFFSET_TOL_TRIP) -> dict[str, float]:
    """The tolerances of a population of n samples: OFFSET_TOL_MEAN on the mean, OFFSET_TOL_SIGMA on
    sigma, each no more than offset_bounds gives, and their sum tol_mean + 3 tol_sigma on
    |mean| + 3 sigma."""
    b = offset_bounds(n, tol_trip)
    tm, ts = min(b["offset_mean"], OFFSET_TOL_MEAN), min(b["offset_sigma"], OFFSET_TOL_SIGMA)
    return {"trip": tol_trip, "offset_mean": tm, "offset_sigma": ts, "offset": tm + 3 * ts}


def offset_population(trips: list[float]) -> dict[str, float]:
    """offset = |mean| + 3 sigma, offset_mean, offset_sigma (n - 1) of the trip points."""
    n = len(trips)
    if n < 2:
        raise CheckError(f"{n} trip point(s): a standard deviation needs at least 2")
    mean = math.fsum(trips) / n
    sigma = math.sqrt(math.fsum((t - mean) ** 2 for t in trips) / (n - 1))
    return {"offset": abs(mean) + 3 * sigma, "offset_mean": mean, "offset_sigma": sigma}


def _offset_conditions(rc: dict, ic: dict) -> str:
    for n in OFFSET_COND:
        if n not in rc or n not in ic:
            return f"condition {n} missing on the {'datasheet bench' if n not in rc else 'independent'} side"
        a, b = float(rc[n]), float(ic[n])
        if not math.isclose(a, b, rel_tol=1e-9, abs_tol=1e-15):
            return f"the datasheet bench ran at {n} {a:g}, the independent deck at {b:g}"
    return ""


def compare_offset(reported_records: list[dict], independent: dict[tuple, dict],
                   tol: float | None = None) -> list[dict]:
    """The datasheet bench's offset records against the independent run (run_offset).

    Per sample (corner, temperature, vcm, seed): the bench's `trip` record against the
    independent trip point, agreeing when |independent - reported| <= tol (OFFSET_TOL_TRIP).
    Per point: the bench's offset_mean, offset_sigma and offset (|mean| + 3 sigma) records against
    the same quantities of the independent trip points of the same seeds, within
    offset_tolerances(n, tol) (the signed mean: a sign flip of a mean farther from zero than half its
    tolerance fails).

    Fails, with the reason: a sample or a population record either side lacks, two records of one
    sample or quantity, a record whose conditions (vdd, vlat, t_dR, cload, fclk) are not the
    independent run's, an independent run not centred on the reported trip point, an independent
    error (e.g. no flip inside the window), and at a point where any sample has no independent
    trip point, each population quantity (undecided is never a pass)."""
    tol = OFFSET_TOL_TRIP if tol is None else tol
    pairs: list[dict] = []

    def pair(pt, seed, quantity, reported, ind, passed, why, diff=None):
        return {"corner": pt[0], "temp": pt[1], "vcm": pt[2], "seed": seed, "quantity": quantity, "sign": None,
                "reported": reported, "independent": ind, "passed": passed, "why": why, "diff": diff}

    ind_points: dict[tuple, dict] = {}
    for k, v in independent.items():
        if len(k) != 4:
            raise CheckError(f"independent offset result with key {k}: (corner, temp, vcm, seed) expected")
        ind_points.setdefault(_near_point(k[:3], ind_points), {})[k[3]] = v
    trips: dict[tuple, dict] = {}
    pops: dict[tuple, dict] = {}
    for r in reported_records:
        q = r.get("param")
        if q != OFFSET_TRIP_PARAM and q not in OFFSET_POP:
            continue
        c = r.get("conditions") or {}
        try:
            pt = (str(c["corner"]), float(c["temperature"]), float(c["vcm"]))
            seed = int(float(c[OFFSET_SEED])) if q == OFFSET_TRIP_PARAM else None
            value = None if r.get("value") is None else float(r["value"]) * UNITS[r.get("unit")]
        except (KeyError, TypeError, ValueError) as e:
            pairs.append(pair((c.get("corner"), c.get("temperature"), c.get("vcm")), c.get(OFFSET_SEED), q,
                              r.get("value"), None, False,
                              f"a datasheet {q} record without a usable condition, unit or value ({e}): {c}"))
            continue
        pt = _near_point(pt, ind_points)
        slot = trips.setdefault(pt, {}) if q == OFFSET_TRIP_PARAM else pops.setdefault(pt, {})
        name = seed if q == OFFSET_TRIP_PARAM else q
        if name in slot:
            slot[name]["dup"] = True
        else:
            slot[name] = {"value": value, "conditions": c}
    for pt in sorted(set(trips) | set(pops) | set(ind_points), key=lambda p: tuple(str(x) for x in p)):
        rep_t, rep_p, ind = trips.get(pt, {}), pops.get(pt, {}), ind_points.get(pt, {})
        ok_trips: dict[int, float] = {}
        for seed in sorted(set(rep_t) | set(ind), key=lambda s: (s is None, s)):
            r, i = rep_t.get(seed), ind.get(seed)
            rv = r and r["value"]
            iv = i and i.get("value")
            if seed is None:  # a point the independent run had no sample for
                pairs.append(pair(pt, None, "trip", None, None, False, f"independent offset: {i.get('error')}"))
                continue
            if r is None:
                pairs.append(pair(pt, seed, "trip", None, iv, False, "the datasheet bench has no trip point of this sample"))
            elif r.get("dup"):
                pairs.append(pair(pt, seed, "trip", rv, iv, False, "two datasheet trip records of this sample"))
            elif rv is None:
                pairs.append(pair(pt, seed, "trip", None, iv, False, "the datasheet bench reported no trip point"))
            elif i is None:
                pairs.append(pair(pt, seed, "trip", rv, None, False, "no independent run of this sample"))
            elif i.get("error") or iv is None:
                pairs.append(pair(pt, seed, "trip", rv, None, False, f"independent offset: {i.get('error') or 'no figure'}"))
            else:
                off = _offset_conditions(r["conditions"], i.get("conditions") or {})
                centre = (i.get("conditions") or {}).get("centre")
                if off:
                    pairs.append(pair(pt, seed, "trip", rv, iv, False, off))
                elif centre is None or not math.isclose(float(centre), rv, rel_tol=1e-9, abs_tol=1e-12):
                    pairs.append(pair(pt, seed, "trip", rv, iv, False, f"the independent ramp was centred on "
                                      f"{'nothing' if centre is None else f'{float(centre) * 1e3:.4f} mV'}, not on "
                                      f"the reported trip point {rv * 1e3:.4f} mV"))
                else:
                    diff = iv - rv
                    ok = abs(diff) <= tol * (1 + 1e-9)
                    pairs.append(pair(pt, seed, "trip", rv, iv, ok,
                                      f"{'agree' if ok else 'differ'} by {diff * 1e3:+.4f} mV, "
                                      f"{'within' if ok else 'past'} ±{tol * 1e3:g} mV", diff))
                    ok_trips[seed] = iv
        seeds = sorted(s for s in rep_t if s is not None)
        n = len(seeds)
        for q in OFFSET_POP:
            r = rep_p.get(q)
            rv = r and r["value"]
            if r is None:
                pairs.append(pair(pt, None, q, None, None, False, f"the datasheet bench has no {q} at this point"))
                continue
            if r.get("dup"):
                pairs.append(pair(pt, None, q, rv, None, False, f"two datasheet {q} records at this point"))
                continue
            if rv is None:
                pairs.append(pair(pt, None, q, None, None, False, f"the datasheet bench reported no {q}"))
                continue
            lacking = [s for s in seeds if s not in ok_trips]
            if n < 2 or lacking:
                why = (f"{n} reported sample(s): no population" if n < 2 else
                       f"{len(lacking)} of {n} samples without an independent trip point that agrees "
                       f"(seeds {', '.join(str(s) for s in lacking[:8])}{' ...' if len(lacking) > 8 else ''}): "
                       f"no independent {q}")
                pairs.append(pair(pt, None, q, rv, None, False, why))
                continue
            off = _offset_conditions(r["conditions"], next(iter(ind.values())).get("conditions") or {})
            iv = offset_population([ok_trips[s] for s in seeds])[q]
            t = offset_tolerances(n, tol)[q]
            diff = iv - rv
            ok = not off and abs(diff) <= t * (1 + 1e-9)
            if off:
                why = off
            elif ok:
                why = f"agree by {diff * 1e3:+.4f} mV, within ±{t * 1e3:.4g} mV ({n} samples)"
            elif q == "offset_mean" and (iv > 0) != (rv > 0):
                why = f"opposite signs: differ by {diff * 1e3:+.4f} mV, past ±{t * 1e3:.4g} mV ({n} samples)"
            else:
                why = f"differ by {diff * 1e3:+.4f} mV ({diff / abs(rv):+.1%} of the reported), past ±{t * 1e3:.4g} mV ({n} samples)" \
                    if rv else f"differ by {diff * 1e3:+.4f} mV, past ±{t * 1e3:.4g} mV ({n} samples)"
            pairs.append(pair(pt, None, q, rv, iv, ok, why, diff))
    if not pairs:
        raise CheckError("no offset figure to compare with the independent deck")
    return pairs


def _near_point(pt: tuple, known) -> tuple:
    for k in known:
        if str(k[0]) == str(pt[0]) and all(math.isclose(float(a), float(b), rel_tol=1e-9, abs_tol=1e-12)
                                           for a, b in zip(k[1:3], pt[1:3])):
            return k
    return pt


# The per-sample quantity of a Monte Carlo comparison's pairs: the trip point (compare_offset) or its
# shift under droop (compare_droop_static); the others are population figures.
SAMPLE_QUANTITIES = ("trip", "shift")


def offset_agreement_check(view: str, kit: str, pairs: list[dict], tol: float | None = None) -> dict:
    """One check "offset independent <view>": per point, the samples that agree in one summary
    (their count and the largest difference), every failing sample and each population quantity
    in full. It fails when any pair fails or when there is no pair."""
    tol = OFFSET_TOL_TRIP if tol is None else tol

    def mv(v):
        return "-" if v is None else f"{v * 1e3:.4f} mV"

    def where(p):
        try:
            return f"{p['corner']} {float(p['temp']):g} °C vcm {float(p['vcm']):g} V"
        except (TypeError, ValueError):
            return f"{p['corner']} {p['temp']} vcm {p['vcm']}"
    parts: list[str] = []
    for pt in dict.fromkeys((p["corner"], p["temp"], p["vcm"]) for p in pairs):
        here = [p for p in pairs if (p["corner"], p["temp"], p["vcm"]) == pt]
        good = [p for p in here if p["quantity"] in SAMPLE_QUANTITIES and p["passed"]]
        if good:
            worst = max(good, key=lambda p: abs(p["diff"]))
            parts.append(f"{where(here[0])}: {len(good)} samples agree (largest difference "
                         f"{worst['diff'] * 1e3:+.4f} mV, seed {worst['seed']})")
        for p in here:
            if p["quantity"] in SAMPLE_QUANTITIES and p["passed"]:
                continue
            what = f"seed {p['seed']}" if p["quantity"] in SAMPLE_QUANTITIES else p["quantity"]
            parts.append(f"{where(p)} {what}: datasheet bench {mv(p['reported'])}, independent "
                         f"{mv(p['independent'])}: {'pass' if p['passed'] else 'FAIL'} ({p['why']})")
    return {"check": f"offset independent {view}", "kit": kit, "block": "comparator",
            "passed": bool(pairs) and all(p["passed"] for p in pairs),
            "detail": (f"tolerance per sample ±{tol * 1e3:g} mV (each population figure names its own); "
                       + "; ".join(parts))
            if pairs else "no pair to compare",
            "pairs": pairs}


# =============================================================================== droop
# The datasheet's droop bench (comparator/xschem/tb_droop.sch, parameter droop_step) steps each
# drooped rail's ideal source down by droop_vdd / droop_vlat percent (100 ps edge) behind rsup,
# cdec on the pin, at t_s after the clk pin's rising 50 % crossing, one t_s per decision, both signs
# of vid, and writes per decision the delay dd_step (1 s: none), wrong_step (1: wrong or missing at
# the end of the evaluation half) and glitch_step (the losing output's peak during evaluation over
# the nominal vdd). This check makes the same pin droop by another source model (comparator/bench/
# ind_droop.spice: the rail's source held at its nominal value and a pulsed current sink on the pin,
# the Norton equivalent), with its own drivers and timing (t_s measured from its own clk pin), and
# reads each decision from the waveforms here. The tolerances are derived in comparator/bench/README.md
# ("Independent droop check").
DROOP_FIGURES = ("droop",)  # the figure of this section (dispatched by run, compare, agreement_check)
DROOP_DECK = "ind_droop.spice"
# conditions of every run (SI) and the case conditions (each a value or a list; runs are their product)
DROOP_COND = ("vdd", "vlat", "t_dR", "cload", "fclk", "rsup", "cdec")
DROOP_CASES = ("vcm_follow", "droop_vdd", "droop_vlat", "vid")  # droop_* in percent, vid its magnitude
DROOP_TS = (-0.5e-9, 0.0, 100e-12, 300e-12, 1e-9)  # t_s of the datasheet (the contract of issue 9)
DROOP_EDGE = 100e-12  # the step's edge, down and up
DROOP_TREC = 1e-9  # the rail recovers this long after the drivers' input starts to fall (reset half)
DROOP_AFTER = 0.5e-9  # the run stops this long after the last decision's evaluation half
DROOP_TS_TOL = 2e-12  # |applied t_s - t_s| allowed (the applied one measured from the clk pin and s(t))
DROOP_PROBES = ("v(c_temp)", "v(c_vcm)", "v(c_vid)", "v(c_tdr)", "v(c_dd)", "v(c_dl)", "v(c_fw)", "v(c_tck)")
DROOP_COLUMNS = DROOP_PROBES + ("v(sh)", "v(vdd)", "v(vlat)", "v(clk)", "v(inp)", "v(inn)", "v(outp)", "v(outn)")
# the bench's records are <quantity>_<case> (case "step"): the delay, the decision, the glitch, and the
# lowest vdd and vlat pin voltages during evaluation (the droop both benches applied)
DROOP_QUANTITIES = ("dd", "wrong", "glitch", "pin_vdd", "pin_vlat")
# Agreement per decision (derived in comparator/bench/README.md, "Independent droop check"): the
# delay within DROOP_TOL_DD of the reported one (relative), the glitch within DROOP_TOL_GLITCH
# (relative) or DROOP_FLOOR_GLITCH (absolute, fraction of vdd), the lowest pin voltages within
# DROOP_TOL_PIN, the decision (wrong) exactly. Measured against tb_droop.sch over 1280 decisions (tt 27,
# ss -40, ff 85 °C x vcm 0.70 / 1.00 V schematic, tt 27 and ss -40 °C at 0.70 V extracted; every case):
# delay at most 1.78 % apart (the step's time reference and the drivers' edges: where the step lands
# while an output rises the delay moves by 2 to 2.5 ps per ps of t_s), glitch 0.0036 of vdd, pins
# 0.030 mV, every decision the same. A factor of 2 on the delay is 20 tolerances; a swapped rail moves
# each pin by 180 mV and, in 50 to 64 of the 64 swapped decisions before the late step at each point,
# the delay or the glitch past its tolerance.
DROOP_TOL_DD = 0.05
DROOP_TOL_GLITCH = 0.10
DROOP_FLOOR_GLITCH = 0.01
DROOP_TOL_PIN = 1e-3  # V, |independent - reported| of the lowest pin voltages


def droop_shape(ts: tuple, per: float, edge: float = DROOP_EDGE, trec: float = DROOP_TREC) -> str:
    """The PWL points of s(t) for the deck (@shape@): decision 1 undrooped, then decision
    k = 2 + 2j (vid < 0) and k = 3 + 2j (vid > 0) drooped from t1 + (k-1)*per + tck + ts[j] (tck:
    the deck's parameter, the clk pin's delay) with an `edge` fall, held, and recovered with an
    `edge` rise from t1 + (k-1)*per + per/2 + trec. Raises CheckError when the times would not
    increase (a t_s too early or too late for the period)."""
    pts = ["0 0"]
    last = 0.0
    for j, t_s in enumerate(ts):
        for k in (2 + 2 * j, 3 + 2 * j):
            tk = T1 + (k - 1) * per
            a, b = tk + float(t_s), tk + per / 2 + trec
            # tck lies between 0 and per/4 (checked on the waveforms): the bounds hold for any of it
            if a <= last + edge or a + per / 4 + edge >= b:
                raise CheckError(f"droop: t_s {t_s:g} s does not fit in the period {per:g} s "
                                 f"(recovery {trec:g} s after the evaluation half, edges {edge:g} s)")
            last = b + edge
            pts += [f"{{{_num(a)}+tck}} 0", f"{{{_num(a + edge)}+tck}} 1", f"{_num(b)} 1", f"{_num(b + edge)} 0"]
    return " ".join(pts)


def droop_decisions(ts: tuple) -> dict[int, tuple[float, str]]:
    """Decision k -> (t_s, sign of vid): the order of droop_shape."""
    return {k: (float(t), s) for j, t in enumerate(ts) for k, s in ((2 + 2 * j, "-"), (3 + 2 * j, "+"))}


def droop_tstop(ts: tuple, fclk: float) -> float:
    return T1 + 2 * len(ts) / fclk + 0.5 / fclk + DROOP_AFTER


def measure_droop(w: dict[str, np.ndarray], c: dict, ts: tuple) -> dict[tuple, dict]:
    """Each measured decision of one condition's waveforms `w`: {(t_s, sign): {"value": delay (s)
    or None, "wrong": 0/1 or None, "glitch": fraction of vdd or None, "error": reason or None,
    "parts"}}. c: SI vdd, vlat, fclk. Per decision k: the clk pin's vlat/2 rising crossing tclk;
    the applied t_s (s(t)'s start, its 50 % crossing less half the edge, minus tclk) must be t_s
    within DROOP_TS_TOL; the evaluation half ends at tend = t1 + (k-1)*per + per/2 (the drivers'
    inputs start to fall). delay: the expected output's first rising vdd/2 crossing in (tclk, tend]
    minus tclk, none when it does not cross; wrong: 0 when at tend the expected output is above vdd/2
    and the other below, else 1; glitch: the other output's peak over [tclk, tend] / vdd; pin_vdd,
    pin_vlat: the lowest vdd and vlat pin voltages over [tclk, tend]."""
    per = 1.0 / c["fclk"]
    t = w["time"]
    vh = c["vdd"] / 2
    out: dict[tuple, dict] = {}
    for k, (t_s, sgn) in droop_decisions(ts).items():
        tk = _edge(k, per)
        parts: dict = {}
        try:
            tclk = crossing(t, w["v(clk)"], c["vlat"] / 2, True, after=tk - per / 4)
            if tclk > tk + per / 4:
                raise CheckError(f"the clk pin crossed 50 % {tclk - tk:.4g} s after the edge of decision {k}")
            t_on = crossing(t, w["v(sh)"], 0.5, True, after=tk - per / 4, before=tk + per / 2) - DROOP_EDGE / 2
            parts = {"t_clk": tclk, "t_s_applied": t_on - tclk}
            if abs(t_on - tclk - t_s) > DROOP_TS_TOL:
                raise CheckError(f"the droop of decision {k} started {(t_on - tclk) * 1e12:.2f} ps after the clk "
                                 f"pin's crossing, not t_s {t_s * 1e12:.2f} ps")
            tend = tk + per / 2
            right, other = ("v(outp)", "v(outn)") if sgn == "+" else ("v(outn)", "v(outp)")
            m = (t >= tclk) & (t <= tend)
            glitch = float(max(np.max(w[other][m]), np.interp(tclk, t, w[other]))) / c["vdd"]
            r_end, o_end = float(np.interp(tend, t, w[right])), float(np.interp(tend, t, w[other]))
            wrong = 0 if (r_end > vh and o_end < vh) else 1
            parts.update({"right_end": r_end, "other_end": o_end,
                          "vdd_min": float(np.min(w["v(vdd)"][m])), "vlat_min": float(np.min(w["v(vlat)"][m]))})
            try:
                delay, err = crossing(t, w[right], vh, True, after=tclk, before=tend) - tclk, None
            except CheckError:
                delay, err = None, (f"no decision: {right[2:-1]} did not cross vdd/2 after the clk pin in "
                                    f"decision {k} (t_s {t_s * 1e12:g} ps, vid {sgn})")
            out[(t_s, sgn)] = {"value": delay, "wrong": wrong, "glitch": glitch, "pin_vdd": parts["vdd_min"],
                               "pin_vlat": parts["vlat_min"], "error": err, "parts": parts}
        except CheckError as e:
            out[(t_s, sgn)] = {"value": None, "wrong": None, "glitch": None, "pin_vdd": None, "pin_vlat": None,
                               "error": str(e), "parts": parts}
    return out


def _check_droop_probes(w: dict, run: dict, path: Path) -> None:
    want = {"v(c_temp)": (run["temp"], "temperature", 1e-6), "v(c_vcm)": (run["vcm"], "vcm", 1e-9),
            "v(c_vid)": (run["vid"], "vid", 1e-12), "v(c_tdr)": (run["tdr"] * 1e9, "t_dR (ns)", 1e-6),
            "v(c_dd)": (run["fdd"], "the vdd droop (fraction)", 1e-9),
            "v(c_dl)": (run["fdl"], "the vlat droop (fraction)", 1e-9),
            "v(c_fw)": (run["follow"], "vcm_follow", 1e-9)}
    for col, (val, name, tol) in want.items():
        got = w[col]
        if np.max(np.abs(got - val)) > tol + 1e-6 * abs(val):
            raise CheckError(f"waveform file {path}: the run applied {name} {got[0]:.6g}, not {val:.6g}")
    tck = w["v(c_tck)"] * 1e-9
    if np.ptp(tck) > 1e-15 or not (0 < tck[0] < 0.25 / run["fclk"]):
        raise CheckError(f"waveform file {path}: the clk pin's delay tck {tck[0]:.4g} s was not measured")


def droop_from_file(path: Path, run: dict, ts: tuple, err: str | None = None) -> dict[tuple, dict]:
    """The decisions of one condition's waveform file (measure_droop), or, for every decision of the
    run, the error: `err` (the run failed), a missing, empty, garbled or truncated file (read_wave),
    a condition the simulator did not apply (the probes), a clk pin delay not measured.
    run: SI temp, vcm, vid, tdr, fdd, fdl, follow, vdd, vlat, fclk, tstop."""
    try:
        if err:
            raise CheckError(err)
        w = _cols(read_wave(path, DROOP_COLUMNS, run["tstop"], "independent droop deck"), DROOP_COLUMNS)
        _check_droop_probes(w, run, path)
        return measure_droop(w, {"vdd": run["vdd"], "vlat": run["vlat"], "fclk": run["fclk"]}, ts)
    except CheckError as e:
        return {(t, s): {"value": None, "wrong": None, "glitch": None, "pin_vdd": None, "pin_vlat": None,
                         "error": str(e), "parts": {}} for t, s in droop_decisions(ts).values()}


def _case_values(cond: dict, name: str) -> list[float]:
    v = cond[name]
    vals = [float(x) for x in (v if isinstance(v, (list, tuple)) else [v])]
    if not vals:
        raise CheckError(f"independent droop: condition {name} has no value")
    return vals


def run_droop(view: str, dut_netlist: Path, kit: str, points: list[tuple], cond: dict,
              workdir: Path, jobs: int | None = None) -> dict[tuple, dict]:
    """The independent droop decisions at each point (corner, temp, vcm).

    cond: SI values of DROOP_COND (vdd, vlat, t_dR, cload, fclk, rsup, cdec) and the cases
    DROOP_CASES: vcm_follow (0/1), droop_vdd and droop_vlat (percent), vid (magnitude, V), each a
    value or a list (the runs are their product, one 11-decision transient each); optional "t_s"
    (a list; DROOP_TS if absent). One ngspice process per point (every case of it), at most
    `jobs` (<= 2) at once.

    Returns {(corner, temp, vcm, vcm_follow, droop_vdd, droop_vlat, |vid|, sign, t_s): {"value":
    delay (s) or None, "wrong", "glitch", "error", "conditions" (SI, vid signed, t_s), "sweep": None,
    "parts", "seconds"}}. A run or waveform that fails gives errors (and no figure) for its decisions."""
    get_kit(kit, "comparator")
    missing = [n for n in DROOP_COND + DROOP_CASES if n not in cond]
    if missing:
        raise CheckError(f"independent droop: conditions missing: {', '.join(missing)}")
    if not points:
        raise CheckError("independent droop: no point to run")
    ts = tuple(float(x) for x in cond.get("t_s", DROOP_TS))
    if not ts or len(set(ts)) != len(ts):
        raise CheckError(f"independent droop: t_s {ts} must be distinct values")
    fclk = float(cond["fclk"])
    per = 1.0 / fclk
    shape = droop_shape(ts, per)
    stop = droop_tstop(ts, fclk)
    base = {n: float(cond[n]) for n in DROOP_COND}
    cases = [(fw, dd, dl, vid) for fw in _case_values(cond, "vcm_follow") for dd in _case_values(cond, "droop_vdd")
             for dl in _case_values(cond, "droop_vlat") for vid in _case_values(cond, "vid")]
    for fw, dd, dl, vid in cases:
        if fw not in (0.0, 1.0) or not (0 <= dd < 100 and 0 <= dl < 100) or vid <= 0:
            raise CheckError(f"independent droop: case vcm_follow {fw:g}, droop_vdd {dd:g} %, droop_vlat "
                             f"{dl:g} %, vid {vid:g} V is not one (follow 0/1, droops 0..100 %, vid > 0)")
    jobs = max(1, min(2, jobs or 1))
    workdir = Path(workdir)

    def one(i_point):
        i, (corner, temp, vcm) = i_point
        corner, temp, vcm = str(corner), float(temp), float(vcm)
        wd = workdir / f"droop_{view}_{corner}_{i}"
        runs = []
        for n, (fw, dd, dl, vid) in enumerate(cases):
            runs.append({"temp": temp, "vcm": vcm, "vid": vid, "vdd": base["vdd"], "vlat": base["vlat"],
                         "tdr": base["t_dR"], "cload": base["cload"], "per": per, "rsup": base["rsup"],
                         "cdec": base["cdec"], "fdd": dd / 100, "fdl": dl / 100, "follow": fw,
                         "vhc": base["vlat"] / 2, "shape": shape, "tstop": stop, "wave": f"w_{n}.txt",
                         "fclk": fclk, "case": (fw, dd, dl, vid)})
        err, secs = run_deck("droop", view, kit, corner, corner, dut_netlist, runs, wd, drop=("case", "fclk"))
        res = {}
        for r in runs:
            fw, dd, dl, vid = r["case"]
            got = droop_from_file(wd / r["wave"], r, ts, err)
            for (t_s, sgn), m in got.items():
                cc = {"corner": corner, "temperature": temp, "vcm": vcm, **base, "vcm_follow": fw,
                      "droop_vdd": dd, "droop_vlat": dl, "vid": vid if sgn == "+" else -vid, "t_s": t_s}
                res[(corner, temp, vcm, fw, dd, dl, vid, sgn, t_s)] = {**m, "conditions": cc, "sweep": None,
                                                                       "seconds": round(secs, 1)}
        return res
    out: dict[tuple, dict] = {}
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        for r in ex.map(one, enumerate(points)):
            out.update(r)
    return out


def droop_tolerances(tol: dict | float | None = None) -> dict[str, float]:
    """{"dd": relative, "glitch": relative, "glitch_floor": absolute (fraction of vdd), "pin": absolute (V)}:
    the module's DROOP_TOL_DD, DROOP_TOL_GLITCH, DROOP_FLOOR_GLITCH, DROOP_TOL_PIN, replaced by `tol`'s
    entries (a number: dd)."""
    t = {"dd": DROOP_TOL_DD, "glitch": DROOP_TOL_GLITCH, "glitch_floor": DROOP_FLOOR_GLITCH, "pin": DROOP_TOL_PIN}
    if isinstance(tol, dict):
        bad = set(tol) - set(t)
        if bad:
            raise CheckError(f"droop tolerances: unknown entries {sorted(bad)}")
        t.update({k: float(v) for k, v in tol.items()})
    elif tol is not None:
        t["dd"] = float(tol)
    return t


_DROOP_MATCH = ("vdd", "vlat", "t_dR", "cload", "fclk", "rsup", "cdec")
_DROOP_UNITLESS = {None: 1.0, "": 1.0, "-": 1.0, "%": 0.01}


def _droop_key(c: dict) -> tuple:
    vid = float(c["vid"])
    return (str(c["corner"]), float(c["temperature"]), float(c["vcm"]), float(c["vcm_follow"]),
            float(c["droop_vdd"]), float(c["droop_vlat"]), abs(vid), _sign(vid), float(c["t_s"]))


def _near_droop(key: tuple, known) -> tuple:
    for k in known:
        if (len(k) == len(key) and str(k[0]) == str(key[0]) and k[7] == key[7]
                and all(math.isclose(float(a), float(b), rel_tol=1e-9, abs_tol=1e-15)
                        for a, b in zip(k[1:7] + k[8:], key[1:7] + key[8:]))):
            return k
    return key


def compare_droop(reported_records: list[dict], independent: dict[tuple, dict], tol: dict | float | None = None,
                  case: str | None = None) -> list[dict]:
    """The datasheet droop bench's records <quantity>_<case> (DROOP_QUANTITIES; case "step" unless
    given) against the independent run (run_droop), one pair per decision and quantity, the key
    (corner, temperature, vcm, vcm_follow, droop_vdd, droop_vlat, |vid|, sign of vid, t_s).

    dd: |independent - reported| <= tol dd * reported; where the bench wrote no decision (1 s) and the
    deck saw none ("no decision"), the pair agrees; one of them alone fails. wrong: equal (0/1).
    glitch: |independent - reported| <= max(tol glitch * reported, glitch floor). pin_vdd, pin_vlat (the
    lowest pin voltages during evaluation: the droop each applied): |independent - reported| <= tol pin.
    Fails, with the reason: a decision or quantity either side lacks, two records of one, a record
    without a usable condition, unit or value, conditions (vdd, vlat, t_dR, cload, fclk, rsup, cdec)
    not those of the independent run, an independent error (a run that failed, a t_s not applied)."""
    t = droop_tolerances(tol)
    case = case or "step"
    names = {f"{q}_{case}": q for q in DROOP_QUANTITIES}
    pairs: list[dict] = []

    def pair(key, q, reported, ind, passed, why, diff=None):
        k = tuple(key) + (None,) * (9 - len(key))
        return {"corner": k[0], "temp": k[1], "vcm": k[2], "vcm_follow": k[3], "droop_vdd": k[4],
                "droop_vlat": k[5], "vid": k[6], "sign": k[7], "t_s": k[8], "quantity": q,
                "reported": reported, "independent": ind, "passed": passed, "why": why, "diff": diff}

    rep: dict[tuple, dict] = {}
    for r in reported_records:
        q = names.get(r.get("param"))
        if q is None:
            continue
        c = r.get("conditions") or {}
        try:
            key = _droop_key(c)
            unit = r.get("unit")
            scale = UNITS[unit] if q in ("dd", "pin_vdd", "pin_vlat") else _DROOP_UNITLESS[unit]
            value = None if r.get("value") is None else float(r["value"]) * scale
            if value is not None and not math.isfinite(value):
                raise ValueError(f"value {r['value']}")
        except (KeyError, TypeError, ValueError, CheckError) as e:
            pairs.append(pair((c.get("corner"), c.get("temperature"), c.get("vcm")), q,
                              f"{r.get('value')!r} {r.get('unit')}", None, False,
                              f"a datasheet {r.get('param')} record without a usable condition, unit or value "
                              f"({e!r}): {c}"))
            continue
        key = _near_droop(key, independent)
        slot = rep.setdefault(key, {})
        if q in slot:
            slot[q]["dup"] = True
        else:
            slot[q] = {"value": value, "conditions": c}
    for key in sorted(set(rep) | set(independent), key=lambda k: tuple(str(x) for x in k)):
        got, ind = rep.get(key, {}), independent.get(key)
        for q in DROOP_QUANTITIES:
            r = got.get(q)
            rv = r and r["value"]
            iv = None if ind is None else (ind.get("value") if q == "dd" else ind.get(q))
            if r is None:
                pairs.append(pair(key, q, None, iv, False, f"the datasheet bench has no {q}_{case} of this decision"))
                continue
            if r.get("dup"):
                pairs.append(pair(key, q, rv, iv, False, f"two datasheet {q}_{case} records of this decision"))
                continue
            if ind is None:
                pairs.append(pair(key, q, rv, None, False, "no independent run of this decision"))
                continue
            off = ""
            ic = ind.get("conditions") or {}
            for n in _DROOP_MATCH:
                if n not in r["conditions"] or n not in ic:
                    off = f"condition {n} missing on the {'datasheet bench' if n in ic else 'independent'} side"
                    break
                a, b = float(r["conditions"][n]), float(ic[n])
                if not math.isclose(a, b, rel_tol=1e-9, abs_tol=1e-15):
                    off = f"the datasheet bench ran at {n} {a:g}, the independent deck at {b:g}"
                    break
            err = str(ind.get("error") or "")
            none_ind = err.startswith("no decision")
            if off:
                pairs.append(pair(key, q, rv, iv, False, off))
            elif rv is None:
                pairs.append(pair(key, q, None, iv, False, f"the datasheet bench reported no {q}_{case}"))
            elif err and not none_ind:
                pairs.append(pair(key, q, rv, None, False, f"independent droop: {err}"))
            elif q == "dd":
                none_rep = rv >= NO_DECISION_S * (1 - 1e-9)
                if none_rep and none_ind:
                    pairs.append(pair(key, q, rv, None, True, "both benches: no decision (the expected output "
                                                                "did not rise within the evaluation half)"))
                elif none_rep or none_ind:
                    pairs.append(pair(key, q, rv, iv, False, "no decision in the " + (
                        "datasheet bench only" if none_rep else f"independent deck only ({err})")))
                else:
                    diff = iv - rv
                    ok = abs(diff) <= t["dd"] * abs(rv) * (1 + 1e-12)
                    pairs.append(pair(key, q, rv, iv, ok, f"{'agree' if ok else 'differ'} by {diff / rv:+.2%}, "
                                      f"{'within' if ok else 'past'} ±{t['dd']:.0%}", diff))
            elif iv is None:
                pairs.append(pair(key, q, rv, None, False, f"independent droop: no {q}"))
            elif q == "wrong":
                ok = int(round(rv)) == int(iv) and rv in (0.0, 1.0)
                pairs.append(pair(key, q, rv, iv, ok, "the same decision" if ok else
                                  f"the decisions differ: datasheet bench wrong={rv:g}, independent wrong={iv:g}",
                                  iv - rv))
            elif q in ("pin_vdd", "pin_vlat"):
                diff = iv - rv
                ok = abs(diff) <= t["pin"] * (1 + 1e-12)
                pairs.append(pair(key, q, rv, iv, ok, f"{'agree' if ok else 'differ'} by {diff * 1e3:+.3f} mV, "
                                  f"{'within' if ok else 'past'} ±{t['pin'] * 1e3:g} mV", diff))
            else:  # glitch
                diff = iv - rv
                lim = max(t["glitch"] * abs(rv), t["glitch_floor"])
                ok = abs(diff) <= lim * (1 + 1e-12)
                pairs.append(pair(key, q, rv, iv, ok, f"{'agree' if ok else 'differ'} by {diff:+.4f} of vdd, "
                                  f"{'within' if ok else 'past'} ±{lim:.4f} (±{t['glitch']:.0%}, at least "
                                  f"±{t['glitch_floor']:g})", diff))
    if not pairs:
        raise CheckError(f"no droop figure ({', '.join(names)}) to compare with the independent deck")
    return pairs


def droop_agreement_check(view: str, kit: str, pairs: list[dict], tol: dict | float | None = None) -> dict:
    """One check "droop independent <view>": per point (corner, temperature, vcm) the decisions that
    agree in one summary (their count, the largest delay and glitch differences and where), every
    failing pair in full. It fails when any pair fails or when there is no pair."""
    t = droop_tolerances(tol)

    def where(p):
        try:
            return f"{p['corner']} {float(p['temp']):g} °C vcm {float(p['vcm']):g} V"
        except (TypeError, ValueError):
            return f"{p['corner']} {p['temp']} vcm {p['vcm']}"

    def case(p):
        try:
            return (f"follow {float(p['vcm_follow']):g} vdd -{float(p['droop_vdd']):g} vlat -{float(p['droop_vlat']):g} "
                    f"vid {p['sign']}{float(p['vid']) * 1e3:g} mV t_s {float(p['t_s']) * 1e12:g} ps")
        except (TypeError, ValueError):
            return "(no case)"

    def val(p, v):
        if v is None:
            return "-"
        if not isinstance(v, (int, float)):
            return repr(v)
        if p["quantity"] in ("pin_vdd", "pin_vlat"):
            return f"{v:.5f} V"
        return f"{v * 1e9:.4f} ns" if p["quantity"] == "dd" else f"{v:.4g}"
    parts: list[str] = []
    for pt in dict.fromkeys((p["corner"], p["temp"], p["vcm"]) for p in pairs):
        here = [p for p in pairs if (p["corner"], p["temp"], p["vcm"]) == pt]
        good = [p for p in here if p["passed"]]
        if good:
            s = f"{where(here[0])}: {len(good)} of {len(here)} pairs agree"
            for q, fmt in (("dd", lambda p: f"{p['diff'] / p['reported']:+.2%}"),
                           ("glitch", lambda p: f"{p['diff']:+.4f} of vdd")):
                g = [p for p in good if p["quantity"] == q and p["diff"] is not None]
                if g:
                    w = max(g, key=lambda p: abs(p["diff"] / p["reported"]) if q == "dd" else abs(p["diff"]))
                    s += f"; largest {q} difference {fmt(w)} ({case(w)})"
            parts.append(s)
        for p in here:
            if not p["passed"]:
                parts.append(f"{where(p)} {case(p)} {p['quantity']}: datasheet bench {val(p, p['reported'])}, "
                             f"independent {val(p, p['independent'])}: FAIL ({p['why']})")
    return {"check": f"droop independent {view}", "kit": kit, "block": "comparator",
            "passed": bool(pairs) and all(p["passed"] for p in pairs),
            "detail": (f"tolerance per decision: delay ±{t['dd']:.0%}, glitch ±{t['glitch']:.0%} or "
                       f"±{t['glitch_floor']:g} of vdd, lowest pin voltages ±{t['pin'] * 1e3:g} mV, the decision "
                       f"exactly; " + "; ".join(parts))
            if pairs else "no pair to compare",
            "pairs": pairs}


# ------------------------------------------------------------------------------- static offset at the drooped supply
# The offset shift under a supply step (the datasheet's droop_offset, comparator/xschem/tb_droop_offset.sch)
# against a static reference: per Monte Carlo sample, the trip point with vdd and vlat held at (1 - f) of
# their nominal values minus the trip point at nominal (comparator/bench/ind_droop_static.spice, a
# bisection of its own after tb_offset.sch's method, the same samples). A step that lasts through the whole
# evaluation should shift each trip point by about this; a step after the decision by about nothing.
DROOP_STATIC_DECK = "ind_droop_static.spice"
DROOP_STATIC_COND = ("vdd", "vlat", "t_dR", "cload", "fclk", "droop", "seeds")  # droop in percent, seeds a list
DROOP_STATIC_RANGE = 409.6e-3  # bisection over +-this (V), tb_offset.sch's range (at vcm 1.00 V and an 85 %
DROOP_STATIC_STEPS = 13  # supply one sample of 40 lay past +-51.2 mV); 819.2 mV / 2^13 = 0.1 mV bracket
DROOP_STATIC_COLUMNS = ("seed", "trip_nom", "trip_droop", "inrange_nom", "inrange_droop", "undecided", "tlast")


def read_droop_static(path: Path, seed: int, tstop: float, what: str = "static droop offset deck") -> dict:
    """One sample's line of ind_droop_static.spice: {"trip_nom", "trip_droop", "shift"} (V), checked: the
    header, one line of this seed, every value finite, both bisections in range, no undecided decision,
    every transient at its stop time. Raises CheckError with the reason."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{what}: file {path} is missing")
    lines = [ln.split() for ln in path.read_text(encoding="utf-8", errors="replace").splitlines() if ln.strip()]
    if not lines:
        raise CheckError(f"{what}: file {path} is empty")
    if tuple(lines[0]) != DROOP_STATIC_COLUMNS:
        raise CheckError(f"{what}: file {path} is garbled: header {tuple(lines[0])}, expected {DROOP_STATIC_COLUMNS}")
    if len(lines) != 2 or len(lines[1]) != len(DROOP_STATIC_COLUMNS):
        raise CheckError(f"{what}: file {path} is garbled or truncated: {len(lines) - 1} sample lines "
                         f"(expected 1 of {len(DROOP_STATIC_COLUMNS)} values)")
    try:
        v = dict(zip(DROOP_STATIC_COLUMNS, (float(x) for x in lines[1])))
    except ValueError as e:
        raise CheckError(f"{what}: file {path} is garbled: {e}") from None
    if not all(math.isfinite(x) for x in v.values()):
        raise CheckError(f"{what}: file {path} is garbled: a value that is not finite")
    if v["seed"] != seed:
        raise CheckError(f"{what}: file {path} is of seed {v['seed']:g}, not {seed}")
    if v["tlast"] < tstop * (1 - 1e-6):
        raise CheckError(f"{what}: file {path}: a transient stopped at {v['tlast']:.4g} s, before {tstop:.4g} s")
    if v["inrange_nom"] != 1 or v["inrange_droop"] != 1:
        raise CheckError(f"{what}: seed {seed}: the trip point lies outside ±{DROOP_STATIC_RANGE * 1e3:g} mV")
    if v["undecided"] != 0:
        raise CheckError(f"{what}: seed {seed}: {v['undecided']:g} undecided decisions")
    return {"trip_nom": v["trip_nom"], "trip_droop": v["trip_droop"], "shift": v["trip_droop"] - v["trip_nom"]}


def run_droop_static(view: str, dut_netlist: Path, kit: str, points: list[tuple], cond: dict,
                     workdir: Path, jobs: int | None = None) -> dict[tuple, dict]:
    """Per point (corner, temp, vcm) and seed: the static offset shift (trip point at the drooped supply
    minus at the nominal one) of that Monte Carlo sample (models <corner>_mm), and per point its
    population ("shift" |mean| + 3 sigma (ddof 1), "shift_mean", "shift_sigma"). cond: SI vdd, vlat, t_dR,
    cload, fclk, "droop" (percent, vdd and vlat together), "seeds" (a list). One ngspice process per point,
    at most `jobs` (<= 2) at once.

    Returns {(corner, temp, vcm, seed): {"value": shift (V) or None, "error", "parts": {trip_nom,
    trip_droop}, "conditions"}, (corner, temp, vcm, None): {"value": population dict or None, "error"}}."""
    get_kit(kit, "comparator")
    missing = [n for n in DROOP_STATIC_COND if n not in cond]
    if missing:
        raise CheckError(f"static droop offset: conditions missing: {', '.join(missing)}")
    seeds = [int(s) for s in cond["seeds"]]
    if not seeds or not points:
        raise CheckError("static droop offset: no seed or no point to run")
    per = 1.0 / float(cond["fclk"])
    stop = 1e-9 + per / 2
    f = float(cond["droop"]) / 100
    if not 0 < f < 1:
        raise CheckError(f"static droop offset: droop {cond['droop']} % is not one")
    jobs = max(1, min(2, jobs or 1))
    workdir = Path(workdir)

    def one(i_point):
        i, (corner, temp, vcm) = i_point
        corner, temp, vcm = str(corner), float(temp), float(vcm)
        wd = workdir / f"droop_static_{view}_{corner}_{i}"
        runs = [{"seed": s, "temp": temp, "wave": f"s_{n}.txt", "vcm": vcm, "vdd": float(cond["vdd"]),
                 "vlat": float(cond["vlat"]), "tdr": float(cond["t_dR"]), "cload": float(cond["cload"]), "per": per,
                 "fdroop": f, "vrange": DROOP_STATIC_RANGE, "nsteps": DROOP_STATIC_STEPS} for n, s in enumerate(seeds)]
        err, secs = run_deck("droop_static", view, kit, corner, f"{corner}_mm", dut_netlist, runs, wd)
        res, shifts = {}, []
        for r in runs:
            cc = {"corner": corner, "temperature": temp, "vcm": vcm, "seed": r["seed"], "droop": f * 100,
                  **{n: float(cond[n]) for n in ("vdd", "vlat", "t_dR", "cload", "fclk")}}
            try:
                if err:
                    raise CheckError(err)
                got = read_droop_static(wd / r["wave"], r["seed"], stop)
                res[(corner, temp, vcm, r["seed"])] = {"value": got["shift"], "error": None, "parts": got,
                                                       "conditions": cc, "seconds": round(secs, 1)}
                shifts.append(got["shift"])
            except CheckError as e:
                res[(corner, temp, vcm, r["seed"])] = {"value": None, "error": str(e), "parts": {},
                                                       "conditions": cc, "seconds": round(secs, 1)}
        if len(shifts) == len(runs) and len(shifts) >= 2:
            pop = offset_population(shifts)
            res[(corner, temp, vcm, None)] = {"value": {"shift": pop["offset"], "shift_mean": pop["offset_mean"],
                                                        "shift_sigma": pop["offset_sigma"]}, "error": None}
        else:
            res[(corner, temp, vcm, None)] = {"value": None, "error": f"{len(runs) - len(shifts)} of {len(runs)} "
                                              f"samples without a shift (or fewer than 2 samples): no population"}
        return res
    out: dict[tuple, dict] = {}
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        for r in ex.map(one, enumerate(points)):
            out.update(r)
    return out


# Per-sample agreement of the datasheet's droop_shift (a step before the clk edge, held through the evaluation)
# with the static shift: the two benches' 0.1 mV brackets (0.05 mV each side, on two trip points each: 0.2 mV)
# + 0.3 mV for what the step (100 ps edge through rsup, 0.5 ns before the edge) leaves of the static case:
# measured at most 0.10 mV (vcm 0.70 V) and 0.30 mV (vcm 1.00 V) over 40 samples at tt 27 °C
# (comparator/bench/README.md, "Independent droop check").
DROOP_STATIC_TOL = 0.5e-3
DROOP_STATIC_POP = {"droop_offset": "shift", "droop_offset_mean": "shift_mean", "droop_offset_sigma": "shift_sigma"}


def compare_droop_static(reported_records: list[dict], static: dict[tuple, dict],
                         tol: float | None = None) -> list[dict]:
    """The datasheet's droop offset records (droop_shift per sample, droop_offset, droop_offset_mean,
    droop_offset_sigma per point; comparator/xschem/tb_droop_offset.sch) against run_droop_static. The
    static shift is the reference of a step that lasts through the whole evaluation only: a record
    whose droop_ts is not before the clk edge (< 0), or whose droop_vdd and droop_vlat are not both the
    static run's droop, fails. Per seed |reported - static| <= tol (DROOP_STATIC_TOL); the population
    within offset_bounds(n, tol) (the mean signed). Returns pairs like compare_offset's; a seed or a
    figure either side lacks, two records of one, a garbled record, a static error: a failing pair."""
    tol = DROOP_STATIC_TOL if tol is None else tol
    pairs: list[dict] = []

    def pair(pt, seed, q, rv, iv, ok, why, diff=None):
        return {"corner": pt[0], "temp": pt[1], "vcm": pt[2], "seed": seed, "quantity": q, "sign": None,
                "reported": rv, "independent": iv, "passed": ok, "why": why, "diff": diff}
    st_pts: dict[tuple, dict] = {}
    for k, v in static.items():
        st_pts.setdefault(_near_point(k[:3], st_pts), {})[k[3]] = v
    rep: dict[tuple, dict] = {}
    for r in reported_records:
        q = r.get("param")
        if q != "droop_shift" and q not in DROOP_STATIC_POP:
            continue
        c = r.get("conditions") or {}
        try:
            pt = _near_point((str(c["corner"]), float(c["temperature"]), float(c["vcm"])), st_pts)
            seed = int(float(c["seed"])) if q == "droop_shift" else None
            value = float(r["value"]) * UNITS[r.get("unit")]
            ts, dv, dl = float(c["droop_ts"]), float(c["droop_vdd"]), float(c["droop_vlat"])
        except (KeyError, TypeError, ValueError) as e:
            pairs.append(pair((c.get("corner"), c.get("temperature"), c.get("vcm")), c.get("seed"), q,
                              f"{r.get('value')!r} {r.get('unit')}", None, False,
                              f"a datasheet {q} record without a usable condition, unit or value ({e!r})"))
            continue
        slot = rep.setdefault(pt, {})
        name = seed if q == "droop_shift" else q
        if name in slot:
            slot[name]["dup"] = True
        else:
            slot[name] = {"value": value, "ts": ts, "droops": (dv, dl)}
    for pt in sorted(set(rep) | set(st_pts), key=lambda p: tuple(str(x) for x in p)):
        rp, st = rep.get(pt, {}), st_pts.get(pt, {})
        ok_seeds = {}
        if st.get(None, {}).get("error"):
            pairs.append(pair(pt, None, "population", None, None, False, f"static droop offset: {st[None]['error']}"))
        for name in sorted(n for n in set(rp) | set(st) if isinstance(n, int)):
            r, s = rp.get(name), st.get(name)
            rv = r and r["value"]
            sv = s and s.get("value")
            droop = s and (s.get("conditions") or {}).get("droop")
            if r is None:
                pairs.append(pair(pt, name, "shift", None, sv, False, "the datasheet bench has no droop_shift of this sample"))
            elif r.get("dup"):
                pairs.append(pair(pt, name, "shift", rv, sv, False, "two datasheet droop_shift records of this sample"))
            elif s is None:
                pairs.append(pair(pt, name, "shift", rv, None, False, "no static run of this sample"))
            elif s.get("error") or sv is None:
                pairs.append(pair(pt, name, "shift", rv, None, False, f"static droop offset: {s.get('error')}"))
            elif r["ts"] >= 0:
                pairs.append(pair(pt, name, "shift", rv, sv, False, f"the datasheet's step starts {r['ts'] * 1e12:g} ps "
                                  f"after the clk edge: the static shift is the reference of a step before it only"))
            elif not all(math.isclose(x, float(droop), rel_tol=1e-9) for x in r["droops"]):
                pairs.append(pair(pt, name, "shift", rv, sv, False, f"the datasheet drooped vdd {r['droops'][0]:g} % "
                                  f"and vlat {r['droops'][1]:g} %, the static run both by {float(droop):g} %"))
            else:
                diff = sv - rv
                ok = abs(diff) <= tol * (1 + 1e-9)
                pairs.append(pair(pt, name, "shift", rv, sv, ok, f"{'agree' if ok else 'differ'} by {diff * 1e3:+.4f} mV, "
                                  f"{'within' if ok else 'past'} ±{tol * 1e3:g} mV", diff))
                if ok:
                    ok_seeds[name] = sv
        seeds = sorted(n for n in rp if isinstance(n, int))
        for q, sq in DROOP_STATIC_POP.items():
            r = rp.get(q)
            rv = r and r["value"]
            if r is None or r.get("dup"):
                pairs.append(pair(pt, None, q, rv, None, False, f"the datasheet bench has {'two' if r else 'no'} {q} "
                                  f"record{'s' if r else ''} at this point"))
                continue
            lacking = [s for s in seeds if s not in ok_seeds]
            if len(seeds) < 2 or lacking:
                pairs.append(pair(pt, None, q, rv, None, False, f"{len(lacking)} of {len(seeds)} samples without a "
                                  f"static shift that agrees: no static {sq}"))
                continue
            pop = offset_population([ok_seeds[s] for s in seeds])
            iv = {"shift": pop["offset"], "shift_mean": pop["offset_mean"], "shift_sigma": pop["offset_sigma"]}[sq]
            t = offset_bounds(len(seeds), tol)[{"shift": "offset", "shift_mean": "offset_mean",
                                                 "shift_sigma": "offset_sigma"}[sq]]
            diff = iv - rv
            ok = abs(diff) <= t * (1 + 1e-9)
            pairs.append(pair(pt, None, q, rv, iv, ok, f"{'agree' if ok else 'differ'} by {diff * 1e3:+.4f} mV, "
                              f"{'within' if ok else 'past'} ±{t * 1e3:.4g} mV ({len(seeds)} samples)", diff))
    if not pairs:
        raise CheckError("no droop offset figure to compare with the static shift")
    return pairs

"""Independent checks of the noise bench (comparator/xschem/tb_noise.sch + comparator/cace/scripts/noise_fit.py).

1. The kT/C-type estimate of the input-referred noise (``estimate``, ``run``, ``compare``,
   ``agreement_check``), from the integration nodes' capacitance and the input pair's gm over the
   integration time, computed from a noiseless simulation written apart from the bench
   (comparator/bench/ind_noise.spice: the DUT netlist without noise sources, its own clock/reset
   drivers, DC inputs; comparator/bench/ind_noise_psd.spice: the input devices' drain-current noise
   PSD by .noise at bias points read from the first deck). Derivation (comparator/bench/README.md,
   "Noise bench", after Comparators in Nanometer CMOS Technology, Section 2.4.1.1, eq. 2.20, the
   thermal noise of a MOS channel, and Section 2.4.2.2, eq. 2.30-2.32, the Gaussian input-referred
   noise that the Q-function describes):

   At the clk edge the integration nodes sn, sp start at vlat; the input pair's drain currents
   discharge them (capacitance C_s each) until the latch nfets turn on (v(latp) - v(sn) reaches the
   latch nfet's threshold, time t_A after the clk pin's 50 % crossing). An input vid moves the
   differential charge by vid * G, G = integral of gm over [0, t_A] (one side's gm). Each input
   device's white drain-current noise of one-sided PSD S(t) adds a charge of variance
   (1/2) integral S dt; the two sides together integral S dt. Referred to the input:
       sigma_int^2 = integral S dt / G^2           (= 4kT gamma / G with S = 4kT gamma gm),
   and with G = gm t_A, t_A = C_s dV / I_D (dV: the drop of sn at t_A) this is the kT/C form
       sigma_int^2 = (kT / C_s) * 4 gamma / A_v,  A_v = G / C_s = (gm / I_D) dV.
   The reset leaves kT/C_s of thermal noise on each of sn and sp (the reset pfets' noise sampled when
   they open): 2 kT / C_s differential, divided by the integration gain A_v:
       sigma_rst^2 = 2 kT C_s / G^2.
   sigma_est = sqrt(sigma_int^2 + sigma_rst^2). S is the model's PSD (.noise of a copy of each input
   device at the bias of the midpoints of 10 equal parts of [0, t_A]); C_s is the charge the input device took
   from sn over [0, t_A] divided by the drop of sn.

   The estimate leaves out (i) the latch devices' noise and the input pair's noise after t_A, which
   add, and (ii) the input pair's signal after t_A, which lowers the input-referred noise; see BAND.

2. The reset check (``reset_check``) over the bench's records: the noiseless hysteresis (trip point
   after a forced outp decision minus after a forced outn decision, relative to sigma), the
   dependence of the noisy decisions on the previous decision (a z-score), the share of undecided
   decisions and the reset residual of latn, latp, sn, sp; the limits are the datasheet's.

API (the sign-off calls these):
  run(view, dut_netlist, kit, points, cond, workdir, jobs) -> {(corner, temp, vcm): {"value", "error", ...}}
  compare(reported_records, estimates, band=BAND) -> [pair, ...]
  agreement_check(view, kit, pairs, band=BAND) -> check dict "noise independent <view>"
  reset_check(view, kit, records, limits) -> check dict "noise reset <view>"
  bench_dut(dut, rdir, conditions, env) -> Path: the runner's DUT hook of the noise bench
      (tool config dut_filter "ufcimlatch.noise_check:bench_dut"): ufcimlatch.noise.bench_dut's noisy
      netlist with every source scaled by the global parameter noise_en (1 unless the bench's
      control block sets it), which the bench switches off for its noiseless bisection.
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
from .devices import devices, of_role, spice_path
from .kits import get as get_kit

BENCH_DIR = REPO / "comparator" / "bench"
DECK = "ind_noise.spice"
PSD_DECK = "ind_noise_psd.spice"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
NGSPICE_TIMEOUT_S = 1800  # a guard against a hung ngspice, not a bound on work
K_B = 1.380649e-23
T1 = 2e-9  # centre of the first rising clock edge at the drivers' inputs (the deck's t1)
VID = 50e-6  # the inputs' difference in the estimate's transient: near balance, enough to regenerate
TAU_FROM, TAU_TO = 10e-3, 200e-3  # |latp - latn| range of the exponential fit for tau (V)
NPOINTS = 10  # bias points for .noise inside the integration window (midpoints of 10 equal parts)
F_REF = 1e9  # .noise frequency (white floor; the input pair's 1/f corner is near 10 kHz)
COND_NAMES = ("vdd", "vlat", "t_dR", "cload", "t_period", "t_eval")
MIN_POINTS = 200  # a waveform file with fewer rows is refused (truncated run)

# Agreement band for r = sigma_fit / sigma_est (see comparator/bench/README.md, "Noise bench:
# independent check", for the derivation): BAND_LO <= r <= BAND_HI with BAND_HI / BAND_LO < 2, so
# that a sigma twice (or half) the true one cannot pass wherever the true one passes.
BAND = (0.73, 1.45)


# ------------------------------------------------------------------------------- the bench's DUT hook
_SOURCE = re.compile(r"^(bnz_\S+\s+\S+\s+\S+\s+I\s*=\s*)(.*)$", re.I)


def with_noise_switch(text: str) -> str:
    """The noisy netlist `text` with each noise source (bnz_<dev> ... I = ...) scaled by noise_en and
    `.param noise_en=1` before the subcircuit. A netlist that already has the switch on every source
    is returned as it is; one without a source, or with it on some sources only, raises CheckError."""
    lines = text.splitlines()
    src = [i for i, ln in enumerate(lines) if _SOURCE.match(ln)]
    nvnz = sum(1 for ln in lines if re.match(r"^vnz_\S+\s", ln, re.I))
    if not src or len(src) != nvnz:
        raise CheckError(f"noise switch: {len(src)} noise source line(s) (bnz_*) for {nvnz} stream(s) (vnz_*)")
    have = [("noise_en" in lines[i]) for i in src]
    if all(have):
        if not re.search(r"^\.param\s+noise_en\s*=", text, re.M | re.I):
            raise CheckError("noise switch: the sources use noise_en but the netlist does not define it")
        return text
    if any(have):
        raise CheckError("noise switch: noise_en on some noise sources only")
    for i in src:
        m = _SOURCE.match(lines[i])
        lines[i] = f"{m.group(1)}noise_en * {m.group(2)}"
    sub = next((i for i, ln in enumerate(lines) if re.match(r"^\.subckt\s", ln, re.I)), None)
    if sub is None:
        raise CheckError("noise switch: no .subckt in the noisy netlist")
    lines.insert(sub, "* the noise bench's switch of the noise sources (1: on), set from its .control: "
                      "ufcimlatch.noise_check.with_noise_switch")
    lines.insert(sub + 1, ".param noise_en=1")
    return "\n".join(lines) + "\n"


def bench_dut(dut: Path, rdir: Path, conditions: dict, env: dict) -> Path:
    """The noise bench's DUT hook: ufcimlatch.noise.bench_dut (the noise sources, sized from .noise,
    .option seed from the `seed` condition), its netlist rewritten in place by with_noise_switch."""
    from . import noise
    path = Path(noise.bench_dut(dut, rdir, conditions, env))
    path.write_text(with_noise_switch(path.read_text()))
    return path


# ------------------------------------------------------------------------------- helpers
def _num(x: float) -> str:
    return f"{x:.12g}"


def _si(cond: dict, name: str) -> float:
    if name not in cond or cond[name] is None:
        raise CheckError(f"noise estimate: condition {name} is missing")
    try:
        v = float(cond[name])
    except (TypeError, ValueError) as e:
        raise CheckError(f"noise estimate: condition {name} = {cond[name]!r} is not a number") from e
    if not math.isfinite(v):
        raise CheckError(f"noise estimate: condition {name} is not finite")
    return v


def instance_line(netlist: Path, name: str, cell: str = "comparator") -> tuple[list[str], str]:
    """(nets, 'model params...') of instance `name` inside `.subckt cell` (continuation lines joined)."""
    text = Path(netlist).read_text()
    lines: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    inside = False
    for ln in lines:
        tok = ln.split()
        if not tok:
            continue
        if tok[0].lower() == ".subckt":
            inside = len(tok) > 1 and tok[1] == cell
            continue
        if tok[0].lower() == ".ends":
            inside = False
            continue
        if inside and tok[0] == name:
            if len(tok) < 6:
                raise CheckError(f"instance line of {name} too short: {ln!r}")
            return tok[1:5], " ".join(tok[5:])
    raise CheckError(f"no instance {name} in .subckt {cell} of {netlist}")


def _ngspice(workdir: Path, deck: str) -> tuple[str | None, float]:
    """One ngspice process (the bench package's tool runner: its own process group, stopped on Ctrl-C)."""
    from .bench import tools
    t0 = time.monotonic()
    if shutil.which("ngspice") is None:
        return "ngspice is not installed", 0.0
    try:
        p = tools.run(["ngspice", "-b", deck], workdir, {**os.environ, "OMP_NUM_THREADS": "1"},
                      NGSPICE_TIMEOUT_S, "ngspice (noise estimate)")
    except Exception as e:  # a time-out, a start failure, an interrupted run
        return str(e), time.monotonic() - t0
    (workdir / f"{Path(deck).stem}.log").write_text((p.stdout or "") + (p.stderr or ""))
    if p.returncode != 0:
        return f"ngspice failed (exit {p.returncode}); see {workdir}", time.monotonic() - t0
    return None, time.monotonic() - t0


def read_wave(path: Path, columns: list[str], tstop: float) -> dict[str, np.ndarray]:
    """The columns of a wrdata file (wr_singlescale, wr_vecnames) by name, plus "time".
    Raises CheckError when the file is missing, empty, garbled or truncated."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"noise estimate: waveform file {path} is missing")
    lines = [ln for ln in path.read_text(errors="replace").splitlines() if ln.strip()]
    if not lines:
        raise CheckError(f"noise estimate: waveform file {path} is empty")
    head = lines[0].split()
    want = ["time"] + list(columns)
    if [h.lower() for h in head] != [w.lower() for w in want]:
        raise CheckError(f"noise estimate: waveform file {path} is garbled: header {head}, expected {want}")
    try:
        data = np.array([[float(x) for x in ln.split()] for ln in lines[1:]], dtype=float)
    except ValueError as e:
        raise CheckError(f"noise estimate: waveform file {path} holds a value that is not a number") from e
    if data.ndim != 2 or data.shape[1] != len(want) or data.shape[0] < MIN_POINTS:
        raise CheckError(f"noise estimate: waveform file {path} is truncated or of the wrong width")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise CheckError(f"noise estimate: waveform file {path} is garbled (not finite, or time not rising)")
    if data[-1, 0] < tstop * (1 - 1e-6):
        raise CheckError(f"noise estimate: the transient stopped at {data[-1, 0]:.4g} s before {tstop:.4g} s")
    return {w: data[:, i] for i, w in enumerate(want)}


def _first(t: np.ndarray, cond: np.ndarray, after: float) -> float:
    idx = np.nonzero(cond & (t >= after))[0]
    if idx.size == 0:
        raise CheckError("noise estimate: a crossing was not found")
    j = int(idx[0])
    return float(t[j])


def _crossing(t: np.ndarray, v: np.ndarray, level: float, after: float, rising: bool) -> float:
    s = v - level
    idx = np.nonzero((t[1:] > after) & ((s[:-1] < 0) & (s[1:] >= 0) if rising else (s[:-1] > 0) & (s[1:] <= 0)))[0]
    if idx.size == 0:
        raise CheckError(f"noise estimate: no {'rising' if rising else 'falling'} crossing of {level:g} V")
    i = int(idx[0])
    return float(t[i] + (t[i + 1] - t[i]) * (0 - s[i]) / (s[i + 1] - s[i]))


# ------------------------------------------------------------------------------- part 1: transient
def _vectors(dut: Path) -> dict[str, list[str]]:
    devs = devices(dut)
    vec = {"gm_p": [], "gm_n": [], "id_p": [], "vth_nn": [], "vth_np": []}
    for d in of_role(devs, "input_p"):
        vec["gm_p"].append(f"{spice_path(d)}[gm]")
        vec["id_p"].append(f"{spice_path(d)}[id]")
    for d in of_role(devs, "input_n"):
        vec["gm_n"].append(f"{spice_path(d)}[gm]")
    vec["vth_nn"].append(f"{spice_path(of_role(devs, 'latch_n_n')[0])}[vth]")
    vec["vth_np"].append(f"{spice_path(of_role(devs, 'latch_n_p')[0])}[vth]")
    return vec


WAVE_NODES = ["v(c_temp)", "v(clk)", "v(vlat)", "v(x1.sn)", "v(x1.sp)", "v(x1.latn)", "v(x1.latp)", "v(x1.tail)"]


def _fill(text: str, values: dict[str, str]) -> str:
    for k, v in values.items():
        text = text.replace(f"@{k}@", v)
    left = sorted(set(re.findall(r"@\w+@", text)))
    if left:
        raise CheckError(f"noise estimate deck: unfilled placeholders {left}")
    return text


def write_deck(dut: Path, kit: str, corner: str, temp: float, vcm: float, cond: dict, workdir: Path) -> tuple[Path, list[str], float]:
    k = get_kit(kit, "comparator")
    vec = _vectors(dut)
    cols = WAVE_NODES + [v for key in ("gm_p", "gm_n", "id_p", "vth_nn", "vth_np") for v in vec[key]]
    per, tev = _si(cond, "t_period"), _si(cond, "t_eval")
    tstop = T1 + per + tev
    deck = _fill((BENCH_DIR / DECK).read_text(), {
        "lib": str(k.root / "libs.tech" / "combined" / "sky130.lib.spice"), "corner": corner,
        "dut": str(Path(dut).resolve()), "temp": _num(temp), "vdd": _num(_si(cond, "vdd")),
        "vlat": _num(_si(cond, "vlat")), "vcm": _num(vcm), "vid": _num(VID), "tdr": _num(_si(cond, "t_dR")),
        "cload": _num(_si(cond, "cload")), "per": _num(per), "tev": _num(tev), "tstop": _num(tstop),
        "wave": "wave.txt", "vectors": " ".join(cols[len(WAVE_NODES):])})
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "deck.spice").write_text(deck)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    return workdir / "deck.spice", cols, tstop


def window(w: dict[str, np.ndarray], vec: dict[str, list[str]], cond: dict, per: float) -> dict:
    """The integration window of decision 2 and the integrals over it (see the module's text)."""
    t = w["time"]
    vlat = float(np.median(w["v(vlat)"]))
    t0 = _crossing(t, w["v(clk)"], 0.5 * vlat, T1 + per - 0.5 * per, rising=True)
    vth_nn = w[vec["vth_nn"][0]]
    vth_np = w[vec["vth_np"][0]]
    on = ((w["v(x1.latp)"] - w["v(x1.sn)"]) >= vth_nn) | ((w["v(x1.latn)"] - w["v(x1.sp)"]) >= vth_np)
    ta = _first(t, on, t0)
    if not ta > t0:
        raise CheckError("noise estimate: the latch nfets conduct at the clk edge (reset incomplete?)")
    m = (t >= t0) & (t <= ta)
    if np.count_nonzero(m) < 10:
        raise CheckError(f"noise estimate: only {np.count_nonzero(m)} time points in the integration window")
    gm_p = sum(w[c] for c in vec["gm_p"])
    gm_n = sum(w[c] for c in vec["gm_n"])
    id_p = sum(np.abs(w[c]) for c in vec["id_p"])
    g_p = float(np.trapezoid(gm_p[m], t[m]))
    g_n = float(np.trapezoid(gm_n[m], t[m]))
    if not (g_p > 0 and g_n > 0):
        raise CheckError("noise estimate: the input pair's gm does not integrate to a positive value")
    q = float(np.trapezoid(id_p[m], t[m]))
    dv = vlat - float(np.interp(ta, t, w["v(x1.sn)"]))
    if not dv > 0:
        raise CheckError("noise estimate: sn did not fall over the integration window")
    gm_a = 0.5 * float(np.interp(ta, t, gm_p) + np.interp(ta, t, gm_n))
    # regeneration: |latp - latn| grows as exp(t / tau); tau from its log over TAU_FROM .. TAU_TO
    d = np.abs(w["v(x1.latp)"] - w["v(x1.latn)"])
    t_from = _first(t, d >= TAU_FROM, ta)
    t_to = _first(t, d >= TAU_TO, t_from)
    sel = (t >= t_from) & (t <= t_to)
    if np.count_nonzero(sel) < 5:
        raise CheckError("noise estimate: too few points for the regeneration time constant")
    slope = np.polyfit(t[sel], np.log(d[sel]), 1)[0]
    if not slope > 0:
        raise CheckError("noise estimate: the latch difference does not grow after the integration window")
    tau = 1.0 / slope
    # after t_A the input pair's charge counts with the weight exp(-(t - t_A)/tau): its signal
    # integral of gm w dt and (the noise) integral of gm w^2 dt, the side's gm from the transient
    post = t >= ta
    wt = np.exp(-(t[post] - ta) / tau)
    gm_side = 0.5 * (gm_p + gm_n)
    g_post = float(np.trapezoid(gm_side[post] * wt, t[post]))
    g_post2 = float(np.trapezoid(gm_side[post] * wt * wt, t[post]))
    if t[-1] < ta + 5 * tau:
        raise CheckError("noise estimate: the transient ends before t_A + 5 tau")
    return {"t0": t0, "ta": ta, "t_int": ta - t0, "G": 0.5 * (g_p + g_n), "G_p": g_p, "G_n": g_n,
            "Q": q, "dV": dv, "C_s": q / dv, "vlat": vlat, "gm_a": gm_a, "tau": tau,
            "G_post": g_post, "G_post2": g_post2,
            "t_regen": (t_from - t0, t_to - t0), "temp": float(np.median(w["v(c_temp)"]))}


# ------------------------------------------------------------------------------- part 2: .noise
def write_psd_deck(dut: Path, kit: str, corner: str, temp: float, vcm: float, w: dict, win: dict,
                   workdir: Path) -> tuple[Path, list[float]]:
    k = get_kit(kit, "comparator")
    devs = of_role(devices(dut), "input_p")
    t = w["time"]
    times = [win["t0"] + (i + 0.5) / NPOINTS * win["t_int"] for i in range(NPOINTS)] + [win["ta"]]
    copies, points = [], []
    for j, d in enumerate(devs, start=1):
        nets, rest = instance_line(dut, d.name)
        roles = {d.d: "d", d.g: "g", d.s: "s", d.b: "b"}
        mapped = []
        for n in nets:
            if n not in roles:
                raise CheckError(f"noise estimate: net {n} of {d.name} is none of d g s b")
            mapped.append(f"c{j}{roles[n]}")
        copies += [f"* copy of {d.name} (input_p)", f"vd{j} c{j}d_s 0 dc 0", f"vam{j} c{j}d_s c{j}d 0",
                   f"h{j} o{j} 0 vam{j} 1", f"vg{j} c{j}g 0 dc {_num(vcm + VID / 2)}", f"vs{j} c{j}s 0 dc 0",
                   f"vb{j} c{j}b 0 dc 0", f"x{d.name.lower()}c {' '.join(mapped)} {rest}"]
    for i, tk in enumerate(times):
        vd = float(np.interp(tk, t, w["v(x1.sn)"]))
        vs = float(np.interp(tk, t, w["v(x1.tail)"]))
        points.append(f"* bias point {i}: t = t0 + {(tk - win['t0']) * 1e12:.3f} ps, v(sn) {vd:.6f} V, v(tail) {vs:.6f} V")
        for j, d in enumerate(devs, start=1):
            path = f"@m.x{d.name.lower()}c.m{d.model.lower()}"
            points += [f"alter vd{j} dc = {_num(vd)}", f"alter vs{j} dc = {_num(vs)}", "op",
                       f"let gm_{i}_{j} = {path}[gm]", f"let id_{i}_{j} = {path}[id]",
                       f"echo point {i} copy {j} gm $&gm_{i}_{j} id $&id_{i}_{j} >> psd.txt",
                       f"noise v(o{j}) vnin lin 2 {_num(F_REF)} {_num(1.01 * F_REF)} 1", "setplot previous",
                       f"let s_{i}_{j} = onoise_spectrum[0]^2",
                       f"echo point {i} copy {j} psd $&s_{i}_{j} >> psd.txt", "destroy all"]
    deck = _fill((BENCH_DIR / PSD_DECK).read_text(), {
        "lib": str(k.root / "libs.tech" / "combined" / "sky130.lib.spice"), "corner": corner,
        "temp": _num(temp), "fref": _num(F_REF), "copies": "\n".join(copies), "points": "\n".join(points)})
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "psd.spice").write_text(deck)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    if (workdir / "psd.txt").exists():
        (workdir / "psd.txt").unlink()
    return workdir / "psd.spice", times


def read_psd(path: Path, npoints: int, ncopies: int) -> tuple[np.ndarray, np.ndarray]:
    """(PSD per point, gm per point), each summed over the copies (one side of the pair)."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"noise estimate: {path} is missing (the .noise deck did not run)")
    psd = np.full((npoints, ncopies), np.nan)
    gm = np.full((npoints, ncopies), np.nan)
    for ln in path.read_text().splitlines():
        m = re.match(r"^point (\d+) copy (\d+) (gm (\S+) id (\S+)|psd (\S+))$", ln.strip())
        if not m:
            raise CheckError(f"noise estimate: unparsed line in {path}: {ln!r}")
        i, j = int(m.group(1)), int(m.group(2)) - 1
        if not (0 <= i < npoints and 0 <= j < ncopies):
            raise CheckError(f"noise estimate: line for an unknown point in {path}: {ln!r}")
        try:
            if m.group(6) is not None:
                psd[i, j] = float(m.group(6))
            else:
                gm[i, j] = float(m.group(4))
        except ValueError as e:
            raise CheckError(f"noise estimate: a value that is not a number in {path}: {ln!r}") from e
    if not np.all(np.isfinite(psd)) or not np.all(np.isfinite(gm)) or np.any(psd <= 0):
        raise CheckError(f"noise estimate: {path} lacks a point or holds a PSD that is not positive")
    return psd.sum(axis=1), gm.sum(axis=1)


def estimate(win: dict, psd: np.ndarray, gm_op: np.ndarray) -> dict:
    """sigma_est from the window's integrals and the PSD at its bias points (module's text):
    psd[:NPOINTS] at the midpoints of [0, t_A], psd[NPOINTS] at t_A (reported only)."""
    if psd.size != NPOINTS + 1:
        raise CheckError(f"noise estimate: {psd.size} PSD points, expected {NPOINTS + 1}")
    kt = K_B * (win["temp"] + 273.15)
    g_a = win["G"]
    s_int = float(np.mean(psd[:NPOINTS])) * win["t_int"]  # integral of S dt over [0, t_A] (midpoint rule)
    gamma = s_int / (4 * kt * g_a)  # the model's gamma over [0, t_A]: integral S dt / (4kT integral gm dt)
    rst = 2.0 * kt * win["C_s"]  # the reset's kT/C on sn and sp, as charge variance / C_s^2 * C_s^2
    # phase 1 only (the textbook kT/C-type form): the decision taken at t_A
    var_a = (s_int + rst) / g_a ** 2
    # with the input pair's charge after t_A weighted by exp(-(t - t_A)/tau) (S = 4kT gamma gm there)
    g_w = g_a + win["G_post"]
    n_w = s_int + 4 * kt * gamma * win["G_post2"]
    var_int = n_w / g_w ** 2
    var_rst = rst / g_w ** 2
    return {"value": math.sqrt(var_int + var_rst), "sigma_int": math.sqrt(var_int),
            "sigma_reset": math.sqrt(var_rst), "sigma_phase1": math.sqrt(var_a),
            "t_int": win["t_int"], "tau": win["tau"], "G": g_a, "G_w": g_w, "gm_a": win["gm_a"],
            "C_s": win["C_s"], "A_v": g_a / win["C_s"], "dV": win["dV"], "gm_mean": g_a / win["t_int"],
            "id_mean": win["Q"] / win["t_int"], "psd_mean": float(np.mean(psd[:NPOINTS])),
            "psd_a": float(psd[NPOINTS]), "gamma": gamma, "kT_over_C": kt / win["C_s"], "temp": win["temp"]}


# ------------------------------------------------------------------------------- run
TIMES: list[dict] = []
_TIMES_LOCK = threading.Lock()


def run_point(view: str, dut: Path, kit: str, point: tuple, cond: dict, workdir: Path) -> dict:
    corner, temp, vcm = point
    out = {"conditions": {"corner": corner, "temperature": temp, "vcm": vcm, **{n: cond.get(n) for n in COND_NAMES}},
           "value": None, "error": None, "seconds": 0.0}
    try:
        per = _si(cond, "t_period")
        _, cols, tstop = write_deck(dut, kit, corner, temp, vcm, cond, workdir)
        err, sec = _ngspice(workdir, "deck.spice")
        out["seconds"] += sec
        if err:
            raise CheckError(err)
        w = read_wave(workdir / "wave.txt", cols, tstop)
        if abs(float(np.median(w["v(c_temp)"])) - temp) > 1e-6:
            raise CheckError(f"the transient ran at {float(np.median(w['v(c_temp)'])):g} degC, not {temp:g}")
        win = window(w, _vectors(dut), cond, per)
        _, _times = write_psd_deck(dut, kit, corner, temp, vcm, w, win, workdir)
        err, sec = _ngspice(workdir, "psd.spice")
        out["seconds"] += sec
        if err:
            raise CheckError(err)
        ncop = len(of_role(devices(dut), "input_p"))
        psd, gm = read_psd(workdir / "psd.txt", NPOINTS + 1, ncop)
        out.update(estimate(win, psd, gm))
    except CheckError as e:
        out["error"] = str(e)
    with _TIMES_LOCK:
        TIMES.append({"view": view, "point": point, "seconds": out["seconds"], "runs": 2})
    return out


def run(view: str, dut_netlist: Path, kit: str, points: list[tuple], cond: dict, workdir: Path,
        jobs: int | None = None) -> dict[tuple, dict]:
    """The estimate at each (corner, temperature, vcm) of `points`: two ngspice processes each
    (the transient, then .noise), `jobs` points at once. cond: SI values of COND_NAMES."""
    workdir = Path(workdir)
    res: dict[tuple, dict] = {}
    with ThreadPoolExecutor(max_workers=max(1, int(jobs or 1))) as pool:
        futs = {p: pool.submit(run_point, view, Path(dut_netlist), kit, p, cond,
                               workdir / f"{p[0]}_{p[1]:g}_{p[2]:g}") for p in points}
        for p, f in futs.items():
            res[(str(p[0]), float(p[1]), float(p[2]))] = f.result()
    return res


# ------------------------------------------------------------------------------- compare
UNITS = {"V": 1.0, "mV": 1e-3, "uV": 1e-6, "µV": 1e-6}


def _key(c: dict) -> tuple:
    return (str(c["corner"]), float(c["temperature"]), float(c["vcm"]))


def compare(reported_records: list[dict], estimates: dict[tuple, dict], band: tuple = BAND,
            param: str = "noise") -> list[dict]:
    """One verdict per (corner, temperature, vcm): the bench's sigma (records of result `param`,
    one per point) against the estimate: r = sigma / sigma_est within band. A point either side
    lacks, two records at one point, an estimate's error, a record without usable conditions or
    unit fail with the reason."""
    lo, hi = band
    if not (0 < lo < 1 < hi and hi / lo < 2):
        raise CheckError(f"noise agreement band {band}: needs 0 < lo < 1 < hi and hi/lo < 2 "
                         f"(else a factor 2 could pass)")
    rep: dict[tuple, list] = {}
    pairs: list[dict] = []
    for r in reported_records:
        if r.get("param") != param:
            continue
        c = r.get("conditions") or {}
        try:
            key = _key(c)
            value = float(r["value"]) * UNITS[r.get("unit")]
        except (KeyError, TypeError, ValueError) as e:
            pairs.append({"point": None, "reported": r.get("value"), "estimate": None, "ratio": None,
                          "passed": False, "why": f"a record without usable conditions, unit or value ({e})"})
            continue
        rep.setdefault(key, []).append(value)
    for key in sorted(set(rep) | set(estimates), key=lambda k: (k[0], k[1], k[2])):
        got, est = rep.get(key), estimates.get(key)
        p = {"point": key, "reported": None, "estimate": None, "ratio": None, "passed": False, "why": ""}
        if got is None:
            p["why"] = "the bench has no noise figure at this point"
        elif len(got) != 1:
            p["why"] = f"{len(got)} noise records at this point"
        elif est is None:
            p["why"] = "no estimate at this point"
            p["reported"] = got[0]
        elif est.get("error") or est.get("value") is None:
            p["reported"] = got[0]
            p["why"] = f"estimate: {est.get('error') or 'no value'}"
        else:
            p["reported"], p["estimate"] = got[0], est["value"]
            ratio = got[0] / est["value"]
            p["ratio"] = ratio
            p["passed"] = lo <= ratio <= hi
            p["why"] = (f"sigma / estimate = {ratio:.3f}, band {lo:g} .. {hi:g}: "
                        f"{'agree' if p['passed'] else ('past the band above' if ratio > hi else 'past the band below')}")
        pairs.append(p)
    if not pairs:
        raise CheckError("no noise figure and no estimate to compare")
    return pairs


def agreement_check(view: str, kit: str, pairs: list[dict], band: tuple = BAND) -> dict:
    def f(v):
        return "-" if v is None else f"{v * 1e3:.4g} mV"
    parts = []
    for p in pairs:
        where = "?" if p["point"] is None else f"{p['point'][0]} {p['point'][1]:g} °C vcm {p['point'][2]:g} V"
        parts.append(f"{where}: bench {f(p['reported'])}, estimate {f(p['estimate'])}: "
                     f"{'pass' if p['passed'] else 'FAIL'} ({p['why']})")
    return {"check": f"noise independent {view}", "kit": kit, "block": "comparator",
            "passed": bool(pairs) and all(p["passed"] for p in pairs),
            "detail": f"band {band[0]:g} .. {band[1]:g} of the kT/C-type estimate; " + "; ".join(parts),
            "pairs": pairs}


# ------------------------------------------------------------------------------- reset check
RESET_RESULTS = ("noise_hyst", "noise_memory", "noise_undecided")


def reset_check(view: str, kit: str, records: list[dict], limits: dict) -> dict:
    """The reset check per (corner, temperature, vcm) from the bench's records of RESET_RESULTS,
    held against `limits` ({result: {"min": x, "max": y}}, the datasheet's). A point without one
    of them, a result without a limit or a value past it fails."""
    for name in RESET_RESULTS:
        lim = limits.get(name) or {}
        if lim.get("min") is None and lim.get("max") is None:
            raise CheckError(f"reset check: the datasheet gives {name} no limit")
    got: dict[tuple, dict[str, list]] = {}
    for r in records:
        if r.get("param") not in RESET_RESULTS:
            continue
        try:
            key = _key(r.get("conditions") or {})
            val = float(r["value"])
        except (KeyError, TypeError, ValueError):
            raise CheckError(f"reset check: a record without usable conditions or value: {r}")
        got.setdefault(key, {}).setdefault(r["param"], []).append(val)
    if not got:
        raise CheckError("reset check: no record of " + ", ".join(RESET_RESULTS))
    parts, ok = [], True
    for key in sorted(got):
        for name in RESET_RESULTS:
            vals = got[key].get(name)
            lim = limits[name]
            if not vals or len(vals) != 1:
                ok = False
                parts.append(f"{key}: {name} {'missing' if not vals else 'recorded twice'}: FAIL")
                continue
            v = vals[0]
            good = (lim.get("min") is None or v >= lim["min"]) and (lim.get("max") is None or v <= lim["max"])
            ok &= good
            parts.append(f"{key[0]} {key[1]:g} °C vcm {key[2]:g} V: {name} {v:.4g} "
                         f"(limits {lim.get('min')} .. {lim.get('max')}): {'pass' if good else 'FAIL'}")
    return {"check": f"noise reset {view}", "kit": kit, "block": "comparator", "passed": ok,
            "detail": "; ".join(parts)}

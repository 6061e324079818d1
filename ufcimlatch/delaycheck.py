"""Decision delay from an independent bench, written separately from the datasheet's: waveforms
from comparator/bench/tb_delay_wave.spice, 50 % crossings found with numpy. Used to hold the
datasheet's delay figure against another method.

The waveform file is read by `read_wave`, which raises CheckError on a missing, empty, garbled or
truncated file (a run that did not reach its stop time): such a file never gives a figure.
"""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import numpy as np

from . import REPO, CheckError
from .kits import get as get_kit

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
TSTOP = 8e-9  # stop time of the transient (s), filled into the deck as @tstop@
WAVE_COLUMNS = ("time", "v(clk)", "v(outp)", "v(outn)")
MIN_POINTS = 100
NGSPICE_TIMEOUT_S = 600  # a guard against a hung ngspice, not a bound on work


def read_wave(path: Path, tstop: float = TSTOP) -> np.ndarray:
    """Columns time, v(clk), v(outp), v(outn) of a wrdata file written by tb_delay_wave.spice.

    Raises CheckError, with the reason, when the file is missing, empty, garbled (a header other
    than the four vector names, a value that is not a number, a row of another width, time not
    increasing) or truncated (fewer than MIN_POINTS rows, or a last time short of `tstop`).
    """
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"independent delay bench: waveform file {path} is missing")
    text = path.read_text(encoding="utf-8", errors="replace")
    lines = [ln for ln in text.splitlines() if ln.strip()]
    if not lines:
        raise CheckError(f"independent delay bench: waveform file {path} is empty")
    head = tuple(lines[0].split())
    if head != WAVE_COLUMNS:
        raise CheckError(f"independent delay bench: waveform file {path} is garbled: header {head}, "
                         f"expected {WAVE_COLUMNS}")
    rows = []
    for n, ln in enumerate(lines[1:], start=2):
        parts = ln.split()
        if len(parts) != len(WAVE_COLUMNS):
            raise CheckError(f"independent delay bench: waveform file {path} is garbled or cut short: "
                             f"line {n} has {len(parts)} values, expected {len(WAVE_COLUMNS)}")
        try:
            row = [float(x) for x in parts]
        except ValueError as e:
            raise CheckError(f"independent delay bench: waveform file {path} is garbled: line {n}: {e}") from e
        if not all(np.isfinite(row)):
            raise CheckError(f"independent delay bench: waveform file {path} is garbled: line {n} "
                             f"holds a value that is not finite")
        rows.append(row)
    if len(rows) < MIN_POINTS:
        raise CheckError(f"independent delay bench: waveform file {path} is truncated: {len(rows)} "
                         f"rows, at least {MIN_POINTS} expected")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise CheckError(f"independent delay bench: waveform file {path} is garbled: time does not increase")
    if data[-1, 0] < tstop * (1 - 1e-6):
        raise CheckError(f"independent delay bench: waveform file {path} is truncated: the run stopped "
                         f"at {data[-1, 0]:.4g} s, before its stop time {tstop:.4g} s")
    return data


def crossing(t: np.ndarray, v: np.ndarray, level: float, rising: bool, after: float = 0.0) -> float:
    """First time after `after` at which v crosses `level` in the given sense (linear interpolation)."""
    s = v - level
    idx = np.nonzero((t[1:] > after) & ((s[:-1] < 0) & (s[1:] >= 0) if rising else (s[:-1] > 0) & (s[1:] <= 0)))[0]
    if idx.size == 0:
        raise CheckError(f"no {'rising' if rising else 'falling'} crossing of {level} V after {after} s")
    i = idx[0]
    return float(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))


def run(workdir: Path, dut: Path, vid: float, kit: str = "sky130A", corner: str = "tt",
        temp: float = 27.0, vdd: float = 1.2, vcm: float = 0.6, t_dr: float = 100e-12,
        cload: float = 10e-15) -> dict:
    """Delay (s) from clk 50 % to the 50 % crossing of the output that should rise, and which
    output rose. Raises CheckError when the run fails or neither output decides."""
    k = get_kit(kit, "comparator")
    workdir.mkdir(parents=True, exist_ok=True)
    out = workdir / "wave.txt"
    if out.exists():
        out.unlink()
    deck = (REPO / "comparator" / "bench" / "tb_delay_wave.spice").read_text()
    subs = {
        "lib": str(k.root / "libs.tech" / "combined" / "sky130.lib.spice"), "corner": corner,
        "dut": str(Path(dut).resolve()), "temp": f"{temp:g}", "vdd": f"{vdd:g}",
        "trst0": f"{2e-9 + t_dr:.6g}", "trst1": f"{2.05e-9 + t_dr:.6g}",
        "vinp": f"{vcm + vid / 2:.9g}", "vinn": f"{vcm - vid / 2:.9g}",
        "cload": f"{cload:.6g}", "out": str(out), "tstop": f"{TSTOP:.6g}",
    }
    for key, val in subs.items():
        deck = deck.replace(f"@{key}@", val)
    left = re.findall(r"@\w+@", deck)
    if left:
        raise CheckError(f"independent delay bench: unfilled placeholders {left}")
    (workdir / "deck.spice").write_text(deck)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    try:
        p = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=workdir, capture_output=True,
                           text=True, timeout=NGSPICE_TIMEOUT_S)
    except FileNotFoundError as e:
        raise CheckError("ngspice is not installed") from e
    except subprocess.TimeoutExpired as e:
        raise CheckError(f"independent delay bench timed out after {NGSPICE_TIMEOUT_S} s (a hung ngspice)") from e
    (workdir / "ngspice.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise CheckError(f"independent delay bench failed (exit {p.returncode}); see {workdir}/ngspice.log")
    t, clk, outp, outn = read_wave(out).T
    half = vdd / 2
    t0 = crossing(t, clk, half, rising=True)
    res = {}
    for name, v in (("outp", outp), ("outn", outn)):
        try:
            res[name] = crossing(t, v, half, rising=True, after=t0)
        except CheckError:
            res[name] = None
    rose = [n for n in ("outp", "outn") if res[n] is not None]
    if not rose:
        raise CheckError("independent delay bench: neither output decided")
    first = min(rose, key=lambda n: res[n])
    return {"delay": res[first] - t0, "rose": first, "both_rose": len(rose) == 2}

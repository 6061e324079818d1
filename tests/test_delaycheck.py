"""The independent bench's crossing finder: the right edge, the right sense, interpolated."""
import numpy as np
import pytest

from ufcimlatch import CheckError
from ufcimlatch.delaycheck import crossing

T = np.linspace(0, 10e-9, 1001)


def ramp(t0, up=True):
    v = np.clip((T - t0) / 1e-9, 0, 1) * 1.2
    return v if up else 1.2 - v


def test_rising_crossing_is_interpolated():
    assert crossing(T, ramp(2e-9), 0.6, rising=True) == pytest.approx(2.5e-9, rel=1e-6)


def test_falling_signal_has_no_rising_crossing():
    with pytest.raises(CheckError):
        crossing(T, ramp(2e-9, up=False), 0.6, rising=True)


def test_falling_crossing():
    assert crossing(T, ramp(3e-9, up=False), 0.6, rising=False) == pytest.approx(3.5e-9, rel=1e-6)


def test_only_crossings_after_the_trigger_count():
    v = np.maximum(ramp(1e-9), 0) * (T < 4e-9) + ramp(6e-9) * (T >= 4e-9)
    assert crossing(T, v, 0.6, rising=True, after=4e-9) == pytest.approx(6.5e-9, rel=1e-6)


# ----------------------------------------------------------------- the waveform file
from pathlib import Path  # noqa: E402

from conftest import CASES  # noqa: E402
from ufcimlatch import delaycheck  # noqa: E402
from ufcimlatch.delaycheck import read_wave  # noqa: E402

WAVE = CASES / "wave"


def test_good_waveform_reads_and_gives_the_delay():
    t, clk, outp, outn = read_wave(WAVE / "good.txt").T
    t0 = crossing(t, clk, 0.6, rising=True)
    assert t[-1] == pytest.approx(delaycheck.TSTOP)
    # the file is every 10th row of a run of the schematic at +5 mV, tt, 27 °C
    assert crossing(t, outp, 0.6, rising=True, after=t0) - t0 == pytest.approx(1.42e-9, rel=0.01)


@pytest.mark.parametrize("case, reason", [
    ("missing.txt", "is missing"),
    ("empty.txt", "is empty"),
    ("garbled_header.txt", "garbled: header"),
    ("garbled_value.txt", "garbled: line 150"),
    ("garbled_nan.txt", "not finite"),
    ("cut_mid_line.txt", "line 301 has 2 values"),
    ("truncated.txt", "before its stop time"),
])
def test_bad_waveform_raises_with_reason(case, reason):
    with pytest.raises(CheckError, match=reason):
        read_wave(WAVE / case)


def _write(path, rows):
    path.write_text("time v(clk) v(outp) v(outn)\n"
                    + "".join(" ".join(f"{v:.9e}" for v in r) + "\n" for r in rows))
    return path


def test_run_stopped_short_of_tstop_is_truncated(tmp_path):
    # a last time just short of the stop time fails; the stop time itself passes
    rows = [(i * 1e-11, 0, 0, 0) for i in range(200)]
    assert read_wave(_write(tmp_path / "full.txt", rows + [(delaycheck.TSTOP, 0, 0, 0)])).shape == (201, 4)
    with pytest.raises(CheckError, match="truncated"):
        read_wave(_write(tmp_path / "short.txt", rows + [(delaycheck.TSTOP * 0.999, 0, 0, 0)]))


@pytest.mark.parametrize("case", ["garbled_value.txt", "truncated.txt", "empty.txt"])
def test_run_raises_checkerror_on_a_bad_waveform(tmp_path, monkeypatch, case):
    """delaycheck.run itself (ngspice replaced by a stand-in that leaves a bad file) raises
    CheckError, never ValueError or a figure."""
    import subprocess

    def fake(cmd, cwd, **kw):
        (Path(cwd) / "wave.txt").write_bytes((WAVE / case).read_bytes())
        return subprocess.CompletedProcess(cmd, 0, "", "")
    monkeypatch.setattr(delaycheck.subprocess, "run", fake)
    from ufcimlatch.signoff import SCHEMATIC_NETLIST
    with pytest.raises(CheckError, match="waveform file"):
        delaycheck.run(tmp_path, SCHEMATIC_NETLIST, 5e-3)

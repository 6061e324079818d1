"""The command line: clear errors instead of tracebacks, Ctrl-C, running from any folder, and the
set-up and make targets around it."""
import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from conftest import REPO


def cli(*args, cwd=REPO, env=None, timeout=300):
    return subprocess.run([sys.executable, "-m", "ufcimlatch", *args], cwd=cwd, env=env,
                          capture_output=True, text=True, timeout=timeout, stdin=subprocess.DEVNULL)


@pytest.mark.parametrize("jobs", ["0", "-2", "two"])
def test_jobs_not_a_positive_count_is_refused(tmp_path, jobs):
    p = cli("characterise", "--kit", "sky130A", "--jobs", jobs, "--out", str(tmp_path / "out"))
    assert p.returncode == 2  # argparse's usage error
    assert "argument --jobs" in p.stderr and "Traceback" not in p.stderr
    assert not (tmp_path / "out").exists()


def test_out_under_a_file_is_a_clear_error(tmp_path):
    f = tmp_path / "afile"
    f.write_text("x")
    p = cli("characterise", "--kit", "sky130A", "--out", str(f / "out"))
    assert p.returncode == 2
    assert f"error: --out {f / 'out'}: {f} is a file, not a folder" in p.stderr
    assert "Traceback" not in p.stderr


@pytest.mark.parametrize("place,why", [("/sys/ufcimlatch_out", "cannot make the folder"),
                                       ("/proc/1", "cannot write in the folder")])
def test_out_in_an_unwritable_place_is_a_clear_error(place, why):
    # /sys refuses a new folder even to root; /proc/1 is a folder in which no file can be made.
    p = cli("signoff", "--kit", "sky130A", "--out", place)
    assert p.returncode == 2
    assert f"error: --out {place}: {why}" in p.stderr
    assert "Traceback" not in p.stderr


def test_specification_not_utf8_is_a_clear_error(tmp_path):
    spec = tmp_path / "specification.md"
    spec.write_bytes("# Specification\n\nline two\n".encode() + "Temp 27 °C\n".encode("latin-1"))
    code = ("import sys, pathlib, ufcimlatch.spec as s\n"
            f"s.locate = lambda explicit=None: pathlib.Path({str(spec)!r})\n"
            "from ufcimlatch.__main__ import main\n"
            "sys.exit(main(sys.argv[1:]))\n")
    p = subprocess.run([sys.executable, "-c", code, "characterise", "--kit", "sky130A", "--out",
                        str(tmp_path / "out")], cwd=REPO, capture_output=True, text=True, timeout=300)
    assert p.returncode == 2
    assert p.stderr.startswith("error: ") and str(spec) in p.stderr and "not UTF-8 text" in p.stderr
    assert "Traceback" not in p.stderr
    assert not (tmp_path / "out").exists()  # refused before any work


def test_netlist_step_kit_wins_over_pdk_in_environment(tmp_path):
    env = dict(os.environ, PDK="ihp-sg13g2")
    p = cli("step", "netlist", "--kit", "sky130A", "--out", str(tmp_path), env=env)
    assert p.returncode == 0, p.stdout + p.stderr
    assert (tmp_path / "comparator.spice").read_text() == (REPO / "comparator/netlist/comparator.spice").read_text()
    m = subprocess.run(["make", "netlist", f"OUT={tmp_path / 'make'}"], cwd=REPO, env=env, capture_output=True,
                       text=True, timeout=300, stdin=subprocess.DEVNULL)
    assert m.returncode == 0 and "Traceback" not in m.stdout + m.stderr, m.stdout + m.stderr
    made = tmp_path / "make/steps/sky130A/comparator.spice"
    assert made.read_text() == (REPO / "comparator/netlist/comparator.spice").read_text()


def _procs_in(folder: Path) -> list[int]:
    out = []
    for d in Path("/proc").iterdir():
        if d.name.isdigit():
            try:
                cwd = os.readlink(d / "cwd")
            except OSError:
                continue
            if cwd == str(folder) or cwd.startswith(str(folder) + "/"):
                out.append(int(d.name))
    return out


def test_ctrl_c_exits_130_and_removes_the_runs_outputs(tmp_path):
    out = tmp_path / "out"
    # started as a foreground shell starts a command, with Ctrl-C at its default: a test run that was
    # itself started in the background of a non-interactive shell inherits SIGINT ignored, and the
    # command would never see the interrupt
    p = subprocess.Popen([sys.executable, "-m", "ufcimlatch", "characterise", "--kit", "sky130A",
                          "--path", "runner", "--jobs", "2", "--out", str(out)], cwd=REPO,
                         stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, stdin=subprocess.DEVNULL,
                         preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))
    try:
        deadline = time.monotonic() + 300
        # wait until a bench netlist is written: the simulations are starting
        while not list(out.glob("bench_schematic/runner/runner_*/sims/*/tb_*.spice")):
            assert p.poll() is None, f"the run ended before it was interrupted: {p.communicate()}"
            assert time.monotonic() < deadline, "no bench netlist appeared"
            time.sleep(0.05)
        p.send_signal(signal.SIGINT)
        stdout, stderr = p.communicate(timeout=120)
    finally:
        if p.poll() is None:
            p.kill()
            p.communicate()
    assert p.returncode == 130, stdout + stderr
    assert "Traceback" not in stdout + stderr
    assert "interrupted" in stderr
    assert not out.exists()
    assert _procs_in(out) == []  # no tool of the run left running


def test_ctrl_c_keeps_what_was_there_before(tmp_path):
    from ufcimlatch.__main__ import RunOutputs
    out = tmp_path / "out"
    (out / "old").mkdir(parents=True)
    (out / "old" / "keep.txt").write_text("x")
    (out / "keep.txt").write_text("x")
    r = RunOutputs(out)
    (out / "old" / "new.txt").write_text("y")
    (out / "new" / "deep").mkdir(parents=True)
    (out / "new" / "deep" / "f").write_text("y")
    r.remove_new()
    assert sorted(str(p.relative_to(out)) for p in out.rglob("*")) == ["keep.txt", "old", "old/keep.txt"]
    fresh = tmp_path / "a" / "b"
    r = RunOutputs(fresh)
    fresh.mkdir(parents=True)
    r.remove_new()
    assert not (tmp_path / "a").exists()


def test_stop_is_lifted_only_by_the_caller_that_set_it(tmp_path):
    # an inner handler (the runner's, a nested wait) must not lift the stop of an interrupt that an
    # outer one handles: tools started after it would run on; the layout's tools obey it too
    from ufcimlatch import layout_flow
    from ufcimlatch.bench import tools
    from ufcimlatch.bench.result import BenchError
    try:
        assert tools.abort_tools() is True
        assert tools.abort_tools() is False
        with pytest.raises(BenchError, match="not started: the run was interrupted"):
            tools.run(["true"], tmp_path, dict(os.environ), 10, "true")
        with pytest.raises(layout_flow.LayoutFlowError, match="magic not started"):
            layout_flow._run(["magic", "-dnull", "-noconsole"], tmp_path, "x.log")
    finally:
        tools.reset_abort()
    assert tools.run(["true"], tmp_path, dict(os.environ), 10, "true").returncode == 0


def test_parallel_limit_holds_the_processes_that_run_at_once(tmp_path):
    # eight workers start ngspice-like runs under a limit of 3: never more than 3 run at once, all
    # run, and a run that takes 2 slots (as CACE with -j 2) counts twice
    import threading
    from concurrent.futures import ThreadPoolExecutor
    from ufcimlatch.bench import tools
    seen, live, lock = [], [0], threading.Lock()
    exe = tmp_path / "ngspice"  # a stand-in that sleeps; its name takes one slot by default
    exe.write_text("#!/bin/sh\nsleep 0.3\n")
    exe.chmod(0o755)

    class _Watch(tools.Slots):
        def acquire(self, n, what):
            got = super().acquire(n, what)
            with lock:
                live[0] += got
                seen.append(live[0])
            return got

        def release(self, n):
            with lock:
                live[0] -= n
            super().release(n)
    with tools.parallel_limit(3):
        tools._SLOTS = _Watch(3)
        with ThreadPoolExecutor(max_workers=8) as ex:
            futs = [ex.submit(tools.run, [str(exe)], tmp_path, dict(os.environ), 30, "ngspice") for _ in range(8)]
            futs.append(ex.submit(tools.run, ["sleep", "0.3"], tmp_path, dict(os.environ), 30, "cace", None, 2))
            assert all(f.result().returncode == 0 for f in futs)
    assert tools._SLOTS is None  # the limit ends with its block
    assert max(seen) == 3 and len(seen) == 9 and live[0] == 0


def test_a_wait_for_slots_ends_on_interrupt(tmp_path):
    from ufcimlatch.bench import tools
    from ufcimlatch.bench.result import BenchError
    with tools.parallel_limit(1) as slots:
        slots.acquire(1, "first")
        try:
            tools.abort_tools()
            with pytest.raises(BenchError, match="ngspice not started: the run was interrupted"):
                tools.run(["ngspice", "-v"], tmp_path, dict(os.environ), 10, "ngspice")
        finally:
            tools.reset_abort()
            slots.release(1)
    with pytest.raises(BenchError, match="slot count of 0"):
        tools.Slots(0)


def test_an_error_in_one_step_lets_the_others_finish(tmp_path):
    # sign-off's wait: the first error is raised after the steps beside it have finished, and no
    # tool of theirs is stopped (a stop is for Ctrl-C only)
    from concurrent.futures import ThreadPoolExecutor
    from ufcimlatch.bench import tools
    from ufcimlatch.signoff import _wait

    def bad():
        raise ValueError("first")

    def slow():
        return tools.run(["sleep", "1"], tmp_path, dict(os.environ), 10, "sleep").returncode
    with ThreadPoolExecutor(max_workers=2) as ex:
        futs = [ex.submit(bad), ex.submit(slow)]
        with pytest.raises(ValueError, match="first"):
            _wait(ex, futs)
        assert futs[1].done() and futs[1].result() == 0


def test_runs_from_any_folder(tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "PYTHONPATH"}
    where = subprocess.run([sys.executable, "-c", "import ufcimlatch; print(ufcimlatch.__file__)"],
                           cwd=tmp_path, env=env, capture_output=True, text=True, timeout=60)
    assert where.returncode == 0, "ufcimlatch is not installed: run `pip install -e .` (.ci/setup does)"
    assert Path(where.stdout.strip()) == REPO / "ufcimlatch" / "__init__.py"
    p = cli("characterise", "--kit", "nokit", cwd=tmp_path, env=env)
    assert p.returncode == 2 and "unknown kit 'nokit'" in p.stderr
    exe = shutil.which("ufcimlatch")
    assert exe, "the console script ufcimlatch is not on PATH: run `pip install -e .`"
    p = subprocess.run([exe, "characterise", "--kit", "nokit"], cwd=tmp_path, env=env,
                       capture_output=True, text=True, timeout=60)
    assert p.returncode == 2 and "unknown kit 'nokit'" in p.stderr


def test_unmet_passes_build_through(tmp_path, monkeypatch):
    import ufcimlatch.unmet
    from ufcimlatch.__main__ import main
    seen = {}

    def fake(result_paths=None, **kw):
        seen.update(kw, result_paths=result_paths)
        return 0
    monkeypatch.setattr(ufcimlatch.unmet, "main", fake)
    monkeypatch.chdir(tmp_path)
    assert main(["unmet", "--build", "x"]) == 0
    assert seen == {"build": tmp_path / "x", "result_paths": None}


def test_make_test_uses_one_folder():
    p = subprocess.run(["make", "-n", "test", "OUT=somewhere"], cwd=REPO, capture_output=True, text=True,
                       timeout=60)
    assert p.returncode == 0, p.stderr
    d = REPO / "somewhere"
    assert f"UFCIMLATCH_BUILD={d} " in p.stdout
    assert f"--junitxml={d}/test-report.xml" in p.stdout
    assert f"-m ufcimlatch unmet --build {d};" in p.stdout


def _fake_tools(tmp_path, skip=()):
    bindir = tmp_path / "bin"
    bindir.mkdir()
    (bindir / "dirname").symlink_to(shutil.which("dirname"))
    for t in ("ngspice", "xschem", "magic", "netgen", "klayout", "openvaf", "verilator", "cace"):
        if t not in skip:
            (bindir / t).symlink_to("/bin/true")
    pdk = tmp_path / "pdk"
    return bindir, pdk


@pytest.mark.parametrize("skip_tool,skip_kit,said", [
    (None, None, None),
    ("klayout", None, "setup: klayout is not on PATH"),
    ("openvaf", None, "setup: openvaf is not on PATH"),
    ("verilator", None, "setup: verilator is not on PATH"),
    (None, "ihp-sg13g2", "setup: kit ihp-sg13g2 not found under"),
    (None, "sky130A", "setup: kit sky130A not found under"),
])
def test_setup_names_each_missing_tool_and_kit(tmp_path, skip_tool, skip_kit, said):
    bindir, pdk = _fake_tools(tmp_path, skip=(skip_tool,))
    for k in ("sky130A", "ihp-sg13g2"):
        if k != skip_kit:
            (pdk / k).mkdir(parents=True)
    env = dict(os.environ, PATH=str(bindir), PDK_ROOT=str(pdk))
    p = subprocess.run([shutil.which("bash"), ".ci/setup", "--check-only"], cwd=REPO, env=env, capture_output=True,
                       text=True, timeout=60)
    if said is None:
        assert p.returncode == 0 and "setup: done" in p.stdout, p.stderr
    else:
        assert p.returncode == 1 and said in p.stderr

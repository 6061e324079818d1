"""Running the tools (xschem, ngspice, cace): their environment, each in its own process
group with a guard time, and the Ctrl-C stop of all of them."""

from __future__ import annotations

import os
import re
import shutil
import signal
import subprocess
import threading
from collections import deque
from contextlib import contextmanager
from pathlib import Path

from .result import BenchError

# Guards against a hung tool, never a bound on work: each is many times the longest run seen
# on this machine (a whole CACE run of the datasheet about 32 s with -j 2, a whole runner run
# of its two ngspice simulations about 17 s with -j 2, an xschem export under 1 s). A tool that
# runs past its guard is stopped with its process group, and that is a failure that names the
# tool. Read at each call (a test may set them on this module).
CACE_TIMEOUT_S = 1200
NGSPICE_TIMEOUT_S = 600
XSCHEM_TIMEOUT_S = 120


def tool_env(workdir: Path) -> dict[str, str]:
    env = os.environ.copy()
    home = env.get("HOME")
    if not home:
        home = str(workdir / ".home")
        env["HOME"] = home
    try:
        os.makedirs(os.path.join(home, ".xschem"), exist_ok=True)
    except OSError as exc:
        raise BenchError(f"cannot create {home}/.xschem for xschem: {exc}") from exc
    if not env.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT is not set (needed for the sky130A models and xschemrc)")
    return env


def need(tool: str) -> str:
    exe = shutil.which(tool)
    if not exe:
        raise BenchError(f"{tool} not found on PATH")
    return exe


def xschemrc(env: dict[str, str], pdk: str) -> str:
    rc = os.path.join(env["PDK_ROOT"], pdk, "libs.tech", "xschem", "xschemrc")
    if not os.path.isfile(rc):
        raise BenchError(f"xschemrc of {pdk} not found: {rc}")
    return rc


def spiceinit_text(cfg: dict, root: Path, env: dict[str, str], pdk: str) -> str:
    """The .spiceinit of a run: the parameter's spiceinit_path (else the kit's spinit), with
    one ngspice thread."""
    if cfg.get("spiceinit_path"):
        p = root / cfg["spiceinit_path"]
    else:
        p = Path(env["PDK_ROOT"]) / pdk / "libs.tech" / "ngspice" / "spinit"
    if not p.is_file():
        raise BenchError(f"spiceinit not found: {p}")
    text = p.read_text()
    if not re.search(r"^\s*set\s+num_threads\s*=\s*1\s*$", text, re.M):
        text += "\nset num_threads=1\n"
    return text


# Tool processes running now, each the leader of its own process group (so that a tool's own
# children go with it), and a flag set on Ctrl-C so that no new tool starts after it.
_LIVE: set[subprocess.Popen] = set()
_LIVE_LOCK = threading.Lock()
_ABORT = threading.Event()


def _kill_group(proc: subprocess.Popen) -> None:
    try:
        os.killpg(proc.pid, signal.SIGKILL)
    except (ProcessLookupError, PermissionError):
        pass


def abort_tools() -> bool:
    """Stop every tool this package started and refuse new ones (used on Ctrl-C). True if this
    call set the stop (the caller then lifts it with reset_abort once its workers have returned);
    False if a stop was already in force (an outer caller lifts it)."""
    with _LIVE_LOCK:
        first = not _ABORT.is_set()
        _ABORT.set()
        for proc in list(_LIVE):
            _kill_group(proc)
    return first


def reset_abort() -> None:
    with _LIVE_LOCK:
        _ABORT.clear()


class Slots:
    """A count of processor slots shared by every tool run in this process (first come, first
    served): an ngspice process takes one, a CACE run as many as the simulations it runs at once.
    A wait for slots ends with BenchError when the run is interrupted."""

    def __init__(self, total: int):
        if int(total) < 1:
            raise BenchError(f"a slot count of {total} (at least 1)")
        self.total = int(total)
        self.free = self.total
        self._cv = threading.Condition()
        self._queue: deque = deque()

    def acquire(self, n: int, what: str) -> int:
        n = max(0, min(int(n), self.total))
        if n == 0:
            return 0
        ticket = object()
        with self._cv:
            self._queue.append(ticket)
            try:
                while not (self._queue[0] is ticket and self.free >= n):
                    if _ABORT.is_set():
                        raise BenchError(f"{what} not started: the run was interrupted")
                    self._cv.wait(0.2)
                self.free -= n
            finally:
                self._queue.remove(ticket)
                self._cv.notify_all()
        return n

    def release(self, n: int) -> None:
        if n:
            with self._cv:
                self.free += n
                self._cv.notify_all()


_SLOTS: Slots | None = None


@contextmanager
def parallel_limit(total: int | None):
    """Within the block at most `total` simulation processes of this package run at once, however
    many workers start them (None: no limit). The sign-off sets it to its --jobs."""
    global _SLOTS
    before = _SLOTS
    _SLOTS = Slots(total) if total else None
    try:
        yield _SLOTS
    finally:
        _SLOTS = before


def run(cmd: list[str], cwd: Path, env: dict[str, str], timeout: float, what: str,
        log_stem: str | None = None, slots: int | None = None) -> subprocess.CompletedProcess:
    """Run one tool in its own process group; past `timeout` s the group is killed and that
    raises BenchError naming `what`. Under a parallel_limit the run first waits for `slots`
    processor slots (default: 1 for ngspice, 0 for other tools)."""
    if slots is None:
        slots = 1 if os.path.basename(str(cmd[0])) == "ngspice" else 0
    pool = _SLOTS
    held = pool.acquire(slots, what) if pool is not None else 0
    try:
        return _run(cmd, cwd, env, timeout, what, log_stem)
    finally:
        if pool is not None:
            pool.release(held)


def _run(cmd: list[str], cwd: Path, env: dict[str, str], timeout: float, what: str,
         log_stem: str | None) -> subprocess.CompletedProcess:
    with _LIVE_LOCK:
        if _ABORT.is_set():
            raise BenchError(f"{what} not started: the run was interrupted")
        try:
            proc = subprocess.Popen(cmd, cwd=cwd, env=env, stdout=subprocess.PIPE,
                                    stderr=subprocess.PIPE, stdin=subprocess.DEVNULL, text=True,
                                    start_new_session=True)
        except OSError as exc:
            raise BenchError(f"{what} could not start: {exc}") from exc
        _LIVE.add(proc)
    try:
        try:
            out, err = proc.communicate(timeout=timeout)
        except subprocess.TimeoutExpired as exc:
            _kill_group(proc)
            proc.communicate()
            raise BenchError(f"{what} timed out after {timeout:g} s (a guard against a hung "
                             f"tool) and was stopped: {' '.join(cmd)}") from exc
        except BaseException:
            _kill_group(proc)
            proc.communicate()
            raise
    finally:
        with _LIVE_LOCK:
            _LIVE.discard(proc)
    if _ABORT.is_set():
        raise BenchError(f"{what} stopped: the run was interrupted")
    if log_stem:
        (cwd / f"{log_stem}_stdout.out").write_text(out or "")
        (cwd / f"{log_stem}_stderr.out").write_text(err or "")
    return subprocess.CompletedProcess(cmd, proc.returncode, out, err)

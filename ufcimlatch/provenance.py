"""Where a result was made: the commit, the state of the work tree and the specification.

Every results file carries `stamp()`; `check()` refuses a results file made at another commit, on
another state of the work tree (an uncommitted change made or undone since) or against another
specification. The tree state is a digest of `git diff HEAD` and of every untracked file that git
does not ignore, so a result made before any edit of a source file is refused after it, whatever
the files' times say. A tree that git cannot describe cannot be checked, and that is an error,
never a pass.
"""
from __future__ import annotations

import hashlib
import subprocess
import time
from pathlib import Path

from . import REPO, CheckError

GIT_TIMEOUT_S = 120  # a guard against a hung git, not a bound on work


class StaleResults(CheckError):
    pass


def _git(*args: str, text: bool = True):
    try:
        p = subprocess.run(["git", *args], cwd=REPO, capture_output=True, text=text,
                           timeout=GIT_TIMEOUT_S, stdin=subprocess.DEVNULL)
    except FileNotFoundError as e:
        raise CheckError("git is not installed: the tree a result was made on cannot be told") from e
    except subprocess.TimeoutExpired as e:
        raise CheckError(f"git {' '.join(args)} timed out after {GIT_TIMEOUT_S} s") from e
    if p.returncode != 0:
        err = p.stderr if text else p.stderr.decode(errors="replace")
        raise CheckError(f"git {' '.join(args)} failed in {REPO}: {err.strip()}")
    return p.stdout


def commit() -> str:
    return _git("rev-parse", "HEAD").strip()


def tree_digest() -> str:
    """Digest of the uncommitted state: the diff against HEAD and every untracked, unignored file."""
    h = hashlib.sha256()
    h.update(_git("diff", "HEAD", "--binary", text=False))
    for name in sorted(_git("ls-files", "--others", "--exclude-standard", "-z").split("\0")):
        if not name:
            continue
        p = REPO / name
        h.update(b"\0untracked\0" + name.encode())
        if p.is_file():
            h.update(p.read_bytes())
    return h.hexdigest()


def file_digest(path: Path) -> str:
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except OSError as e:
        raise CheckError(f"cannot read {path}: {e}") from e


def stamp(spec_path: Path) -> dict:
    """The provenance of a result made now, against the specification at `spec_path`."""
    return {"commit": commit(), "tree": tree_digest(), "spec": str(spec_path),
            "spec_sha256": file_digest(spec_path), "made": time.time()}


def check(prov: dict | None, spec_path: Path, where: str, now: dict | None = None) -> None:
    """Raise StaleResults unless `prov` was made at this commit, tree state and specification."""
    if not isinstance(prov, dict):
        raise StaleResults(f"{where}: carries no provenance (commit, tree, specification): refused")
    now = now or stamp(spec_path)
    for key, what in (("commit", "commit"), ("tree", "state of the work tree (uncommitted changes)"),
                      ("spec_sha256", "specification")):
        if prov.get(key) != now[key]:
            raise StaleResults(f"{where}: made at another {what} ({str(prov.get(key))[:12]} against "
                               f"{now[key][:12]} now): stale, refused; run the sign-off again")

"""Command line: python -m ufcimlatch {characterise,signoff,step,unmet} ...

Every failure that is not a bug of this package ends with one line `error: ...` on stderr and
exit 2 (a check that could not run), never a traceback; Ctrl-C ends with exit 130 after the
run's partial outputs are removed.
"""
from __future__ import annotations

import argparse
import os
import shutil
import signal
import sys
import tempfile
from pathlib import Path

from . import REPO, CheckError
from .bench import positive_int

EXIT_ERROR = 2
EXIT_INTERRUPTED = 130  # 128 + SIGINT, as a shell reports a job ended by Ctrl-C


def parser() -> argparse.ArgumentParser:
    ap = argparse.ArgumentParser(prog="python -m ufcimlatch")
    sub = ap.add_subparsers(dest="cmd", required=True)
    c = sub.add_parser("characterise", help="every datasheet bench on the schematic and the extracted "
                       "netlist, the independent checks; prints the datasheet table, writes the datasheet")
    s = sub.add_parser("signoff", help="benches, layout, DRC, LVS, extraction, extracted re-run")
    for p in (c, s):
        p.add_argument("--kit", required=True, help="process kit folder under $PDK_ROOT (sky130A)")
        p.add_argument("--out", type=Path, default=None, help="run folder (default build/<cmd>/<kit>)")
        p.add_argument("--path", choices=("cace", "runner"), default="cace",
                       help="cace: CACE, with the runner as fallback; runner: force the runner")
        p.add_argument("--jobs", type=positive_int, default=None,
                       help="parallel simulations, at least 1 (default: cores, at most 8)")
        p.add_argument("--form", choices=("full", "ci"), default="full",
                       help="full: every bench at every condition; ci: the tests' short form "
                       "(the noise and droop benches and the offset's independent check at tt 27, ss -40 and "
                       "ff 85 °C only, the droop benches with vdd and vlat drooped together; "
                       "ufcimlatch.signoff.CI_FORM)")
    c.add_argument("--doc", type=Path, default=None,
                   help="folder for the written datasheet (datasheet.md and the curves' PNGs); "
                   "default OUT/doc")
    st = sub.add_parser("step", help="one flow step: layout, drc, lvs, pex, lef, netlist")
    st.add_argument("name", choices=("layout", "drc", "lvs", "pex", "lef", "netlist"))
    st.add_argument("--kit", required=True)
    st.add_argument("--out", type=Path, default=None)
    u = sub.add_parser("unmet", help="print the list of unmet rows and unbuilt items")
    u.add_argument("--results", type=Path, nargs="*", default=None)
    u.add_argument("--build", type=Path, default=None,
                   help="build folder: reads DIR/signoff/*/results.json and DIR/test-report.xml")
    return ap


class RunOutputs:
    """What a run adds under its --out folder, so that an interrupted run can take it back.

    Taken before the folder is made: if the folder (or some of its parents) did not exist, the
    topmost folder made goes whole; if it existed, only the paths that were not there before go."""

    def __init__(self, out: Path):
        self.out = out
        top = None
        p = out
        while not p.exists() and p != p.parent:
            top = p
            p = p.parent
        self.created_top = top
        self.before: set[str] = set()
        if top is None and out.is_dir():
            for dirpath, dirnames, filenames in os.walk(out):
                self.before.update(os.path.join(dirpath, n) for n in dirnames + filenames)

    def remove_new(self) -> None:
        if self.created_top is not None:
            shutil.rmtree(self.created_top, ignore_errors=True)
            return
        if not self.out.is_dir():
            return
        for dirpath, dirnames, filenames in os.walk(self.out, topdown=False):
            for n in filenames:
                p = os.path.join(dirpath, n)
                if p not in self.before:
                    try:
                        os.unlink(p)
                    except OSError:
                        pass
            for n in dirnames:
                p = os.path.join(dirpath, n)
                if p not in self.before:
                    if os.path.islink(p):
                        os.unlink(p)
                    else:
                        shutil.rmtree(p, ignore_errors=True)


def prepare_out(out: Path) -> None:
    """Make the run folder, or say clearly why it cannot be made or written."""
    p = out
    while not p.exists() and p != p.parent:
        p = p.parent
    if not p.is_dir():
        raise CheckError(f"--out {out}: {p} is a file, not a folder")
    try:
        out.mkdir(parents=True, exist_ok=True)
    except OSError as e:
        raise CheckError(f"--out {out}: cannot make the folder: {e.strerror or e}") from e
    try:
        with tempfile.TemporaryFile(dir=out):
            pass
    except OSError as e:
        raise CheckError(f"--out {out}: cannot write in the folder: {e.strerror or e}") from e


def read_spec():
    """The specification, read before any work; a text that is not UTF-8 is a clear error."""
    from .spec import locate, parse
    try:
        return parse()
    except UnicodeDecodeError as e:
        path = locate()
        line = path.read_bytes()[:e.start].count(b"\n") + 1
        raise CheckError(f"the specification {path} is not UTF-8 text: line {line}, byte {e.start}: "
                         f"{e.reason}") from e


def main(argv: list[str] | None = None) -> int:
    a = parser().parse_args(argv)
    outputs: RunOutputs | None = None
    try:
        if a.cmd == "unmet":
            from .unmet import main as unmet_main
            if a.build is not None:
                return unmet_main(a.results, build=a.build.resolve())
            return unmet_main(a.results)
        from . import kits
        from .signoff import BLOCK
        kits.get(a.kit, BLOCK)
        spec = read_spec()
        out = (a.out or REPO / "build" / a.cmd / a.kit).resolve()
        outputs = RunOutputs(out)
        prepare_out(out)
        if a.cmd == "step":
            return step(a.name, out, a.kit)
        from .signoff import DATASHEET, passed, signoff, table
        R = signoff(a.kit, out, a.path, a.jobs, form=a.form,
                    command="python -m ufcimlatch " + " ".join(argv if argv is not None else sys.argv[1:]))
        if a.cmd == "characterise":
            from . import datasheet_doc
            print(datasheet_doc.table(R, spec))
            doc = (a.doc or out / "doc").resolve()
            for p in datasheet_doc.write(R, DATASHEET, doc):
                print(f"wrote {p}")
        else:
            print(table(R))
        for e in R["errors"]:
            print(f"error in {e['step']}: {e['error']}")
        print(f"results: {out / 'results.json'}")
        return 0 if passed(R) else 1
    except KeyboardInterrupt:
        signal.signal(signal.SIGINT, signal.SIG_IGN)  # a second Ctrl-C must not stop the clean-up
        if outputs is not None:
            outputs.remove_new()
        where = f"; removed what it wrote under {outputs.out}" if outputs is not None else ""
        print(f"interrupted{where}", file=sys.stderr)
        return EXIT_INTERRUPTED
    except CheckError as e:
        print(f"error: {e}", file=sys.stderr)
        return EXIT_ERROR
    except UnicodeDecodeError as e:
        print(f"error: a file is not UTF-8 text: {e}", file=sys.stderr)
        return EXIT_ERROR
    except OSError as e:
        print(f"error: {e}", file=sys.stderr)
        return EXIT_ERROR


def step(name: str, out: Path, kit: str) -> int:
    """One step of the flow, its verdict printed from the tool's report."""
    from . import layout_flow as L
    from . import reports
    from .signoff import BLOCK, SCHEMATIC_NETLIST
    from .spec import parse
    lay = out / "layout"
    if name == "netlist":
        from .bench import export_netlist
        p = export_netlist(REPO / BLOCK / "xschem" / f"{BLOCK}.sch", out / f"{BLOCK}.spice", kit)
        print(f"netlist: {p} (compare with {SCHEMATIC_NETLIST})")
        return 0
    gds = L.draw(lay)
    if name == "layout":
        print(f"layout: {gds}")
        return 0
    if name == "drc":
        r = reports.parse_drc(L.drc(lay), BLOCK)
        print(f"drc(full): total {r.total} {'clean' if r.clean else r.rules}")
        return 0 if r.clean else 1
    if name == "lef":
        lef = L.lef(lay)
        w, h = reports.parse_lef_size(lef, BLOCK)
        row = parse().row("area")
        print(f"lef: {lef}: {w} x {h} = {w * h:.2f} µm² (area row {row.text}: "
              f"{'met' if row.holds(w * h) else 'MISSED'})")
        return 0 if row.holds(w * h) else 1
    lvs_spice, pex_spice = L.extract(lay)
    if name == "pex":
        print(f"extracted with parasitic capacitance: {pex_spice}")
        return 0
    rpt = L.lvs(lvs_spice, SCHEMATIC_NETLIST, lay / "lvs")
    r = reports.parse_netgen(rpt, rpt.with_suffix(".json"), "comparator_wrap", cell=BLOCK)
    print(f"lvs: {r.final} {'' if r.match else r.reasons}")
    return 0 if r.match else 1


if __name__ == "__main__":
    sys.exit(main())

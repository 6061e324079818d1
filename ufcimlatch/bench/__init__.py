"""Run the comparator's datasheet benches: through CACE, or through plain ngspice.

Two paths read the same CACE datasheet (comparator/cace/comparator.yaml) and the same xschem
benches (its parameters' templates):

* ``run_cace`` (cace_path.py): runs ``cace <datasheet> -j N`` in a copy of the block folder
  and reads the values CACE wrote, see comparator/bench/README.md.
* ``run_runner`` (runner.py): substitutes the ``CACE{...}`` placeholders of each bench per
  condition set (CACE's order and number formatting), netlists each with xschem, runs one
  ngspice process per condition set (one thread each), and reads the same data files.
  ``dut_netlist`` swaps in another ``.subckt comparator`` (e.g. the layout-extracted one).

Both take ``params=[names]`` (a subset of the datasheet's parameters) and
``conditions={name: [values in the datasheet's unit]}`` (other enumerations), besides
``corner=`` / ``temperature=``. A bench is an xschem testbench and a datasheet entry: no
result or bench is named in this package. Each data-file line gives one record per named
result variable; a column named after a datasheet condition (e.g. vid) gives that line's
condition value. A parameter's post-processing script (tool config ``script`` in the
datasheet's ``paths: scripts:`` folder, ``script_variables``; CACE 2.13's
``postprocess(collated_values, condition_set)``) gives one record per script variable and
simulation, with the simulation's conditions, on both paths. A parameter's ``dut_filter:
"module:function"`` (the runner path only; the CACE path refuses it) writes per simulation the
netlist its bench includes in place of the DUT.

This package only measures; it gives no pass/fail verdict. A value that is missing or
unreadable raises ``BenchError``. Records hold what the bench wrote, in the spec's unit;
conditions in SI units as substituted into the bench (vid 0.005 = 5 mV).

The modules: datasheet.py (load, pins, parameters, units, conditions, substitution, limits,
the reduced copy), tools.py (tool environment, process-group runs with guard times, Ctrl-C
stop; the guards are read from that module at each call), netlist.py (export, DUT
preparation, testbench netlisting), datafile.py (data files, records, CACE's summary.md and
simulation_summary.csv), cace_path.py, runner.py, cli.py (``python -m ufcimlatch.bench``).
"""

from .cace_path import run_cace
from .cli import main, positive_int
from .datafile import CACE_STATUS
from .datasheet import (DUT_NAME, LAYOUT_TOOLS, PIN_ORDER, RESERVED, SEED_CONDITION, cace_reader_verdict,
                        check_pins, read_limits, substitute_template, symbol_pins)
from .netlist import export_netlist
from .result import BenchError, BenchResult
from .runner import run_runner
from .tools import CACE_TIMEOUT_S, NGSPICE_TIMEOUT_S, XSCHEM_TIMEOUT_S, abort_tools, reset_abort

__all__ = [
    "BenchError", "BenchResult", "CACE_STATUS", "CACE_TIMEOUT_S", "DUT_NAME", "LAYOUT_TOOLS",
    "NGSPICE_TIMEOUT_S", "PIN_ORDER", "RESERVED", "SEED_CONDITION", "XSCHEM_TIMEOUT_S",
    "abort_tools", "cace_reader_verdict", "check_pins", "export_netlist", "main", "positive_int",
    "read_limits", "reset_abort", "run_cace", "run_runner", "substitute_template", "symbol_pins",
]

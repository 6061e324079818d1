"""ufcimlatch: runners and checks for the low-voltage StrongARM comparator and its CIM column.

Every limit is read from the specification (see ufcimlatch.spec); nothing here restates one.
"""
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent


class CheckError(RuntimeError):
    """A check that could not run or could not decide. Never a pass."""

"""Input of tests/test_unmet.py::test_the_marker_reaches_the_junit_report (run there on its own;
its name keeps it out of the main collection)."""
import pytest


@pytest.mark.proves("sky130A/comparator: Faults: cross-coupled gate opened in layout: LVS")
def test_declares_one_item():
    pass


def test_declares_nothing():
    pass

"""ufcimlatch.devices: the comparator's devices and their roles, read from a DUT netlist by their
nets (the schematic export and the extracted form); a netlist that does not fit the topology or
does not parse raises."""
import pytest

from conftest import CASES, REPO
from ufcimlatch import CheckError
from ufcimlatch import devices as D

SCHEMATIC = REPO / "comparator" / "netlist" / "comparator.spice"
SPLIT = CASES / "devices" / "split_fingers.spice"


def test_schematic_roles_and_sizes():
    devs = {d.name: d for d in D.devices(SCHEMATIC)}
    assert devs["XM0"].role == "tail" and devs["XM0"].w == 4 and devs["XM0"].nf == 2
    assert (devs["XM1"].role, devs["XM1"].d, devs["XM1"].s) == ("input_p", "sn", "tail")
    assert (devs["XM3"].role, devs["XM3"].d, devs["XM3"].s) == ("latch_n_n", "latn", "sn")
    assert (devs["XM6"].role, devs["XM6"].d, devs["XM6"].s) == ("latch_p_p", "latp", "vlat")
    assert sorted(d.name for d in D.of_role(list(devs.values()), "reset")) == ["XM10", "XM7", "XM8", "XM9"]
    assert D.spice_path(devs["XM1"]) == "@m.x1.xm1.msky130_fd_pr__nfet_01v8_lvt"


def test_extracted_form_drain_and_source_either_way_round_and_fingers():
    devs = D.devices(SPLIT)
    ins = D.of_role(devs, "input_p")
    assert [d.name for d in ins] == ["X2", "X3"] and all((d.d, d.s) == ("sn", "tail") for d in ins)
    (lp,) = D.of_role(devs, "latch_p_n")
    assert (lp.name, lp.d, lp.s) == ("X6", "latn", "vlat")
    outs = {d.name: d for d in D.of_role(devs, "out")}
    assert outs["X8"].d == "outn" and outs["X17"].d == "outn"


def test_a_missing_role_raises(tmp_path):
    bad = tmp_path / "no_tail.spice"
    bad.write_text("\n".join(ln for ln in SPLIT.read_text().splitlines() if not (ln.startswith("X") and " clk " in ln)) + "\n")
    with pytest.raises(CheckError, match="no device for role.*tail"):
        D.devices(bad)


@pytest.mark.parametrize("line,why", [
    ("X9 sn rstn vlat sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35", "not of the form"),
    ("X9 sn rstn vlat vlat sky130_fd_pr__pfet_01v8_lvt w=one l=0.35", "not a number"),
    ("X9 sn rstn vlat vlat sky130_fd_pr__pfet_01v8_lvt l=0.35", "without w"),
    ("X9 sn latp vdd vlat sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35", "fits no role"),
    ("X9 sn rstn vlat vlat some_macro w=1 l=0.35", "not a kit transistor"),
])
def test_a_garbled_device_line_raises(tmp_path, line, why):
    bad = tmp_path / "bad.spice"
    bad.write_text(SPLIT.read_text().replace("C0 latn vss 1.2f", line))
    with pytest.raises(CheckError, match=why):
        D.devices(bad)


def test_no_such_subcircuit_or_file_raises(tmp_path):
    with pytest.raises(CheckError, match="no subcircuit"):
        D.devices(SPLIT, cell="other")
    with pytest.raises(CheckError, match="no netlist"):
        D.devices(tmp_path / "missing.spice")
    with pytest.raises(CheckError, match="unknown device role"):
        D.of_role(D.devices(SPLIT), "bogus")

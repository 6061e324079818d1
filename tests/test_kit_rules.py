"""The specification's kit rule for the central block: on SKY130 only nfet_01v8_lvt and
pfet_01v8_lvt, with L ≥ 0.35 µm; held against the schematic netlist and the layout's extracted one."""
import pytest

from conftest import REPO
from ufcimlatch import CheckError
from ufcimlatch.gates import kit_rule_violations, netlist_devices
from ufcimlatch.spec import parse

SPEC = parse()
SKY = SPEC.kit("sky130A")
SCH = REPO / "comparator" / "netlist" / "comparator.spice"
RULE = "sky130A/comparator: Kit rule: SKY130 at 1.2 V: only nfet_01v8_lvt and pfet_01v8_lvt, with L ≥ 0.35 µm"


@pytest.mark.proves(RULE)
def test_schematic_keeps_the_kit_rule():
    text = SCH.read_text()
    assert len(netlist_devices(text, "comparator")) == 15
    assert kit_rule_violations(text, "comparator", SKY) == []


@pytest.mark.proves(RULE)
def test_layout_keeps_the_kit_rule(signoff_sky130):
    from pathlib import Path
    text = Path(signoff_sky130["lvs_netlist"]).read_text()
    assert kit_rule_violations(text, "comparator", SKY) == []


def _one(model="sky130_fd_pr__nfet_01v8_lvt", length="0.35"):
    return (f".subckt comparator a b\nXM1 a b a a {model} L={length} W=1 nf=1\n"
            "XM2 b a b b sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1\n.ends\n")


def test_at_the_minimum_length_passes():
    assert kit_rule_violations(_one(length="0.35"), "comparator", SKY) == []


def test_just_below_the_minimum_length_fails():
    bad = kit_rule_violations(_one(length="0.349"), "comparator", SKY)
    assert bad == ["XM1: L = 0.349 µm below the kit rule's 0.35 µm"]


@pytest.mark.parametrize("model", ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt", "sg13_lv_nmos"])
def test_a_device_of_another_kind_fails(model):
    bad = kit_rule_violations(_one(model=model), "comparator", SKY)
    assert len(bad) == 1 and bad[0].startswith(f"XM1: model {model} is not one of")


@pytest.mark.parametrize("text", [".subckt comparator a b\n.ends\n", ".subckt other a b\nXM1 a b a a m L=1\n.ends\n",
                                  ".subckt comparator a b\nXM1 a b a a sky130_fd_pr__nfet_01v8_lvt W=1\n.ends\n",
                                  ".subckt comparator a b\nXM1 a b a a sky130_fd_pr__nfet_01v8_lvt L=x W=1\n.ends\n"])
def test_netlist_that_cannot_be_judged_raises(text):
    with pytest.raises(CheckError):
        kit_rule_violations(text, "comparator", SKY)

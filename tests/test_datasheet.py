"""The CACE datasheet against the specification (limits, corners, temperatures, supply, input),
and its bad forms: each gets a clear error."""
import re
import shutil

import pytest
import yaml

from conftest import REPO
from ufcimlatch import bench
from ufcimlatch.spec import UNITS, parse

DS = REPO / "comparator" / "cace" / "comparator.yaml"
SPEC = parse()


def _ds():
    return yaml.safe_load(DS.read_text())


def _limit_si(name):
    ds = _ds()
    for p in ds["parameters"].values():
        if name in (p.get("spec") or {}):
            s = p["spec"][name]
            return {k: float(s[k]["value"]) * UNITS[s.get("unit", "s")] for k in ("minimum", "maximum") if k in s}
    raise AssertionError(f"datasheet has no {name}")


def test_delay_limit_is_the_specifications():
    row = SPEC.row("delay")
    assert row.op == "<="
    assert _limit_si("t_delay") == {"maximum": pytest.approx(row.limit_si, rel=1e-12)}


def test_area_limit_is_the_specifications():
    row = SPEC.row("area")
    assert row.op == "<=" and _limit_si("area") == {"maximum": row.value}


def test_limits_reader_agrees():
    lim = bench.read_limits(DS)
    assert lim["t_delay"]["max"] * UNITS["ns"] == pytest.approx(SPEC.row("delay").limit_si)
    assert lim["area"]["max"] == SPEC.row("area").value


def test_kit_and_supply_are_the_specifications():
    ds = _ds()
    kit = SPEC.kit(ds["PDK"])
    vdds = set()
    for p in ds["parameters"].values():
        c = p.get("conditions") or {}
        if "vdd" in c:
            vdds |= set(c["vdd"]["enumerate"])
    vdds.add(ds["default_conditions"]["vdd"]["typical"])
    assert vdds == {kit.supply}


def test_corners_and_temperatures_are_the_specifications():
    ds = _ds()
    for name, p in ds["parameters"].items():
        c = p.get("conditions") or {}
        if "corner" in c:
            assert set(c["corner"]["enumerate"]) <= set(SPEC.corners), name
        if "temperature" in c:
            assert {float(t) for t in c["temperature"]["enumerate"]} <= set(SPEC.temperatures), name
    assert ds["default_conditions"]["corner"]["typical"] in SPEC.corners
    assert float(ds["default_conditions"]["temperature"]["typical"]) in SPEC.temperatures


def test_delay_input_is_the_rows_input_both_signs():
    m = re.search(r"at ([0-9.]+) (mV) input", SPEC.row("delay").text)
    want = float(m.group(1)) * UNITS[m.group(2)]
    vid = _ds()["parameters"]["t_delay"]["conditions"]["vid"]
    got = [float(v) * UNITS[vid["unit"]] for v in vid["enumerate"]]
    assert sorted(got) == pytest.approx([-want, want])


def _copy_block(tmp_path):
    dst = tmp_path / "comparator"
    shutil.copytree(REPO / "comparator", dst, ignore=shutil.ignore_patterns("runs"))
    return dst


@pytest.mark.parametrize("damage", ["yaml", "no_parameters", "pin_missing", "pin_unknown", "limit_text",
                                    "symbol_pin_missing", "template_missing"])
def test_bad_datasheet_is_a_clear_error(tmp_path, damage):
    blk = _copy_block(tmp_path)
    ds_path = blk / "cace" / "comparator.yaml"
    text = ds_path.read_text()
    ds = yaml.safe_load(text)
    if damage == "yaml":
        ds_path.write_text(text.replace("parameters:", "parameters: [", 1))
    else:
        if damage == "no_parameters":
            del ds["parameters"]
        elif damage == "pin_missing":
            del ds["pins"]["vlat"]
        elif damage == "pin_unknown":
            ds["pins"]["vbias"] = dict(ds["pins"]["vlat"])
        elif damage == "limit_text":
            ds["parameters"]["t_delay"]["spec"]["t_delay"]["maximum"]["value"] = "three"
        elif damage == "symbol_pin_missing":
            sym = blk / "xschem" / "comparator.sym"
            sym.write_text("\n".join(l for l in sym.read_text().splitlines() if "{name=vlat " not in l) + "\n")
        elif damage == "template_missing":
            (blk / "xschem" / "tb_delay.sch").unlink()
        ds_path.write_text(yaml.safe_dump(ds, allow_unicode=True))
    with pytest.raises(bench.BenchError) as e:
        bench.read_limits(ds_path)
        bench.run_runner(ds_path, tmp_path / "run", 1)
    assert str(e.value)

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


@pytest.mark.proves("sky130A/comparator: CI: the datasheet's limits, corners, temperatures, supplies and loads compared with the specification's")
def test_delay_limit_is_the_specifications():
    row = SPEC.row("delay")
    assert row.op == "<="
    assert _limit_si("t_delay") == {"maximum": pytest.approx(row.limit_si, rel=1e-12)}


@pytest.mark.proves("sky130A/comparator: CI: the datasheet's limits, corners, temperatures, supplies and loads compared with the specification's")
def test_area_limit_is_the_specifications():
    row = SPEC.row("area")
    assert row.op == "<=" and _limit_si("area") == {"maximum": row.value}


def test_limits_reader_agrees():
    lim = bench.read_limits(DS)
    assert lim["t_delay"]["max"] * UNITS["ns"] == pytest.approx(SPEC.row("delay").limit_si)
    assert lim["area"]["max"] == SPEC.row("area").value


@pytest.mark.proves("sky130A/comparator: CI: the datasheet's limits, corners, temperatures, supplies and loads compared with the specification's")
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


@pytest.mark.proves("sky130A/comparator: CI: the datasheet's limits, corners, temperatures, supplies and loads compared with the specification's")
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


@pytest.mark.proves("sky130A/comparator: CI: the datasheet's limits, corners, temperatures, supplies and loads compared with the specification's")
@pytest.mark.proves('sky130A/comparator: Row condition: delay: at 5 mV input')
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


# A malformed datasheet says what is wrong and where (file, line), with the reason of CACE's own
# reader (cace_read_yaml, called in-process).

def _damaged(tmp_path, text):
    blk = _copy_block(tmp_path)
    ds_path = blk / "cace" / "comparator.yaml"
    ds_path.write_text(text)
    return ds_path


def _line_of(text, needle, start=0):
    return text[:text.index(needle, start)].count("\n") + 1


def test_cut_short_list_names_file_and_line(tmp_path):
    text = DS.read_text()
    full = "variables: [null, t_delay, null, null, null]"
    ds_path = _damaged(tmp_path, text.replace(full, "variables: [null, t_delay,", 1))
    opened = _line_of(text, full)
    with pytest.raises(bench.BenchError) as e:
        bench.read_limits(ds_path)
    msg = str(e.value)
    # PyYAML notices the list is unclosed at the next key, two lines down; the message names both.
    assert f"{ds_path}:{opened + 2}:" in msg
    assert f"flow sequence begun at line {opened}" in msg
    assert "CACE's reader (cace_read_yaml) stops there too: ParserError" in msg


def test_file_cut_inside_a_list_names_file_and_line(tmp_path):
    text = DS.read_text()
    at = text.index("enumerate: [5, -5]", text.index("sign_ok:"))
    ds_path = _damaged(tmp_path, text[:at] + "enumerate: [5,")
    with pytest.raises(bench.BenchError) as e:
        bench.read_limits(ds_path)
    msg = str(e.value)
    assert f"{ds_path}:{_line_of(text, 'enumerate: [5, -5]', at)}:" in msg
    assert "found '<stream end>'" in msg and "CACE's reader (cace_read_yaml) stops there too" in msg


@pytest.mark.parametrize("damage,reason", [
    ("no_description", 'Field "description" is missing in datasheet.'),
    ("no_tool", "No tool listed in t_delay."),
    ("variables_text", "Refusing to automatically convert string at 't_delay.Ngspice.Simulation.variables' to list"),
])
def test_datasheet_cace_refuses_gives_caces_reason(tmp_path, damage, reason):
    ds = _ds()
    if damage == "no_description":
        del ds["description"]
    elif damage == "no_tool":
        del ds["parameters"]["t_delay"]["tool"]
    else:
        ds["parameters"]["t_delay"]["tool"]["ngspice"]["variables"] = "t_delay"
    ds_path = _damaged(tmp_path, yaml.safe_dump(ds, allow_unicode=True))
    with pytest.raises(bench.BenchError) as e:
        bench.read_limits(ds_path)
    assert f"{ds_path}: CACE's datasheet reader refuses it: " in str(e.value)
    assert reason in str(e.value)


def test_datasheet_not_utf8_names_file_and_line(tmp_path):
    raw = DS.read_bytes()
    at = raw.index("°C".encode())
    ds_path = _damaged(tmp_path, "")
    ds_path.write_bytes(raw[:at] + "°C".encode("latin-1") + raw[at + len("°C".encode()):])
    with pytest.raises(bench.BenchError) as e:
        bench.read_limits(ds_path)
    line = raw[:at].count(b"\n") + 1
    assert f"{ds_path}:{line}: datasheet is not UTF-8 text" in str(e.value)


@pytest.mark.proves('sky130A/comparator: Datasheet: a CACE datasheet that drives its xschem benches')
def test_committed_datasheet_is_read_by_cace():
    assert bench.cace_reader_verdict(DS) is None


def test_bench_cli_malformed_datasheet_no_traceback(tmp_path):
    import subprocess
    import sys
    text = DS.read_text()
    ds_path = _damaged(tmp_path, text.replace("variables: [null, t_delay, null, null, null]",
                                              "variables: [null, t_delay,", 1))
    p = subprocess.run([sys.executable, "-m", "ufcimlatch.bench", "runner", "--datasheet", str(ds_path),
                        "--workdir", str(tmp_path / "run")], capture_output=True, text=True, timeout=300)
    assert p.returncode == 1
    assert "Traceback" not in p.stderr + p.stdout
    assert f"BenchError: {ds_path}:" in p.stderr and "datasheet is not valid YAML" in p.stderr

"""Tests of `saddle-shift rules check` against the kit and against edited copies of it."""

import dataclasses
import json
import os
import shutil
from pathlib import Path

import pytest

from saddle_shift import cli
from saddle_shift.draw import layers
from saddle_shift.kit import SetupError
from saddle_shift.rules import sg13g2, site
from saddle_shift.check.rules import check
from saddle_shift.rules.sg13g2 import DECK_FOLDER, DEFAULT_JSON, NWELL, TECH_MOD_JSON, Rule

from conftest import real_pdk_root


def with_value(name: str, value: float) -> list[Rule]:
    return [dataclasses.replace(rule, value=value) if rule.name == name else rule for rule in sg13g2.RULES]


def replace_line(path: Path, number: int, text: str) -> None:
    lines = path.read_text(encoding="utf-8").splitlines(keepends=True)
    lines[number - 1] = text + "\n"
    path.write_text("".join(lines), encoding="utf-8")


def set_json_key(path: Path, key: str, value) -> None:
    data = json.loads(path.read_text(encoding="utf-8"))
    data["drc_rules"][key] = value
    path.write_text(json.dumps(data, indent=4), encoding="utf-8")


def drop_json_key(path: Path, key: str) -> None:
    data = json.loads(path.read_text(encoding="utf-8"))
    del data["drc_rules"][key]
    path.write_text(json.dumps(data, indent=4), encoding="utf-8")


@pytest.fixture
def fake_kit(tmp_path, monkeypatch) -> Path:
    # copy only the files the check reads, then point PDK_ROOT at the copy
    real = real_pdk_root()
    root = tmp_path / "pdk"
    shutil.copytree(real / DECK_FOLDER, root / DECK_FOLDER)
    tech_json = Path(os.path.normpath(Path(DECK_FOLDER) / TECH_MOD_JSON))
    (root / tech_json).parent.mkdir(parents=True)
    shutil.copy2(real / tech_json, root / tech_json)
    for kit_file in (site.STDCELL_LEF, site.TECH_LEF, layers.LAYER_MAP):
        (root / kit_file).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(real / kit_file, root / kit_file)
    monkeypatch.setenv("PDK_ROOT", str(root))
    return root


@pytest.fixture
def drc(fake_kit) -> Path:
    return fake_kit / DECK_FOLDER


# kit as installed

def test_real_kit_matches(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(real_pdk_root()))
    assert check() == []


def test_copied_kit_matches(fake_kit):
    assert check() == []


def test_cli_real_kit_exit_0(monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(real_pdk_root()))
    assert cli.main(["rules", "check"]) == 0
    out = capsys.readouterr().out
    assert out == f"rules check: {len(sg13g2.RULES)} rules, {len(site.FACTS)} facts, {len(layers.KIT_NAMES)} layers, all match\n"


# table values against the deck

@pytest.mark.parametrize("name, deck_value, shown", [
    ("NW.b1", 1.80, "1.80"),   # comment form
    ("NW.c", 0.31, "0.31"),    # output form
    ("M2.c1", 0.05, "0.05"),   # no JSON key
    ("Act.b", 0.21, "0.21"),   # unit without a space, period after
])
@pytest.mark.parametrize("shift", [-0.005, 0.005])
def test_table_value_off_by_a_grid_step_fails(monkeypatch, name, deck_value, shown, shift):
    monkeypatch.setenv("PDK_ROOT", str(real_pdk_root()))
    rule = sg13g2.BY_NAME[name]
    monkeypatch.setattr(sg13g2, "RULES", with_value(name, deck_value + shift))

    failures = check()

    expected = f"{name}: {rule.deck}:{rule.line} says {shown}, table says {deck_value + shift:g}"
    assert expected in failures
    assert all(failure.startswith(f"{name}: ") for failure in failures)
    if rule.json_key:
        assert any(DEFAULT_JSON in failure for failure in failures)


@pytest.mark.parametrize("shift, passes", [(5e-10, True), (-5e-10, True), (2e-9, False), (-2e-9, False)])
def test_tolerance_edges(monkeypatch, shift, passes):
    monkeypatch.setenv("PDK_ROOT", str(real_pdk_root()))
    monkeypatch.setattr(sg13g2, "RULES", with_value("NW.b1", 1.80 + shift))
    failures = check()
    assert (failures == []) == passes
    assert all(failure.startswith("NW.b1: ") for failure in failures)


# cited line

@pytest.mark.parametrize("line, text", [
    (37, "    # Rule NW.b1: Min. PWell width between NWell regions (different net)  is about 1.8 microns"),
    (37, "    # Rule NW.b1: Min. PWell width between NWell regions (different net)"),
    (37, "    # NW.b1 is 1.80 um"),
    (37, ""),
    (29, '    nw_b.output("NW.b", "Min. NWell space = #{value}")'),
])
def test_garbled_line_fails(drc, line, text):
    replace_line(drc / NWELL, line, text)
    name = "NW.b1" if line == 37 else "NW.b"

    failures = check()

    assert len(failures) == 1
    assert failures[0].startswith(f"{name}: {NWELL}:{line} can't be parsed")


@pytest.mark.parametrize("text", [
    'end.().output("NW.c", "Min. NWell enclosure of P+Activ = 0.31 or more")',
    'end.().output("NW.c", "Min. NWell enclosure of P+Activ = 0.31"); nw.output("NW.d", "Min. space = 0.31")',
])
def test_garbled_output_line_fails(drc, text):
    rule = sg13g2.BY_NAME["NW.c"]
    replace_line(drc / rule.deck, rule.line, text)
    assert check() == [f"NW.c: {rule.deck}:{rule.line} can't be parsed: {text}"]


def test_longer_rule_name_does_not_match(drc):
    replace_line(drc / NWELL, 37, "    # Rule NW.b1.dig: Min. PWell width between NWell regions (different net)  is 1.80 um")
    assert check() == [f"NW.b1: {NWELL}:37 names NW.b1.dig, not NW.b1"]


def test_shorter_rule_name_does_not_match(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(real_pdk_root()))
    misplaced = [dataclasses.replace(rule, value=1.80, line=37) if rule.name == "NW.b" else rule
                 for rule in sg13g2.RULES]
    monkeypatch.setattr(sg13g2, "RULES", misplaced)

    failures = check()

    assert f"NW.b: {NWELL}:37 names NW.b1, not NW.b" in failures
    assert all(failure.startswith("NW.b: ") for failure in failures)


def test_line_past_end_of_deck_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(real_pdk_root()))
    moved = [dataclasses.replace(rule, line=100000) if rule.name == "NW.b1" else rule for rule in sg13g2.RULES]
    monkeypatch.setattr(sg13g2, "RULES", moved)

    failures = check()

    assert len(failures) == 1
    assert failures[0].startswith(f"NW.b1: {NWELL} has ")
    assert failures[0].endswith("lines, no line 100000")


# missing files

def test_missing_deck_file_fails(drc):
    (drc / NWELL).unlink()
    cited = sorted(rule.name for rule in sg13g2.RULES if rule.deck == NWELL)
    assert sorted(check()) == sorted(f"{name}: {NWELL} is missing" for name in cited)


def test_missing_default_json_fails(drc):
    (drc / DEFAULT_JSON).unlink()
    keyed = [rule.name for rule in sg13g2.RULES if rule.json_key]
    failures = check()
    assert failures[:len(keyed)] == [f"{name}: {DEFAULT_JSON} is missing" for name in keyed]
    assert failures[len(keyed):] == [f"grid: {site.DECK_JSON} is missing"]


def test_missing_tech_json_fails(drc):
    (drc / TECH_MOD_JSON).unlink()
    keyed = [rule.name for rule in sg13g2.RULES if rule.json_key]
    assert check() == [f"{name}: {TECH_MOD_JSON} is missing" for name in keyed]


@pytest.mark.parametrize("json_file", [DEFAULT_JSON, TECH_MOD_JSON])
@pytest.mark.parametrize("content", ['{"drc_rules": {"NW_b1": 1.8,', '{"techParams": {}}'])
def test_garbled_json_fails(drc, json_file, content):
    (drc / json_file).write_text(content, encoding="utf-8")
    failures = check()
    keyed = [rule.name for rule in sg13g2.RULES if rule.json_key]
    # the grid fact is read from the default JSON as a line of text
    grid = ["grid"] if json_file == DEFAULT_JSON else []
    assert [failure.split(":")[0] for failure in failures] == keyed + grid
    assert all(json_file in failure or site.DECK_JSON in failure for failure in failures)


def test_missing_lef_fails(fake_kit):
    (fake_kit / site.TECH_LEF).unlink()
    assert check() == [f"{name}: {site.TECH_LEF} is missing" for name in ("metal2_pitch", "metal1_pitch", "metal3_pitch")]


def test_changed_lef_line_fails(fake_kit):
    fact = site.BY_NAME["site_height"]
    replace_line(fake_kit / fact.file, fact.line, "    SIZE        0.48 BY 3.92 ;")
    failures = check()
    assert len(failures) == 1
    assert failures[0].startswith(f"site_height: {fact.file}:{fact.line} does not hold")


# JSON keys

@pytest.mark.parametrize("value", [1.795, 1.805])
def test_tech_json_override_fails(drc, value):
    set_json_key(drc / TECH_MOD_JSON, "NW_b1", value)
    assert check() == [f"NW.b1: {TECH_MOD_JSON} sets NW_b1 to {value:g} for the pycells, table says 1.8"]


def test_tech_json_without_key_passes(drc):
    drop_json_key(drc / TECH_MOD_JSON, "NW_b1")
    assert check() == []


@pytest.mark.parametrize("value", [1.795, 1.805])
def test_default_json_value_differs_fails(drc, value):
    set_json_key(drc / DEFAULT_JSON, "NW_b1", value)
    assert check() == [f"NW.b1: {DEFAULT_JSON} sets NW_b1 to {value:g}, table says 1.8"]


def test_default_json_without_key_fails(drc):
    drop_json_key(drc / DEFAULT_JSON, "NW_b1")
    assert check() == [f"NW.b1: {DEFAULT_JSON} has no NW_b1"]


@pytest.mark.parametrize("json_file", [DEFAULT_JSON, TECH_MOD_JSON])
def test_json_value_not_a_number_fails(drc, json_file):
    set_json_key(drc / json_file, "NW_b1", "1.8")
    assert check() == [f"NW.b1: {json_file} sets NW_b1 to '1.8', not a number"]


# setup errors

def test_unset_pdk_root_raises(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SetupError, match="PDK_ROOT is not set"):
        check()


def test_pdk_root_with_only_nokit_raises(tmp_path, monkeypatch):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SetupError, match="no ihp-sg13g2 kit under PDK_ROOT"):
        check()


def test_unknown_kit_name_raises(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(real_pdk_root()))
    with pytest.raises(SetupError, match="unknown kit nokit"):
        check("nokit")


# command line

def test_cli_unknown_kit_exit_2(monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(real_pdk_root()))
    assert cli.main(["rules", "check", "--kit", "nokit"]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("saddle-shift: unknown kit nokit")
    assert len(captured.err.splitlines()) == 1


def test_cli_unset_pdk_root_exit_2(monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert cli.main(["rules", "check"]) == 2
    assert capsys.readouterr().err.startswith("saddle-shift: PDK_ROOT is not set")


def test_cli_mismatch_exit_1(monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(real_pdk_root()))
    monkeypatch.setattr(sg13g2, "RULES", with_value("NW.b1", 1.795))

    assert cli.main(["rules", "check"]) == 1

    lines = capsys.readouterr().out.splitlines()
    assert lines
    assert all(line.startswith("NW.b1: ") for line in lines)
    assert "all match" not in "".join(lines)


# layer map
def edit_layer_map(root: Path, old: str, new: str) -> None:
    path = root / layers.LAYER_MAP
    text = path.read_text(encoding="utf-8")
    assert text.count(old) == 1
    path.write_text(text.replace(old, new), encoding="utf-8")


def test_every_drawn_layer_has_a_kit_name():
    drawn = {value for name, value in vars(layers).items() if name.isupper() and isinstance(value, tuple)}
    assert drawn == set(layers.KIT_NAMES)


def test_layer_number_one_datatype_off_fails(fake_kit):
    edit_layer_map(fake_kit, "<name>prBoundary.boundary</name>\n    <source>189/4</source>",
                   "<name>prBoundary.boundary</name>\n    <source>189/5</source>")
    assert check() == ["layer prBoundary.boundary: " + layers.LAYER_MAP + " says 189/5, we draw 189/4"]


def test_layer_missing_from_map_fails(fake_kit):
    edit_layer_map(fake_kit, "<name>ThickGateOx.drawing</name>", "<name>ThickGateOx.nokit</name>")
    assert check() == ["layer ThickGateOx.drawing: " + layers.LAYER_MAP + " has no such layer"]


def test_unreadable_layer_source_fails(fake_kit):
    edit_layer_map(fake_kit, "<source>8/2</source>", "<source>eight</source>")
    failures = check()
    assert len(failures) == 1 and "source we can't read: eight" in failures[0]


def test_garbled_layer_map_fails(fake_kit):
    (fake_kit / layers.LAYER_MAP).write_text("<layer-properties><properties>", encoding="utf-8")
    failures = check()
    assert len(failures) == 1 and failures[0].startswith("layers: " + layers.LAYER_MAP + " can't be read")


def test_missing_layer_map_fails(fake_kit):
    (fake_kit / layers.LAYER_MAP).unlink()
    assert check() == ["layers: " + layers.LAYER_MAP + " is missing"]

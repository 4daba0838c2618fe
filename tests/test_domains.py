"""Recorded supply domains of every cell against its schematic netlist."""

import types
from pathlib import Path

import pytest

from saddle_shift import cells, cli, flow
from saddle_shift.kit import SetupError

from conftest import schematic_of

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "domains"
OTHER = {"VDDL": "VDDH", "VDDH": "VDDL"}


def with_domains(module, **domains):
    """A copy of a cell module whose DOMAINS differ in the given ports."""
    mutant = types.ModuleType(module.__name__)
    mutant.__dict__.update(vars(module))
    mutant.DOMAINS = {**module.DOMAINS, **domains}
    return mutant


def with_stage(module, stage):
    """A copy of a cell module whose INPUT_STAGE is stage."""
    mutant = types.ModuleType(module.__name__)
    mutant.__dict__.update(vars(module))
    mutant.INPUT_STAGE = stage
    return mutant


def problems(module, path):
    from saddle_shift.check.domains import problems as found

    return found(module, path)


@pytest.fixture(scope="session")
def netlists(tmp_path_factory):
    return {name: schematic_of(name, tmp_path_factory) for name in sorted(cells.CELLS)}


@pytest.fixture
def home(tmp_path, monkeypatch):
    folder = tmp_path / "home"
    folder.mkdir()
    monkeypatch.setenv("HOME", str(folder))
    return folder


# the drawn cells

@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_every_cell_holds_its_domains(netlists, name):
    assert problems(cells.CELLS[name], netlists[name]) == []


def test_dcvs_with_its_input_on_vddh_fails(netlists):
    mutant = with_domains(cells.CELLS["ls_dcvs_lh33"], A="VDDH")
    assert problems(mutant, netlists["ls_dcvs_lh33"]) == [
        "ls_dcvs_lh33: A is on VDDH, which swings to 3.3 V in lh33, but it gates the thin-oxide MP3 and MN3"]


# lh12 has no rule for an input on VDDH, which test_lh12_input_on_vddh_has_no_rule covers
@pytest.mark.parametrize("name", sorted(name for name, module in cells.CELLS.items() if module.FAMILY == "lh33"))
def test_input_on_the_other_supply_fails(netlists, name):
    module = cells.CELLS[name]
    found = problems(with_domains(module, A=OTHER[module.DOMAINS["A"]]), netlists[name])
    assert len(found) == 1 and found[0].startswith(f"{name}: A is on {OTHER[module.DOMAINS['A']]}"), found


@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_output_on_the_other_supply_fails(netlists, name):
    module = cells.CELLS[name]
    found = problems(with_domains(module, Y=OTHER[module.DOMAINS["Y"]]), netlists[name])
    assert len(found) == 1 and found[0].startswith(f"{name}: Y is on {OTHER[module.DOMAINS['Y']]}"), found


@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_input_stage_on_the_other_supply_fails(netlists, name):
    module = cells.CELLS[name]
    stage = OTHER[module.INPUT_STAGE]
    found = problems(with_stage(module, stage), netlists[name])
    assert found and all(line.startswith(f"{name}: A's stage is on {stage}, but A gates ") for line in found), found


def test_lh12_input_on_vddh_has_no_rule(netlists):
    found = problems(with_domains(cells.CELLS["ls_wm_lh12"], A="VDDH"), netlists["ls_wm_lh12"])
    assert found == ["ls_wm_lh12: the domain check has no rule for an input on VDDH in lh12"]


# netlists that break one rule

@pytest.mark.parametrize("cell, case, says", [
    ("ls_hl33", "ls_hl33_a_unused", "ls_hl33: A gates no device in the schematic"),
    ("ls_wm_lh33", "ls_wm_lh33_no_pull_up", "ls_wm_lh33: no PMOS has its drain on Y in the schematic"),
])
def test_netlist_that_breaks_a_rule_fails(cell, case, says):
    assert problems(cells.CELLS[cell], CASES / f"{case}.spice") == [says]


def test_input_on_a_pmos_on_vddh_fails():
    assert problems(cells.CELLS["ls_wm_lh33"], CASES / "ls_wm_lh33_a_on_vddh_pmos.spice") == [
        "ls_wm_lh33: A is on VDDL, but it gates MP2, a PMOS on VDDH",
        "ls_wm_lh33: A's stage is on VDDL, but A gates MP2, a PMOS with its source on VDDH"]


def test_input_inverter_on_vddh_fails():
    assert problems(cells.CELLS["ls_wm_lh33"], CASES / "ls_wm_lh33_inverter_on_vddh.spice") == [
        "ls_wm_lh33: A is on VDDL, but no thin-oxide PMOS with its source on VDDL has A on its gate",
        "ls_wm_lh33: A is on VDDL, but it gates MP3, a PMOS on VDDH",
        "ls_wm_lh33: A's stage is on VDDL, but A gates MP3, a PMOS with its source on VDDH"]


# inputs that cannot be judged

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SetupError, match="no netlist at"):
        problems(cells.CELLS["ls_hl33"], tmp_path / "ls_hl33.spice")


def test_garbled_device_line_fails():
    with pytest.raises(SetupError, match="has a line we cannot read: XMN1 AN A VSS sg13_hv_nmos"):
        problems(cells.CELLS["ls_hl33"], CASES / "ls_hl33_garbled.spice")


def test_unknown_model_fails():
    with pytest.raises(SetupError, match="MN1 is a sg13_nokit_nmos, which the domain check cannot judge"):
        problems(cells.CELLS["ls_hl33"], CASES / "ls_hl33_unknown_model.spice")


# where a schematic netlist is written

def test_netlist_step_refuses_a_mismatch_and_keeps_no_netlist(tmp_path, home):
    mutant = with_domains(cells.CELLS["ls_dcvs_lh33"], A="VDDH")
    with pytest.raises(SetupError) as error:
        flow.netlist(mutant, tmp_path)
    assert "gates the thin-oxide MP3 and MN3" in str(error.value) and "\n" not in str(error.value)
    assert not list(tmp_path.glob("*/ls_dcvs_lh33.*"))


@pytest.mark.parametrize("command", ["schematic", "build"])
def test_command_refuses_a_mismatch_in_one_line(tmp_path, home, monkeypatch, capsys, command):
    monkeypatch.chdir(ROOT)
    monkeypatch.setitem(cells.CELLS, "ls_dcvs_lh33", with_domains(cells.CELLS["ls_dcvs_lh33"], A="VDDH"))
    out = tmp_path / "out"
    assert cli.main([command, "ls_dcvs_lh33", "--out", str(out)]) == 2
    assert capsys.readouterr().err == ("saddle-shift: ls_dcvs_lh33: A is on VDDH, which swings to 3.3 V in lh33, "
                                       "but it gates the thin-oxide MP3 and MN3\n")
    assert not out.exists()


def test_command_refuses_a_mismatch_over_an_earlier_netlist(tmp_path, home, monkeypatch, capsys):
    out = tmp_path / "out"
    assert cli.main(["schematic", "ls_dcvs_lh33", "--out", str(out)]) == 0
    assert (out / "schematic" / "ls_dcvs_lh33.spice").is_file()
    monkeypatch.setitem(cells.CELLS, "ls_dcvs_lh33", with_domains(cells.CELLS["ls_dcvs_lh33"], Y="VDDL"))
    assert cli.main(["schematic", "ls_dcvs_lh33", "--out", str(out)]) == 2
    assert "Y is on VDDL" in capsys.readouterr().err
    assert not (out / "schematic" / "ls_dcvs_lh33.spice").exists()
    assert not (out / "cdl" / "ls_dcvs_lh33.cdl").exists()


def test_schematic_command_writes_every_cell(tmp_path, home, capsys):
    out = tmp_path / "out"
    assert cli.main(["schematic", *sorted(cells.CELLS), "--out", str(out)]) == 0, capsys.readouterr().err
    assert sorted(path.name for path in (out / "schematic").iterdir()) == sorted(f"{name}.spice" for name in cells.CELLS)

import importlib.util
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from saddle_shift import kit
from saddle_shift.cells import CELLS
from saddle_shift.limits import deck_family as family_of
from saddle_shift.structures.stack import STACKS

from conftest import schematic_of

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "benches" / "run.sh"
LIMITS = ROOT / "signoff" / "lh33.limits.toml"
FOLDER = re.compile(r"^run\.sh: (?:run folder (\S+)|.*, see (\S+)/run\.log)$", re.MULTILINE)


@pytest.fixture(scope="module")
def schematic_netlist(tmp_path_factory):
    return schematic_of("ls_wm_lh33", tmp_path_factory)


def run(*args, tmp_path, cwd=ROOT, run_sh=RUN, **environment):
    """run.sh with its run folders in tmp_path/bench, so that no run writes into build/bench."""
    settings = {"PATH": "/usr/local/bin:/usr/bin:/bin", "PDK_ROOT": os.environ.get("PDK_ROOT", ""),
                "TMPDIR": str(tmp_path), "BENCH_OUT": str(tmp_path / "bench"), **environment}
    return subprocess.run([str(run_sh), *map(str, args)], capture_output=True, text=True, cwd=cwd,
                          env={name: value for name, value in settings.items() if value is not None})


def measures(output):
    return {line.split()[0]: float(line.split()[2]) for line in output.splitlines()}


def run_folder(result):
    match = FOLDER.search(result.stderr)
    return Path(match.group(1) or match.group(2))


def test_tt_run_prints_both_delays_and_full_swing(schematic_netlist, tmp_path):
    result = run("ls_wm_lh33_tran.sp", "tt", schematic_netlist, tmp_path=tmp_path)
    assert result.returncode == 0, result.stderr
    figures = measures(result.stdout)
    assert 0.1e-9 < figures["rise_delay"] < 5e-9
    assert 0.1e-9 < figures["fall_delay"] < 5e-9
    assert figures["y_low"] < 0.33 and figures["y_high"] > 2.97


def test_supply_just_below_switching_fails(schematic_netlist, tmp_path):
    result = run("ls_wm_lh33_tran.sp", "tt", schematic_netlist, "vddl=0.45", "period=1e-6", tmp_path=tmp_path)
    assert result.returncode == 1
    assert "failed" in result.stderr


def test_supply_at_the_lowest_point_switches(schematic_netlist, tmp_path):
    result = run("ls_wm_lh33_tran.sp", "tt", schematic_netlist, "vddl=0.50", "period=1e-6", tmp_path=tmp_path)
    assert result.returncode == 0, result.stderr
    figures = measures(result.stdout)
    assert figures["y_low"] < 0.33 and figures["y_high"] > 2.97


def test_unknown_corner_fails(schematic_netlist, tmp_path):
    result = run("ls_wm_lh33_tran.sp", "nokit_corner", schematic_netlist, tmp_path=tmp_path)
    assert result.returncode == 2
    assert "unknown corner" in result.stderr


def test_missing_netlist_fails(tmp_path):
    result = run("ls_wm_lh33_tran.sp", "tt", tmp_path / "none.spice", tmp_path=tmp_path)
    assert result.returncode == 2
    assert "no netlist" in result.stderr


def test_garbled_netlist_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt ls_wm_lh33 A Y VDDL VDDH VSS\nXM1 A Y sg13_nothing w=1u\n.ends\n")
    result = run("ls_wm_lh33_dc.sp", "tt", garbled, tmp_path=tmp_path)
    assert result.returncode == 1


def test_unknown_setting_fails(schematic_netlist, tmp_path):
    result = run("ls_wm_lh33_tran.sp", "tt", schematic_netlist, "load=1p", tmp_path=tmp_path)
    assert result.returncode == 2


# deck as a path

def test_deck_given_as_relative_and_absolute_path_runs(schematic_netlist, tmp_path):
    relative = run("benches/ls_wm_lh33_dc.sp", "tt", schematic_netlist, tmp_path=tmp_path)
    assert relative.returncode == 0, relative.stderr
    absolute = run(ROOT / "benches" / "ls_wm_lh33_dc.sp", "tt", schematic_netlist, tmp_path=tmp_path,
                   cwd=tmp_path)
    assert absolute.returncode == 0, absolute.stderr
    assert measures(relative.stdout)["vddh_a0"] == measures(absolute.stdout)["vddh_a0"]


def test_missing_deck_path_fails(schematic_netlist, tmp_path):
    result = run(tmp_path / "none.sp", "tt", schematic_netlist, tmp_path=tmp_path)
    assert result.returncode == 2
    assert "no deck" in result.stderr


# run folder

def test_run_folder_is_under_build_bench_without_bench_out(schematic_netlist, tmp_path):
    # A copy of the project, so that the run writes into the copy's build/bench and not into ours
    copy = tmp_path / "project"
    (copy / "benches").mkdir(parents=True)
    shutil.copy(RUN, copy / "benches" / "run.sh")
    for name in ("src", "signoff", ".venv"):
        (copy / name).symlink_to(ROOT / name)
    temporary = tmp_path / "temporary"
    temporary.mkdir()
    result = run(ROOT / "benches" / "ls_wm_lh33_dc.sp", "tt", schematic_netlist, tmp_path=temporary,
                 run_sh=copy / "benches" / "run.sh", BENCH_OUT=None)
    assert result.returncode == 0, result.stderr
    folder = run_folder(result)
    assert folder.parent == copy / "build" / "bench"
    assert (folder / "run.log").is_file()
    assert not list(temporary.iterdir())


# PDK_ROOT

def test_unset_pdk_root_fails(schematic_netlist, tmp_path):
    result = run("ls_wm_lh33_dc.sp", "tt", schematic_netlist, tmp_path=tmp_path, PDK_ROOT=None)
    assert result.returncode == 2
    assert result.stderr.count("\n") == 1 and "PDK_ROOT" in result.stderr


def test_pdk_root_without_the_kit_fails(schematic_netlist, tmp_path):
    result = run("ls_wm_lh33_dc.sp", "tt", schematic_netlist, tmp_path=tmp_path, PDK_ROOT=str(tmp_path))
    assert result.returncode == 2
    assert result.stderr.count("\n") == 1 and "ihp-sg13g2" in result.stderr


def bench_kit(pdk: Path, without: str | None = None) -> Path:
    real = Path(os.environ["PDK_ROOT"])
    for name in ("ngspice", "spiceinit"):
        for relative in kit.PARTS[name].files:
            if relative != without:
                (pdk / relative).parent.mkdir(parents=True, exist_ok=True)
                (pdk / relative).symlink_to(real / relative)
    (pdk / kit.KIT).mkdir(parents=True, exist_ok=True)
    return pdk


def test_empty_kit_fails_naming_the_models(schematic_netlist, tmp_path):
    pdk = tmp_path / "pdk"
    (pdk / kit.KIT).mkdir(parents=True)
    result = run("ls_wm_lh33_dc.sp", "tt", schematic_netlist, tmp_path=tmp_path, PDK_ROOT=str(pdk))
    assert result.returncode == 2
    assert result.stderr == (f"run.sh: no ngspice models in the {kit.KIT} kit "
                             f"({pdk / kit.PARTS['ngspice'].files[0]} is missing)\n")


def test_kit_without_its_spiceinit_fails(schematic_netlist, tmp_path):
    relative = kit.PARTS["spiceinit"].files[0]
    pdk = bench_kit(tmp_path / "pdk", without=relative)
    result = run("ls_wm_lh33_dc.sp", "tt", schematic_netlist, tmp_path=tmp_path, PDK_ROOT=str(pdk))
    assert result.returncode == 2
    assert result.stderr == f"run.sh: no ngspice start-up file in the {kit.KIT} kit ({pdk / relative} is missing)\n"


def test_bench_runs_on_a_kit_of_only_its_parts(schematic_netlist, tmp_path):
    pdk = bench_kit(tmp_path / "pdk")
    result = run("ls_wm_lh33_dc.sp", "tt", schematic_netlist, tmp_path=tmp_path, PDK_ROOT=str(pdk))
    assert result.returncode == 0, result.stderr
    assert measures(result.stdout)["v(y1)"] > 0.9 * 3.3


# corners from the limits file

def test_every_corner_comes_from_the_limits_file(schematic_netlist, tmp_path):
    for corner in tomllib.loads(LIMITS.read_text())["corner"]:
        result = run("ls_wm_lh33_dc.sp", corner["name"], schematic_netlist, tmp_path=tmp_path)
        assert result.returncode == 0, result.stderr
        lines = (run_folder(result) / "corner.spice").read_text().splitlines()
        assert f".lib cornerMOShv.lib mos_{corner['process']}" in lines
        assert float(lines[-1].split()[1]) == corner["temp"]
        settings = dict(item.split("=") for item in lines[2].split()[1:])
        assert float(settings["vddh"]) == corner["vdd"]
        assert float(settings["vddl"]) == corner["params"]["vddl"]


def test_unknown_corner_lists_the_known_ones(schematic_netlist, tmp_path):
    result = run("ls_wm_lh33_dc.sp", "nokit", schematic_netlist, tmp_path=tmp_path)
    assert result.returncode == 2
    for corner in tomllib.loads(LIMITS.read_text())["corner"]:
        assert corner["name"] in result.stderr


TT_CORNER = '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 3.3\ntemp = 25\nparams = {vddl = 1.2}\n'


@pytest.mark.parametrize("content, message", [
    ("[[corner]\nname = tt\n", "cannot read"),
    (TT_CORNER.replace("params = {vddl = 1.2}\n", ""), "has no params.vddl"),
    (TT_CORNER.replace('process = "tt"', 'process = "nokit"'), "mos_nokit"),
    (TT_CORNER.replace("vdd = 3.3", 'vdd = "3.3V"'), "gives vdd as '3.3V', which is not a number"),
    (TT_CORNER.replace("vdd = 3.3", "vdd = true"), "gives vdd as True, which is not a number"),
    (TT_CORNER.replace("vdd = 3.3", "vdd = inf"), "gives vdd as inf, which is not finite"),
    (TT_CORNER.replace("temp = 25", 'temp = "hot"'), "gives temp as 'hot', which is not a number"),
    (TT_CORNER.replace("{vddl = 1.2}", '{vddl = "1.2V"}'), "gives params.vddl as '1.2V', which is not a number"),
    ("corner = 1\n", "holds no [[corner]] tables"),
], ids=["garbled", "without_vddl", "process_the_kit_lacks", "vdd_with_unit", "vdd_true", "vdd_inf", "temp_word",
        "vddl_with_unit", "corner_no_table"])
def test_broken_limits_file_fails(schematic_netlist, tmp_path, content, message):
    limits = tmp_path / "lh33.limits.toml"
    limits.write_text(content)
    result = run("ls_wm_lh33_dc.sp", "tt", schematic_netlist, tmp_path=tmp_path, BENCH_LIMITS=str(limits))
    assert result.returncode == 2
    assert result.stderr.count("\n") == 1
    assert message in result.stderr


def test_limits_file_with_whole_numbers_runs(schematic_netlist, tmp_path):
    limits = tmp_path / "lh33.limits.toml"
    limits.write_text(TT_CORNER.replace("vdd = 3.3", "vdd = 3"))
    result = run("ls_wm_lh33_dc.sp", "tt", schematic_netlist, tmp_path=tmp_path, BENCH_LIMITS=str(limits))
    assert result.returncode == 0, result.stderr
    assert ".param vddl=1.2 vddh=3 edge=50p" in (run_folder(result) / "corner.spice").read_text()


# the family of the deck chooses the limits file

REGISTRY = {name: module.FAMILY for name, module in {**CELLS, **STACKS}.items()}
BENCH_DECKS = sorted(path.name for path in (ROOT / "benches").glob("*.sp") if not path.name.startswith("study_"))
FAMILY_DECKS = [deck for deck in BENCH_DECKS if family_of(deck, REGISTRY)]


def deck_family(deck: str) -> str:
    return family_of(deck, REGISTRY)


def test_every_bench_deck_has_a_family():
    assert FAMILY_DECKS
    assert [deck for deck in BENCH_DECKS if deck not in FAMILY_DECKS] == []


@pytest.mark.parametrize("deck, registry, family", [
    ("ls_hl33_settled.sp", {"ls_hl33": "lh33", "ls_wm_lh12": "lh12"}, "lh33"),
    ("nokit_settled.sp", {"ls_hl33": "lh33", "ls_wm_lh12": "lh12"}, None),
    ("ls_hl33.sp", {"ls_hl33": "lh33"}, None),
    ("ls_hl330_static.sp", {"ls_hl33": "lh33"}, None),
    ("ls_hl33_wide_static.sp", {"ls_hl33": "lh33", "ls_hl33_wide": "lh12"}, "lh12"),
    ("ls_hl33_wide_static.sp", {"ls_hl33_wide": "lh12", "ls_hl33": "lh33"}, "lh12"),
    ("ls_hl33_static.sp", {"ls_hl33_wide": "lh12", "ls_hl33": "lh33"}, "lh33"),
], ids=["named_cell", "unknown_cell", "no_underscore", "longer_word", "longest_last", "longest_first", "shorter_only"])
def test_deck_family_is_that_of_the_longest_cell_name_it_begins_with(deck, registry, family):
    assert family_of(deck, registry) == family


@pytest.mark.parametrize("cell", sorted(REGISTRY))
def test_deck_named_after_any_registered_cell_takes_its_family(tmp_path, cell):
    deck = shutil.copy(ROOT / "benches" / "ls_wm_lh33_dc.sp", tmp_path / f"{cell}_copy.sp")
    result = run(deck, "nokit", tmp_path / "none.spice", tmp_path=tmp_path)
    assert result.returncode == 2
    assert f"unknown corner nokit of {ROOT}/signoff/{REGISTRY[cell]}.limits.toml" in result.stderr


def test_unreadable_cell_registry_fails(tmp_path):
    # A copy of the project without a venv, whose gdstk cannot be imported, stands for a python3 that lacks it.
    copy = tmp_path / "project"
    (copy / "benches").mkdir(parents=True)
    (copy / "src").mkdir()
    shutil.copy(RUN, copy / "benches" / "run.sh")
    (copy / "src" / "saddle_shift").symlink_to(ROOT / "src" / "saddle_shift")
    (copy / "src" / "gdstk.py").write_text("raise ImportError('gdstk is missing')\n")
    settings = {"PATH": "/usr/local/bin:/usr/bin:/bin", "PDK_ROOT": os.environ.get("PDK_ROOT", ""),
                "TMPDIR": str(tmp_path)}
    result = subprocess.run([str(copy / "benches" / "run.sh"), str(ROOT / "benches" / "ls_wm_lh33_dc.sp"), "tt",
                             str(tmp_path / "none.spice")], capture_output=True, text=True, env=settings)
    assert result.returncode == 2
    assert result.stderr == ("run.sh: cannot read the cell registry (gdstk is missing); "
                             "make venv installs what it needs\n")


@pytest.mark.parametrize("deck", ["study_lv_length.sp", "dc.sp", "nokit_settled.sp"])
def test_deck_of_no_family_needs_bench_limits(tmp_path, deck):
    if deck != "study_lv_length.sp":
        deck = str(shutil.copy(ROOT / "benches" / "ls_wm_lh12_dc.sp", tmp_path / deck))
    result = run(deck, "tt", tmp_path / "none.spice", tmp_path=tmp_path)
    assert result.returncode == 2
    assert result.stderr == (f"run.sh: the family of {Path(deck).name} cannot be told from its name; set BENCH_LIMITS "
                             "to signoff/lh12.limits.toml or signoff/lh33.limits.toml\n")


@pytest.mark.parametrize("family", ["lh12", "lh33"])
def test_study_deck_takes_the_family_of_bench_limits(tmp_path, family):
    limits = ROOT / "signoff" / f"{family}.limits.toml"
    result = run("study_lv_length.sp", "nokit", tmp_path / "none.spice", tmp_path=tmp_path, BENCH_LIMITS=str(limits))
    assert result.returncode == 2
    assert f"unknown corner nokit of {limits}" in result.stderr


# temperature setting

def test_temperature_setting_reaches_the_simulator(schematic_netlist, tmp_path):
    result = run("ls_wm_lh33_dc.sp", "tt", schematic_netlist, "temp=-40", tmp_path=tmp_path)
    assert result.returncode == 0, result.stderr
    assert "TEMP = -40.0" in (run_folder(result) / "run.log").read_text()


def test_temperature_that_is_not_a_number_fails(schematic_netlist, tmp_path):
    result = run("ls_wm_lh33_dc.sp", "tt", schematic_netlist, "temp=hot", tmp_path=tmp_path)
    assert result.returncode == 2
    assert "needs a plain number" in result.stderr


# settled-state bench

def test_settled_bench_passes_at_the_lowest_supply(schematic_netlist, tmp_path):
    result = run("ls_wm_lh33_settled.sp", "tt", schematic_netlist, "vddl=0.50", tmp_path=tmp_path)
    assert result.returncode == 0, result.stderr
    figures = measures(result.stdout)
    assert 0 < figures["first_rise_delay"] < 500e-9
    assert 0 < figures["first_fall_delay"] < 500e-9
    assert figures["first_rise_level"] > 0.9 * 3.3
    assert figures["first_fall_level"] < 0.1 * 3.3


def test_settled_bench_fails_just_below_the_lowest_supply(schematic_netlist, tmp_path):
    result = run("ls_wm_lh33_settled.sp", "tt", schematic_netlist, "vddl=0.45", tmp_path=tmp_path)
    assert result.returncode == 1
    assert "band_rise_1" in result.stderr


def test_settled_bench_fails_when_the_period_is_too_short_for_the_first_edge(schematic_netlist, tmp_path):
    result = run("ls_wm_lh33_settled.sp", "tt", schematic_netlist, "vddl=0.50", "period=8e-7",
                 tmp_path=tmp_path)
    assert result.returncode == 1
    assert "band_rise_1" in result.stderr


# leakage bench

# MN2, MP2 and MP5 carry nearly all of the cell's VDDH current with A low, so their sum must
# match the cell to within a few percent, which a factor of 2 in either source does not.
LEAK_AGREE = 0.02


@pytest.mark.parametrize("corner", [corner["name"] for corner in tomllib.loads(LIMITS.read_text())["corner"]])
def test_leak_bench_biases_the_devices_at_the_cell_levels(schematic_netlist, tmp_path, corner):
    vddh = {item["name"]: item["vdd"] for item in tomllib.loads(LIMITS.read_text())["corner"]}
    result = run("ls_wm_lh33_leak.sp", corner, schematic_netlist, tmp_path=tmp_path)
    assert result.returncode == 0, result.stderr
    figures = measures(result.stdout)
    assert figures["n2_level"] < vddh[corner]
    assert figures["mn2_off"] + figures["pmos_off"] == pytest.approx(figures["cell_off"], rel=LEAK_AGREE)


@pytest.mark.parametrize("factor, agrees", [(1.0, True), (1.019, True), (1.021, False), (0.979, False), (2.0, False),
                                            (0.5, False)])
def test_leak_agreement_catches_a_factor_past_its_bound(factor, agrees):
    assert (1.0 == pytest.approx(factor, rel=LEAK_AGREE)) is agrees


# settled benches of the other lh33 cells, on stand-in subcircuits
STAND_INS = ROOT / "tests" / "cases" / "benches"


@pytest.mark.parametrize("cell, lowest, below, vddh", [("ls_hl33", "0.45", "0.40", None),
                                                       ("ls_dcvs_lh33", "1.00", "0.95", 3.3)])
def test_settled_bench_of_the_stand_in_passes_at_its_lowest_supply(tmp_path, cell, lowest, below, vddh):
    # Until the cells are registered, these decks take the lh33 corners from BENCH_LIMITS.
    netlist = STAND_INS / f"{cell}_stand_in.spice"
    high = float(lowest) if vddh is None else vddh
    result = run(f"{cell}_settled.sp", "tt", netlist, f"vddl={lowest}", tmp_path=tmp_path, BENCH_LIMITS=str(LIMITS))
    assert result.returncode == 0, result.stderr
    figures = measures(result.stdout)
    assert 0 < figures["first_rise_delay"] < 500e-9
    assert 0 < figures["first_fall_delay"] < 500e-9
    assert figures["first_rise_level"] > 0.9 * high
    assert figures["first_fall_level"] < 0.1 * high

    failed = run(f"{cell}_settled.sp", "tt", netlist, f"vddl={below}", tmp_path=tmp_path, BENCH_LIMITS=str(LIMITS))
    assert failed.returncode == 1
    assert "Error: measure  band_fall_1" in failed.stderr


@pytest.mark.parametrize("corner, vddh", [("sf_cold", 3.6), ("ss", 3.0)])
def test_down_shifter_bench_drives_a_to_the_corner_supply(tmp_path, corner, vddh):
    result = run("ls_hl33_settled.sp", corner, STAND_INS / "ls_hl33_stand_in.spice", tmp_path=tmp_path,
                 BENCH_LIMITS=str(LIMITS))
    assert result.returncode == 0, result.stderr
    assert measures(result.stdout)["a_high"] == pytest.approx(vddh, abs=1e-3)


# end levels of the settled benches, on stand-ins whose Y drifts late in one half period to the share of
# its supply that the other supply gives in volts
OTHER_SUPPLY = {"ls_wm_lh33": "vddl", "ls_dcvs_lh33": "vddl", "ls_wm_lh12": "vddl", "ls_hl33": "vddh"}
DRIFTS = {"high": "end_rise_4", "low": "end_fall_2"}

# run.sh refuses a VDDL above VDDH, so ls_hl33, whose VDDH gives the share, runs at a VDDL below every share.
# The stand-in's shares do not depend on VDDL.
OWN_SUPPLY = {"ls_hl33": ["vddl=0.5"]}


@pytest.mark.parametrize("share, inside", [("1.0", True), ("0.901", True), ("0.899", False), ("0.5", False)],
                         ids=["stays", "just_inside", "just_outside", "far_outside"])
@pytest.mark.parametrize("band", sorted(DRIFTS))
@pytest.mark.parametrize("cell", sorted(OTHER_SUPPLY))
def test_settled_bench_fails_when_y_ends_a_half_period_outside_its_band(tmp_path, cell, band, share, inside):
    netlist = STAND_INS / f"band_{band}_stand_in.spice"
    result = run(f"{cell}_settled.sp", "tt", netlist, f"{OTHER_SUPPLY[cell]}={share}", *OWN_SUPPLY.get(cell, []),
                 tmp_path=tmp_path)
    drifted = DRIFTS[band]
    if not inside:
        assert result.returncode == 1
        assert re.findall(r"^Error: measure\s+(\w+)", result.stderr, re.MULTILINE) == [f"end_band_{drifted[4:]}"]
        return
    assert result.returncode == 0, result.stderr
    figures = measures(result.stdout)
    level = float(share) if band == "high" else 1 - float(share)
    for name in (f"end_{sense}_{index}" for index in range(1, 5) for sense in ("rise", "fall")):
        expected = level if name == drifted else 1.0 if "_rise_" in name else 0.0
        assert figures[name] == pytest.approx(expected, abs=1e-4), name


def test_stepper_counts_a_drift_out_of_the_band_as_a_failure(tmp_path, capsys):
    spec = importlib.util.spec_from_file_location("lowest_vddl", ROOT / "benches" / "lowest_vddl.py")
    stepper = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(stepper)

    def runner(command, **options):
        return subprocess.run(command, **options,
                              env={**os.environ, "TMPDIR": str(tmp_path), "BENCH_OUT": str(tmp_path / "bench")})
    netlist = STAND_INS / "band_high_stand_in.spice"
    code = stepper.main(["ls_wm_lh33_settled.sp", str(netlist), "0.85:0.95:0.1", "tt"], runner=runner)
    captured = capsys.readouterr()
    assert code == 0, captured.err
    assert captured.out.splitlines()[2] == "| tt | 0.95 V | 0.1 ns | 0.1 ns | 0.85 V (end_band_rise_4) |  |"

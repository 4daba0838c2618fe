import importlib.util
from pathlib import Path
from types import SimpleNamespace

import pytest

from saddle_shift.views.schematic import netlist

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("lh12_sizing", ROOT / "benches" / "lh12_sizing.py")
sizing = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sizing)

NETLIST = """\
.subckt ls_wm_lh12 A Y VDDL VDDH VSS
XMP3 AB A VDDL VDDL sg13_lv_pmos w=0.48u l=0.25u ng=1 m=1
XMN3 AB A VSS VSS sg13_lv_nmos w=0.3u l=0.2u ng=1 m=1
XMP2 N1 N3 VDDH VDDH sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1
XMN1 N1 AB VSS VSS sg13_lv_nmos w=0.42u l=0.4u ng=1 m=1
XMP1 N3 N3 VDDH VDDH sg13_lv_pmos w=0.85u l=0.25u ng=1 m=1
XMP4 N2 N1 N3 VDDH sg13_lv_pmos w=0.85u l=0.25u ng=1 m=1
XMN2 N2 A VSS VSS sg13_lv_nmos w=0.56u l=0.4u ng=1 m=1
XMP5 Y N2 VDDH VDDH sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN5 Y N2 VSS VSS sg13_lv_nmos w=0.56u l=0.4u ng=1 m=1
.ends
"""


# variants
def test_the_schematic_holds_the_final_variant(tmp_path, monkeypatch):
    monkeypatch.setenv("HOME", str(tmp_path))
    path = netlist("ls_wm_lh12", tmp_path / "build")["spice"]
    assert sizing.netlist_sizes(path.read_text()) == sizing.variant_sizes()[sizing.FINAL]


def test_variants_follow_their_bases():
    sizes = sizing.variant_sizes()
    assert sizes["v0"] == sizing.V0
    assert sizes["v3"] == {**sizes["v2"], "MP5": (0.50, 0.13)}
    assert sizes["v4"]["MP5"] == (0.30, 0.13)
    assert sizes["v7"] == {**sizes["v6"], "MN3": (0.30, 0.13), "MP3": (0.48, 0.13), "MP1": (0.80, 0.25),
                           "MP4": (0.80, 0.25)}


@pytest.mark.parametrize("change", [{"MN9": {"w": 1.0}}, {"MN1": {"m": 2}}], ids=["device", "parameter"])
def test_variant_change_of_no_device_size_fails(monkeypatch, change):
    monkeypatch.setattr(sizing, "CHANGES", (("v0", None, {}), ("v1", "v0", change)))
    with pytest.raises(sizing.StudyError, match="is not a device width or length"):
        sizing.variant_sizes()


def test_variant_netlist_changes_only_sizes():
    sizes = sizing.variant_sizes()
    written = sizing.variant_netlist(NETLIST, sizes["v0"])
    assert sizing.netlist_sizes(written) == sizing.V0
    assert "XMP4 N2 N1 N3 VDDH sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1" in written.splitlines()
    assert sizing.variant_netlist(written, sizes["v6"]) == NETLIST


@pytest.mark.parametrize("old, new, message", [
    ("XMN5 Y N2 VSS VSS sg13_lv_nmos w=0.56u l=0.4u ng=1 m=1\n", "", "the netlist holds devices"),
    ("XMN5 Y N2", "XMN6 Y N2", "the netlist holds devices"),
    ("XMN5 Y N2 VSS VSS sg13_lv_nmos w=0.56u l=0.4u ng=1 m=1\n",
     "XMN5 Y N2 VSS VSS sg13_lv_nmos w=0.56u l=0.4u ng=1 m=1\nXMN5 Y N2 VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1\n",
     "appears twice"),
], ids=["missing", "renamed", "twice"])
def test_netlist_that_does_not_match_the_variants_fails(old, new, message):
    with pytest.raises(sizing.StudyError, match=message):
        sizing.variant_netlist(NETLIST.replace(old, new), sizing.variant_sizes()["v0"])


# bench output
def test_measures_read_every_line():
    output = "step_rise_delay     =  5.58255e-10\nvddh_low = -4.9e-10 from= 9e-06 to= 1e-05\nv(x0.n1) = 1.0e-06\n"
    assert sizing.measures(output) == {"step_rise_delay": 5.58255e-10, "vddh_low": -4.9e-10, "v(x0.n1)": 1.0e-06}


@pytest.mark.parametrize("output", ["step_rise_delay 5e-10\n", "step_rise_delay = fast\n"], ids=["no_equals", "word"])
def test_garbled_measure_fails(output):
    with pytest.raises(sizing.StudyError, match="unparsed bench line"):
        sizing.measures(output)


def end_levels(**changed) -> str:
    levels = {name: "9.96e-01" if "_rise_" in name else "1.3e-05" for name in sizing.END_LEVELS}
    levels.update(changed)
    return "".join(f"{name} = {value}\n" for name, value in levels.items() if value is not None)


def fake_settled(lowest_passing: float | None, failure: tuple[int, str] | None = None, **changed):
    """A runner whose settled bench passes from lowest_passing up, or fails as given."""
    def runner(command, **_):
        vddl = float(command[-1].split("=")[1])
        if failure is not None:
            return SimpleNamespace(returncode=failure[0], stdout="", stderr=failure[1])
        if lowest_passing is not None and vddl >= lowest_passing - 1e-9:
            output = f"first_rise_delay = {vddl}e-7\nfirst_fall_delay = 2e-7\n" + end_levels(**changed)
            return SimpleNamespace(returncode=0, stdout=output, stderr="")
        return SimpleNamespace(returncode=1, stdout="", stderr="band_rise_1 failed\nrun.sh: a simulation or "
                                                                "measure failed, see x/run.log\n")
    return runner


def test_lowest_vddl_is_the_last_passing_step():
    vddl, first = sizing.lowest_vddl(Path("dut.spice"), runner=fake_settled(0.30))
    assert vddl == 0.30
    assert first["first_rise_delay"] == pytest.approx(0.30e-7)
    assert sizing.lowest_vddl(Path("dut.spice"), runner=fake_settled(0.50))[0] == 0.50


@pytest.mark.parametrize("lowest, message", [(None, "fails already at 0.50 V"), (0.55, "fails already at 0.50 V"),
                                             (0.0, "still passes at 0.05 V")])
def test_lowest_vddl_outside_the_search_fails(lowest, message):
    with pytest.raises(sizing.StudyError, match=message):
        sizing.lowest_vddl(Path("dut.spice"), runner=fake_settled(lowest))


@pytest.mark.parametrize("failure", [(1, "run.sh: ngspice failed, see x/run.log\n"),
                                     (1, "run.sh: a simulation or measure failed, see x/run.log\n"),
                                     (2, "run.sh: unknown corner tt\n")], ids=["crash", "no_band", "setup"])
def test_settled_bench_that_fails_without_a_missed_band_is_an_error(failure):
    with pytest.raises(sizing.StudyError, match="failed without a missed band"):
        sizing.settled(Path("dut.spice"), 0.30, runner=fake_settled(None, failure))


@pytest.mark.parametrize("name, level, inside", [
    ("end_rise_4", "9.001e-01", True), ("end_rise_4", "8.999e-01", False), ("end_fall_2", "9.99e-02", True),
    ("end_fall_2", "1.001e-01", False), ("end_rise_1", "5.0e-01", False), ("end_fall_4", "5.0e-01", False),
], ids=["rise_just_inside", "rise_just_outside", "fall_just_inside", "fall_just_outside", "rise_left_the_band",
        "fall_left_the_band"])
def test_settled_bench_with_an_end_level_outside_its_band_fails(name, level, inside):
    result = sizing.settled(Path("dut.spice"), 0.30, runner=fake_settled(0.30, **{name: level}))
    assert (result is not None) is inside


def test_settled_bench_that_fails_at_an_end_level_counts_as_a_miss():
    errors = ("Error: measure  end_band_rise_4  when(WHEN) : out of interval\n"
              "run.sh: a simulation or measure failed, see x/run.log\n")
    assert sizing.settled(Path("dut.spice"), 0.30, runner=fake_settled(None, (1, errors))) is None


@pytest.mark.parametrize("changed, message", [({"end_fall_3": None}, "passed without the end levels end_fall_3"),
                                              ({"end_rise_2": "nan"}, "end level end_rise_2 is nan"),
                                              ({"end_rise_2": "high"}, "unparsed bench line 'end_rise_2 = high'")],
                         ids=["missing", "nan", "word"])
def test_settled_bench_without_a_readable_end_level_is_an_error(changed, message):
    with pytest.raises(sizing.StudyError, match=message):
        sizing.settled(Path("dut.spice"), 0.30, runner=fake_settled(0.30, **changed))


def test_failing_bench_is_an_error():
    def runner(command, **_):
        return SimpleNamespace(returncode=1, stdout="", stderr="run.sh: ngspice failed\n")
    with pytest.raises(sizing.StudyError, match="ls_wm_lh12_step.sp at tt failed"):
        sizing.figures("ls_wm_lh12_step.sp", "tt", Path("dut.spice"), runner=runner)


# finer time step
def test_fine_deck_changes_only_the_maximum_step(tmp_path):
    deck = sizing.fine_deck(tmp_path)
    original = (ROOT / "benches" / "ls_wm_lh12_step.sp").read_text().splitlines()
    fine = deck.read_text().splitlines()
    assert [pair for pair in zip(original, fine) if pair[0] != pair[1]] == [(".tran 1n 30u 0 0.2n",
                                                                          ".tran 1n 30u 0 0.02n")]


def test_fine_deck_without_its_tran_line_fails(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "ls_wm_lh12_step.sp").write_text(".tran 1n 30u 0 0.1n\n")
    monkeypatch.setattr(sizing, "ROOT", tmp_path)
    with pytest.raises(sizing.StudyError, match="no longer has the .tran line"):
        sizing.fine_deck(tmp_path)

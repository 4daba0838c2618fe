"""The static benches on stand-in cells whose only path to VSS is 1 MOhm from one supply."""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from saddle_shift.cells import CELLS
from saddle_shift.limits import corners, deck_family

from conftest import run_as_signoff, schematic_of

ROOT = Path(__file__).resolve().parents[1]
DECKS = sorted(path.name for path in (ROOT / "benches").glob("*_static.sp"))
SIGN_DROPPED = ROOT / "tests" / "faults" / "iso_static_sign_dropped.patch"

SUPPLIES = ("VDDH", "VDDL")
STATES = ("a_low", "a_high")
FIGURES = tuple(f"i{supply.lower()}_{state}" for supply in SUPPLIES for state in STATES)

PATH_OHMS = 1e6
# Every other port reaches VSS through 1 TOhm, so the operating point solves, and the other supply's
# figure stays below 0.004 nA.
OPEN_OHMS = 1e12
AGREE = 0.01
NEAR_ZERO_NA = 0.01

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def cell_of(deck: str) -> str:
    return deck.removesuffix("_static.sp")


def tt_corner(deck: str):
    family = deck_family(deck, {name: module.FAMILY for name, module in CELLS.items()})
    assert family, f"{deck} names no cell"
    return corners(ROOT / "signoff" / f"{family}.limits.toml", ("tt",))[0]


def stand_in(cell: str, supply: str, folder: Path) -> Path:
    """A subcircuit with the cell's ports in which only 1 MOhm from supply to VSS conducts."""
    lines = [f".subckt {cell} A Y VDDL VDDH VSS", f"Rpath {supply} VSS {PATH_OHMS:g}"]
    lines += [f"Ropen_{port} {port} VSS {OPEN_OHMS:g}" for port in ("A", "Y", *SUPPLIES) if port != supply]
    path = folder / f"{cell}_{supply.lower()}_stand_in.spice"
    path.write_text("\n".join([*lines, ".ends", ""]))
    return path


def figures(log: str) -> dict:
    """The four supply currents that a static deck prints, in nA."""
    found = {}
    for name in FIGURES:
        lines = [line for line in log.splitlines() if re.match(rf"{name}\s*=", line.strip())]
        if len(lines) != 1:
            raise ValueError(f"{name} is printed {len(lines)} times, expected once")
        match = re.fullmatch(rf"{name}\s*=\s*({NUMBER})", lines[0].strip())
        if not match or not math.isfinite(float(match.group(1))):
            raise ValueError(f"cannot read {lines[0].strip()!r}")
        found[name] = float(match.group(1))
    return found


def problems(deck: str, supply: str, found: dict, corner) -> list[str]:
    """Each current that is not +V/1 MOhm on the conducting supply, or near 0 on the other."""
    volts = {"VDDH": corner.vddh, "VDDL": corner.vddl}[supply]
    expected = volts / PATH_OHMS * 1e9
    wrong = []
    for name, value in found.items():
        if name.startswith(f"i{supply.lower()}_"):
            if value != pytest.approx(expected, rel=AGREE):
                wrong.append(f"{cell_of(deck)}_static {name} reads {value:.0f} nA with 1 MOhm on {supply}, "
                             f"expected {expected:.0f} nA")
        elif abs(value) > NEAR_ZERO_NA:
            wrong.append(f"{cell_of(deck)}_static {name} reads {value:.4g} nA with 1 MOhm on {supply}, expected 0")
    return wrong


def run_stand_in(deck_path: Path, supply: str, folder: Path) -> list[str]:
    deck = deck_path.name
    corner = tt_corner(deck)
    netlist = stand_in(cell_of(deck), supply, folder)
    return problems(deck, supply, figures(run_as_signoff(deck_path, corner, netlist, folder)), corner)


def test_every_cell_has_a_static_deck():
    assert DECKS == sorted(f"{name}_static.sp" for name in CELLS)


@pytest.mark.parametrize("supply", SUPPLIES)
@pytest.mark.parametrize("deck", DECKS)
def test_stand_in_currents(deck, supply, tmp_path):
    assert run_stand_in(ROOT / "benches" / deck, supply, tmp_path) == []


def test_expected_currents_come_from_the_limits_file():
    corner = tt_corner("ls_wm_lh33_static.sp")
    assert (corner.vddh / PATH_OHMS * 1e9, corner.vddl / PATH_OHMS * 1e9) == pytest.approx((3300, 1200))
    corner = tt_corner("ls_wm_lh12_static.sp")
    assert (corner.vddh / PATH_OHMS * 1e9, corner.vddl / PATH_OHMS * 1e9) == pytest.approx((1200, 600))


# the deck with one sign dropped

def test_deck_with_a_dropped_sign_fails(tmp_path):
    (tmp_path / "benches").mkdir()
    shutil.copy(ROOT / "benches" / "iso_lo33_static.sp", tmp_path / "benches")
    applied = subprocess.run(["git", "apply", str(SIGN_DROPPED)], cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stderr
    run = tmp_path / "run"
    run.mkdir()

    found = run_stand_in(tmp_path / "benches" / "iso_lo33_static.sp", "VDDH", run)
    assert len(found) == 1 and found[0].startswith("iso_lo33_static ivddh_a_high reads -3300 nA"), found


# the checks themselves

TT_LH33 = corners(ROOT / "signoff" / "lh33.limits.toml", ("tt",))[0]
GOOD = {"ivddh_a_low": 3300.0, "ivddh_a_high": 3300.0, "ivddl_a_low": 0.0033, "ivddl_a_high": 0.0033}


def printed(values: dict) -> str:
    return "".join(f"{name} = {value:.10e}\n" for name, value in values.items())


def test_good_figures_pass():
    assert problems("ls_hl33_static.sp", "VDDH", figures(printed(GOOD)), TT_LH33) == []


@pytest.mark.parametrize("value", [3300 * 1.011, 3300 * 0.989, -3300.0])
def test_current_just_past_one_percent_or_negative_fails(value):
    found = figures(printed({**GOOD, "ivddh_a_low": value}))
    assert [line.split()[1] for line in problems("ls_hl33_static.sp", "VDDH", found, TT_LH33)] == ["ivddh_a_low"]


@pytest.mark.parametrize("value", [3300 * 1.009, 3300 * 0.991])
def test_current_just_within_one_percent_passes(value):
    found = figures(printed({**GOOD, "ivddh_a_high": value}))
    assert problems("ls_hl33_static.sp", "VDDH", found, TT_LH33) == []


@pytest.mark.parametrize("value", [0.011, -0.011])
def test_other_supply_just_past_zero_fails(value):
    found = figures(printed({**GOOD, "ivddl_a_high": value}))
    assert [line.split()[1] for line in problems("ls_hl33_static.sp", "VDDH", found, TT_LH33)] == ["ivddl_a_high"]


def test_other_supply_with_the_full_current_fails():
    found = figures(printed({**GOOD, "ivddl_a_low": 3300.0}))
    assert problems("ls_hl33_static.sp", "VDDH", found, TT_LH33)


@pytest.mark.parametrize("log", [
    printed(GOOD).replace("ivddl_a_high = 3.3000000000e-03\n", ""),
    printed(GOOD).replace("3.3000000000e+03", "3.3000000000e+0x", 1),
    printed(GOOD).replace("3.3000000000e+03", "nan", 1),
    printed(GOOD).replace("ivddh_a_low = 3.3000000000e+03", "ivddh_a_low = ", 1),
    printed(GOOD) + "ivddh_a_low = 1.0\n",
    "",
], ids=["missing", "garbled", "nan", "empty", "twice", "no output"])
def test_missing_or_garbled_figure_fails(log):
    with pytest.raises(ValueError):
        figures(log)


# iso_lo33's VDDH current at every corner, which signoff cannot judge

# VDDH holds only thick gates and the ntap1 of iso_lo33, so ngspice prints its current as the
# solver's rounding (2^-56 A, 1.4e-8 nA) or -0, which signoff takes for a figure without its prefix.
# This check judges those figures on the schematic netlist in its place.
LIMIT_NA = 10
ROUNDING_NA = 1e-6


def vddh_problems(found: dict) -> list[str]:
    """Each VDDH current above the specification's 10 nA, or below zero by more than rounding."""
    return [f"{name} = {found[name]:.4g} nA" for name in ("ivddh_a_low", "ivddh_a_high")
            if not -ROUNDING_NA <= found[name] <= LIMIT_NA]


LH33_CORNERS = [corner.name for corner in corners(ROOT / "signoff" / "lh33.limits.toml", None)]


@pytest.fixture(scope="module")
def iso_lo33_schematic(tmp_path_factory):
    return schematic_of("iso_lo33", tmp_path_factory)


@pytest.mark.parametrize("corner", LH33_CORNERS)
def test_iso_lo33_draws_no_vddh_current(iso_lo33_schematic, corner, tmp_path):
    found = corners(ROOT / "signoff" / "lh33.limits.toml", (corner,))[0]
    log = run_as_signoff(ROOT / "benches" / "iso_lo33_static.sp", found, iso_lo33_schematic, tmp_path)
    assert vddh_problems(figures(log)) == []


@pytest.mark.parametrize("low, high, failing", [
    (1.4e-8, -0.0, []),
    (9.999, 0.0, []),
    (-0.9e-6, 0.0, []),
    (10.001, 0.0, ["ivddh_a_low"]),
    (0.0, 10.001, ["ivddh_a_high"]),
    (-1.1e-6, 0.0, ["ivddh_a_low"]),
    (0.0, -3300.0, ["ivddh_a_high"]),
    (-3300.0, 3300.0, ["ivddh_a_low", "ivddh_a_high"]),
])
def test_vddh_current_limits(low, high, failing):
    found = {**GOOD, "ivddh_a_low": low, "ivddh_a_high": high}
    assert [line.split()[0] for line in vddh_problems(found)] == failing

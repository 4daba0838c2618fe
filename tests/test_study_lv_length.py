import re
import tomllib
from pathlib import Path

import pytest

from conftest import schematic_of
from test_benches import measures, run

ROOT = Path(__file__).resolve().parents[1]
REPORT = ROOT / "reports" / "ls_wm_lh12_sizing.md"
LIMITS = ROOT / "signoff" / "lh12.limits.toml"
DECK = "study_lv_length.sp"
HEADING = "| device and bias |"
DEVICES = {"lv NMOS": "nmos", "lv PMOS": "pmos"}
UNITS = {"uA": 1e-6, "nA": 1e-9}


class TableError(ValueError):
    pass


def cells(line: str) -> list[str]:
    if not (line.startswith("|") and line.endswith("|")):
        raise TableError(f"not a table row: '{line}'")
    return [cell.strip() for cell in line[1:-1].split("|")]


def figure(cell: str) -> tuple[float, float]:
    """A current and half a unit of its last printed digit, both in A."""
    match = re.fullmatch(r"(\d+)(?:\.(\d+))? (uA|nA)", cell)
    if not match:
        raise TableError(f"'{cell}' is not a current in uA or nA")
    whole, decimals, unit = match.groups()
    decimals = decimals or ""
    scale = UNITS[unit]
    return float(f"{whole}.{decimals}" if decimals else whole) * scale, 0.5 * 10 ** -len(decimals) * scale


def study_table(text: str) -> list[dict]:
    """The rows of the report's study table, each with its bias and the figures by measure name."""
    lines = [line.strip() for line in text.splitlines()]
    starts = [index for index, line in enumerate(lines) if line.startswith(HEADING)]
    if len(starts) != 1:
        raise TableError(f"the report holds {len(starts)} study tables, not one")
    start = starts[0]

    # lengths from the heading
    lengths = []
    for cell in cells(lines[start])[1:]:
        match = re.fullmatch(r"(?:l = )?(\d+\.\d+) um", cell)
        if not match:
            raise TableError(f"heading cell '{cell}' is not a length in um")
        lengths.append(float(match.group(1)))
    if not lengths:
        raise TableError("the study table names no length")
    if start + 1 >= len(lines) or not set(lines[start + 1]) <= set("|-: "):
        raise TableError("the study table has no separator line under its heading")

    # one row per device and bias
    rows = []
    for line in lines[start + 2:]:
        if not line.startswith("|"):
            break
        row = cells(line)
        if len(row) != len(lengths) + 1:
            raise TableError(f"row '{line}' has {len(row) - 1} figures for {len(lengths)} lengths")
        bias = [part.strip() for part in row[0].split(",")]
        if len(bias) not in (3, 4) or bias[0] not in DEVICES:
            raise TableError(f"bias '{row[0]}' is not 'lv NMOS or lv PMOS, corner, [temperature,] voltage'")
        temp = None
        if len(bias) == 4:
            match = re.fullmatch(r"(-?\d+) C", bias[2])
            if not match:
                raise TableError(f"'{bias[2]}' is not a temperature in C")
            temp = float(match.group(1))
        match = re.fullmatch(r"(\d+\.\d+) V", bias[-1])
        if not match:
            raise TableError(f"'{bias[-1]}' is not a voltage in V")
        device = DEVICES[bias[0]]
        rows.append({"bias": row[0], "corner": bias[1], "temp": temp, "vddl": match.group(1),
                     "figures": {f"{device}_l{round(length * 100):03d}": figure(cell)
                                 for length, cell in zip(lengths, row[1:])}})
    if not rows:
        raise TableError("the study table has no rows")
    return rows


def differences(rows: list[dict], printed: dict[tuple[str, str], dict[str, float]]) -> list[str]:
    """Every figure that the run at its row's point does not round to, and every figure it did not print."""
    found = []
    for row in rows:
        values = printed[(row["corner"], row["vddl"])]
        for name, (value, half) in row["figures"].items():
            if name not in values:
                found.append(f"{row['bias']}: the deck printed no {name}")
            elif abs(values[name] - value) > half * (1 + 1e-9):
                found.append(f"{row['bias']}: {name} is {values[name]:.4g} A, the report gives {value:.4g} A")
    return found


@pytest.fixture(scope="module")
def schematic_netlist(tmp_path_factory):
    return schematic_of("ls_wm_lh12", tmp_path_factory)


# the report against the deck

def test_every_figure_of_the_report_comes_from_the_deck(schematic_netlist, tmp_path):
    rows = study_table(REPORT.read_text())
    corners = {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}
    printed = {}
    for row in rows:
        assert row["corner"] in corners, f"{row['bias']}: {LIMITS.name} has no corner {row['corner']}"
        if row["temp"] is not None:
            assert corners[row["corner"]]["temp"] == row["temp"], f"{row['bias']}: the corner's temperature differs"
        point = (row["corner"], row["vddl"])
        if point not in printed:
            result = run(DECK, row["corner"], schematic_netlist, f"vddl={row['vddl']}", tmp_path=tmp_path,
                         BENCH_LIMITS=str(LIMITS))
            assert result.returncode == 0, result.stderr
            printed[point] = measures(result.stdout)
    assert differences(rows, printed) == []


# the comparison itself

TABLE = """\
| device and bias | l = 0.13 um | 0.40 um |
|---|---|---|
| lv NMOS, tt, 0.60 V | 18 uA | 0.69 uA |
| lv PMOS, ss, -40 C, 0.54 V | 0.95 uA | 8.3 nA |

Text after the table.
"""


def test_table_rows_and_rounding():
    rows = study_table(TABLE)
    assert [(row["corner"], row["temp"], row["vddl"]) for row in rows] == [("tt", None, "0.60"), ("ss", -40.0, "0.54")]
    assert rows[0]["figures"]["nmos_l013"] == pytest.approx((18e-6, 0.5e-6))
    assert rows[0]["figures"]["nmos_l040"] == pytest.approx((0.69e-6, 0.005e-6))
    assert rows[1]["figures"]["pmos_l040"] == pytest.approx((8.3e-9, 0.05e-9))


@pytest.mark.parametrize("value, agrees", [(18.49e-6, True), (18.51e-6, False), (17.51e-6, True), (17.49e-6, False)])
def test_a_figure_agrees_only_within_its_last_digit(value, agrees):
    rows = study_table(TABLE)[:1]
    printed = {("tt", "0.60"): {"nmos_l013": value, "nmos_l040": 0.69e-6}}
    assert (differences(rows, printed) == []) is agrees


def test_the_two_drawn_faults_are_caught():
    # a source reversed (25 uA to 8.3 nA) and a width halved (6.0 uA to 3.1 uA), at tt and VDDL 0.60 V
    rows = study_table("| device and bias | 0.40 um | 0.70 um |\n|---|---|---|\n"
                       "| lv NMOS, tt, 0.60 V | 33 uA | 25 uA |\n| lv PMOS, tt, 0.60 V | 6.0 uA | 4.0 uA |\n")
    good = {"nmos_l040": 33.1e-6, "nmos_l070": 25.0e-6, "pmos_l040": 6.03e-6, "pmos_l070": 3.97e-6}
    assert differences(rows, {("tt", "0.60"): good}) == []
    for name, value in (("nmos_l070", 8.3e-9), ("pmos_l040", 3.1e-6)):
        found = differences(rows, {("tt", "0.60"): {**good, name: value}})
        assert len(found) == 1 and name in found[0]


def test_a_figure_the_deck_did_not_print_is_a_difference():
    rows = study_table(TABLE)[:1]
    found = differences(rows, {("tt", "0.60"): {"nmos_l013": 18e-6}})
    assert found == ["lv NMOS, tt, 0.60 V: the deck printed no nmos_l040"]


@pytest.mark.parametrize("old, new, message", [
    ("| device and bias |", "| device |", "holds 0 study tables"),
    ("|---|---|---|\n", "", "no separator line"),
    ("18 uA", "18 mA", "not a current"),
    ("18 uA", "eighteen", "not a current"),
    ("| 0.95 uA | 8.3 nA |", "| 0.95 uA |", "has 1 figures for 2 lengths"),
    ("lv PMOS", "hv PMOS", "is not 'lv NMOS or lv PMOS"),
    ("-40 C", "cold", "not a temperature"),
    ("0.54 V", "0.54", "not a voltage"),
    ("0.40 um", "0.40", "not a length"),
    ("| lv NMOS, tt, 0.60 V | 18 uA | 0.69 uA |\n| lv PMOS, ss, -40 C, 0.54 V | 0.95 uA | 8.3 nA |\n", "", "no rows"),
    ("| lv NMOS, tt, 0.60 V | 18 uA | 0.69 uA |", "| lv NMOS, tt, 0.60 V | 18 uA | 0.69 uA", "not a table row"),
], ids=["missing", "no_separator", "unit", "word", "short_row", "device", "temperature", "voltage", "length",
        "empty", "open_row"])
def test_garbled_table_fails(old, new, message):
    assert old in TABLE
    with pytest.raises(TableError, match=message):
        study_table(TABLE.replace(old, new))


def test_two_tables_fail():
    with pytest.raises(TableError, match="holds 2 study tables"):
        study_table(TABLE + "\n" + TABLE)


def test_the_report_table_is_read():
    rows = study_table(REPORT.read_text())
    assert len(rows) == 6
    assert all(len(row["figures"]) == 4 for row in rows)

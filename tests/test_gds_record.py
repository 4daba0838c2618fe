"""The GDS of every cell and stack against the sha256 record, which this file renews when run as a script."""

import hashlib
import re
import tempfile
from pathlib import Path

import pytest

from saddle_shift import cells
from saddle_shift.structures.stack import STACKS

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "tests" / "cases" / "gds_sha256.txt"
HEADER = "# Written by PYTHONPATH=src .venv/bin/python tests/test_gds_record.py after a layout change that is meant"
LINE = re.compile(r"(\w+) ([0-9a-f]{64})")


class RecordError(ValueError):
    pass


def drawn(folder: Path) -> dict[str, str]:
    hashes = {}
    for module in list(cells.CELLS.values()) + list(STACKS.values()):
        path = cells.build(module, folder)
        hashes[module.NAME] = hashlib.sha256(path.read_bytes()).hexdigest()
    return hashes


def read_record(path: Path) -> dict[str, str]:
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path} ({error.strerror})") from None
    if not lines or lines[0] != HEADER:
        raise RecordError(f"{path}: the first line must be '{HEADER}'")
    record = {}
    for number, line in enumerate(lines[1:], start=2):
        match = LINE.fullmatch(line)
        if not match:
            raise RecordError(f"{path}:{number}: expected a cell name and its sha256, found '{line}'")
        name, digest = match.groups()
        if name in record:
            raise RecordError(f"{path}:{number}: {name} is recorded twice")
        record[name] = digest
    if not record:
        raise RecordError(f"{path} records no layout")
    return record


def differences(record: dict[str, str], hashes: dict[str, str]) -> list[str]:
    problems = []
    for name in sorted(set(record) | set(hashes)):
        if name not in hashes:
            problems.append(f"{name} is recorded but not drawn")
        elif name not in record:
            problems.append(f"{name} is drawn but not recorded")
        elif record[name] != hashes[name]:
            problems.append(f"{name}: drawn {hashes[name]}, recorded {record[name]}")
    return problems


def write_record(path: Path, hashes: dict[str, str]) -> None:
    lines = [HEADER] + [f"{name} {digest}" for name, digest in sorted(hashes.items())]
    Path(path).write_text("\n".join(lines) + "\n")


def test_every_layout_matches_the_record(tmp_path):
    assert differences(read_record(RECORD), drawn(tmp_path)) == []


def test_record_names_every_cell_and_stack():
    assert set(read_record(RECORD)) == set(cells.CELLS) | set(STACKS)


# comparison
ONE = "1" * 64
TWO = "2" * 64


def test_equal_hashes_pass():
    assert differences({"ls_wm_lh33": ONE}, {"ls_wm_lh33": ONE}) == []


@pytest.mark.parametrize("recorded, found", [(ONE, TWO), (TWO, ONE)])
def test_changed_layout_is_named(recorded, found):
    assert differences({"ls_wm_lh33": recorded, "ls_wm_lh12": ONE},
                       {"ls_wm_lh33": found, "ls_wm_lh12": ONE}) == [
        f"ls_wm_lh33: drawn {found}, recorded {recorded}"]


def test_layout_without_a_record_is_named():
    assert differences({"ls_wm_lh33": ONE}, {"ls_wm_lh33": ONE, "stack_lh33": TWO}) == [
        "stack_lh33 is drawn but not recorded"]


def test_record_without_a_layout_is_named():
    assert differences({"ls_wm_lh33": ONE, "stack_lh33": TWO}, {"ls_wm_lh33": ONE}) == [
        "stack_lh33 is recorded but not drawn"]


# reading the record
def test_written_record_reads_back(tmp_path):
    hashes = {"stack_lh33": TWO, "ls_wm_lh33": ONE}
    write_record(tmp_path / "record.txt", hashes)
    assert read_record(tmp_path / "record.txt") == hashes


BAD_RECORDS = {
    "empty file": "",
    "no header": f"ls_wm_lh33 {ONE}\n",
    "other header": f"# sha256 of the layouts\nls_wm_lh33 {ONE}\n",
    "header only": f"{HEADER}\n",
    "short digest": f"{HEADER}\nls_wm_lh33 {ONE[:-1]}\n",
    "digest not hex": f"{HEADER}\nls_wm_lh33 {'g' * 64}\n",
    "no name": f"{HEADER}\n{ONE}\n",
    "blank line": f"{HEADER}\nls_wm_lh33 {ONE}\n\n",
    "twice": f"{HEADER}\nls_wm_lh33 {ONE}\nls_wm_lh33 {TWO}\n",
}


@pytest.mark.parametrize("text", BAD_RECORDS.values(), ids=BAD_RECORDS.keys())
def test_garbled_record_fails(tmp_path, text):
    path = tmp_path / "record.txt"
    path.write_text(text)
    with pytest.raises(RecordError):
        read_record(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError, match="cannot read"):
        read_record(tmp_path / "absent.txt")


if __name__ == "__main__":
    with tempfile.TemporaryDirectory() as folder:
        write_record(RECORD, drawn(Path(folder)))
    print(RECORD)

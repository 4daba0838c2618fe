import dataclasses
import re
from pathlib import Path

import pytest

from saddle_shift import template
from saddle_shift.rules import sg13g2

ROOT = Path(__file__).resolve().parents[1]


def relaxed(monkeypatch, name, value):
    entry = dataclasses.replace(sg13g2.BY_NAME[name], value=value)
    monkeypatch.setitem(sg13g2.BY_NAME, name, entry)
    return template.compute()


def test_slice_height_and_nwell_margins():
    t = template.compute()
    assert t.height == pytest.approx(7.56)
    assert t.lv_nwell_bottom >= sg13g2.rule("NW.b1") / 2 - 1e-9
    assert t.height - t.hv_nwell_top >= sg13g2.rule("NW.b1") / 2 - 1e-9
    assert t.hv_nwell_bottom - t.lv_nwell_top == pytest.approx(sg13g2.rule("NW.b1"))
    assert t.tgo_top <= t.height - sg13g2.rule("TGO.e") / 2 + 1e-9


def test_rows_are_in_order():
    t = template.compute()
    edges = [t.lvn_bottom, t.lvn_top, t.lv_nwell_bottom, t.lvp_bottom, t.lvp_top, t.vddl_tap_bottom,
             t.vddl_tap_top, t.lv_nwell_top, t.hvn_bottom, t.hvn_top, t.hv_nwell_bottom, t.hvp_bottom,
             t.hvp_top, t.hv_nwell_top, t.height]
    assert edges == sorted(edges)


def test_relaxed_nw_b1_moves_the_band_edges(monkeypatch):
    nominal = template.compute()
    moved = relaxed(monkeypatch, "NW.b1", sg13g2.rule("NW.b1") - 0.2)
    assert moved.nwell_edge == pytest.approx(nominal.nwell_edge - 0.1)
    assert moved.hv_nwell_bottom - moved.lv_nwell_top == pytest.approx(sg13g2.rule("NW.b1"))
    assert moved.hv_nwell_bottom != pytest.approx(nominal.hv_nwell_bottom)
    assert moved.hvn_top - moved.hvn_bottom == pytest.approx(nominal.hvn_top - nominal.hvn_bottom - 0.2)


def test_template_that_does_not_fit_fails(monkeypatch):
    with pytest.raises(ValueError, match="does not fit"):
        relaxed(monkeypatch, "NW.c1", sg13g2.rule("NW.c1") + 0.5)


def test_specification_table_is_the_generated_one():
    text = (ROOT / "doc" / "specification.md").read_text()
    block = re.search(r"\| item \| value \(um\) \| set by \|\n(\|.*\|\n)+", text)
    assert block, "doc/specification.md has no template table"
    assert block.group(0) == template.markdown_table()

"""Facts of the kit's CoreSite and routing grid that the slice template is built on."""

from dataclasses import dataclass


@dataclass(frozen=True)
class Fact:
    name: str
    value: float
    file: str
    line: int
    text: str


STDCELL_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
TECH_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
DECK_JSON = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

FACTS = [
    Fact("grid", 0.005, DECK_JSON, 3, '"grid": 0.005'),
    Fact("site_height", 3.78, STDCELL_LEF, 30, "SIZE        0.48 BY 3.78"),
    Fact("metal2_pitch", 0.48, TECH_LEF, 116, "PITCH		0.48"),
    Fact("metal1_pitch", 0.42, TECH_LEF, 73, "PITCH		0.42"),
    Fact("metal3_pitch", 0.42, TECH_LEF, 158, "PITCH		0.42"),
    # the kit's rails run 0.22 um to each side of the cell edge (sg13g2_inv_1, pin VSS)
    Fact("rail_half_width", 0.22, STDCELL_LEF, 3853, "RECT 0 -0.22 1.44 0.22"),
]

BY_NAME = {fact.name: fact for fact in FACTS}


def fact(name: str) -> float:
    return BY_NAME[name].value

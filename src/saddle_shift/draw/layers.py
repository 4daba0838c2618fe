"""GDS layer numbers of the kit's layer map, each under the name that the kit's layer properties give it."""

LAYER_MAP = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
NWELL = (31, 0)
THICKGATEOX = (44, 0)
PR_BOUNDARY = (189, 4)

KIT_NAMES = {
    ACTIV: "Activ.drawing",
    GATPOLY: "GatPoly.drawing",
    CONT: "Cont.drawing",
    METAL1: "Metal1.drawing",
    METAL1_PIN: "Metal1.pin",
    METAL1_TEXT: "Metal1.text",
    METAL2: "Metal2.drawing",
    METAL2_PIN: "Metal2.pin",
    METAL2_TEXT: "Metal2.text",
    PSD: "pSD.drawing",
    VIA1: "Via1.drawing",
    VIA2: "Via2.drawing",
    METAL3: "Metal3.drawing",
    METAL3_PIN: "Metal3.pin",
    METAL3_TEXT: "Metal3.text",
    NWELL: "NWell.drawing",
    THICKGATEOX: "ThickGateOx.drawing",
    PR_BOUNDARY: "prBoundary.boundary",
}

PIN = {METAL1: METAL1_PIN, METAL2: METAL2_PIN, METAL3: METAL3_PIN}
TEXT = {METAL1: METAL1_TEXT, METAL2: METAL2_TEXT, METAL3: METAL3_TEXT}


def gds(layer: tuple[int, int]) -> str:
    """The layer as a GDS number pair (189/4), for messages."""
    return f"{layer[0]}/{layer[1]}"

"""Ports and devices of a cell, as the layout draws them and the schematic states them."""

from dataclasses import dataclass


@dataclass(frozen=True)
class Port:
    name: str
    role: str


# every slice has these ports, in this order, in every view
PORTS = (Port("A", "input"), Port("Y", "output"), Port("VDDL", "power"), Port("VDDH", "power"),
         Port("VSS", "ground"))
PORT_NAMES = tuple(port.name for port in PORTS)
SIGNALS = tuple(port.name for port in PORTS if port.role in ("input", "output"))
SUPPLIES = ("VDDL", "VDDH")

# the kit's device models
MODELS = {
    "lv_nmos": "sg13_lv_nmos",
    "lv_pmos": "sg13_lv_pmos",
    "hv_nmos": "sg13_hv_nmos",
    "hv_pmos": "sg13_hv_pmos",
}


@dataclass(frozen=True)
class Device:
    kind: str
    width: float
    length: float
    fingers: int = 1

    def __post_init__(self):
        if self.kind not in MODELS:
            raise ValueError(f"unknown device kind {self.kind}; the kinds are {', '.join(MODELS)}")

    @property
    def model(self) -> str:
        return MODELS[self.kind]

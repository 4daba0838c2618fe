"""Devices of a cell as the layout draws them and the schematic states them."""

from dataclasses import dataclass

from saddle_shift.draw.devices import MODELS


@dataclass(frozen=True)
class Port:
    name: str
    role: str


# every slice has these ports, in this order, in every view
PORTS = (Port("A", "input"), Port("Y", "output"), Port("VDDL", "power"), Port("VDDH", "power"),
         Port("VSS", "ground"))
PORT_NAMES = tuple(port.name for port in PORTS)


@dataclass(frozen=True)
class Device:
    kind: str
    width: float
    length: float
    fingers: int = 1

    @property
    def model(self) -> str:
        return MODELS[self.kind]

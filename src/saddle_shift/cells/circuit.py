"""Devices of a cell as the layout draws them and the schematic states them."""

from dataclasses import dataclass

from saddle_shift.draw.devices import MODELS


@dataclass(frozen=True)
class Device:
    kind: str
    width: float
    length: float
    fingers: int = 1

    @property
    def model(self) -> str:
        return MODELS[self.kind][0]

"""A gdstk cell with rectangles on the 5 nm grid."""

import gdstk

from saddle_shift.draw import layers
from saddle_shift.template import GRID


def on_grid(value: float) -> float:
    return round(round(value / GRID) * GRID, 3)


class Canvas:
    def __init__(self, name: str):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((on_grid(x0), on_grid(x1)))
        y0, y1 = sorted((on_grid(y0), on_grid(y1)))
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            raise ValueError(f"empty rectangle on {layer}: ({x0}, {y0}) to ({x1}, {y1})")
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def pin(self, net, layer, x0, y0, x1, y1):
        """Metal with its pin shape and a label at its centre."""
        self.rect(layer, x0, y0, x1, y1)
        self.rect(layers.PIN[layer], x0, y0, x1, y1)
        text = layers.TEXT[layer]
        self.cell.add(gdstk.Label(net, (on_grid((x0 + x1) / 2), on_grid((y0 + y1) / 2)),
                                  layer=text[0], texttype=text[1]))

    def write(self, path):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.cell)
        library.write_gds(str(path))

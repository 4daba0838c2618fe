"""A gdstk cell with rectangles on the kit's grid."""

from datetime import datetime

import gdstk

from saddle_shift.draw import layers
from saddle_shift.grid import snap

# GDS records carry a write time; a fixed one makes a rebuild byte-identical
TIMESTAMP = datetime(1970, 1, 1)


class Canvas:
    def __init__(self, name: str):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            raise ValueError(f"empty rectangle on {layer}: ({x0}, {y0}) to ({x1}, {y1})")
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def pin(self, net, layer, x0, y0, x1, y1):
        """Metal with its pin shape and a label at its centre."""
        self.rect(layer, x0, y0, x1, y1)
        self.rect(layers.PIN[layer], x0, y0, x1, y1)
        text = layers.TEXT[layer]
        self.cell.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                                  layer=text[0], texttype=text[1]))

    def write(self, path):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.cell, *self.cell.dependencies(True))
        library.write_gds(str(path), timestamp=TIMESTAMP)

"""Stack arrays: every slice of a family two high on the shared VSS rail, in each vertical orientation.

Each column holds one slice in four rows, from the bottom: unflipped, unflipped, mirrored about
the horizontal axis, unflipped. So each slice meets itself across a rail in the three ways that
rows can meet, the VDDH NWell under the VDDL NWell, two VDDH NWells face to face, and two VDDL
NWells face to face. The columns abut left to right, and three Metal2 lines at the right join
every row's VSS rails, VDDL track and VDDH strap, as the block above would. The netlist is written
from this description, never from the layout.
"""

from dataclasses import dataclass

import gdstk

from saddle_shift import cells
from saddle_shift.cells.circuit import PORTS as SLICE_PORTS
from saddle_shift.cells.circuit import SIGNALS, Port
from saddle_shift.draw import layers
from saddle_shift.draw.canvas import Canvas
from saddle_shift.draw.devices import via1, via2
from saddle_shift.draw.slice import metal1
from saddle_shift.grid import snap
from saddle_shift.rules.sg13g2 import rule
from saddle_shift.template import TEMPLATE

# row orientations from the bottom; True is mirrored about the horizontal axis
ROWS = (False, False, True, False)

# the joiners' tracks, counted in Metal2 pitches right of the last column
JOINERS = {"VSS": 1, "VDDL": 2, "VDDH": 3}


@dataclass(frozen=True)
class Instance:
    number: int
    cell: str
    column: int
    row: int
    mirrored: bool

    @property
    def name(self) -> str:
        return f"X{self.number}"


class Stack:
    def __init__(self, family: str):
        self.FAMILY = family
        self.NAME = f"stack_{family}"
        self.slices = [module for module in cells.CELLS.values() if module.FAMILY == family]
        if not self.slices:
            raise ValueError(f"{self.NAME}: family {family} has no slices")

    # description
    def instances(self) -> list[Instance]:
        """Every slice in every row, column by column from the left, in port order."""
        return [Instance(column * len(ROWS) + row, module.NAME, column, row, mirrored)
                for column, module in enumerate(self.slices) for row, mirrored in enumerate(ROWS)]

    @property
    def PORTS(self) -> tuple[Port, ...]:
        signals = []
        for instance in self.instances():
            signals += [Port(f"{port.name}_{instance.number}", port.role)
                        for port in SLICE_PORTS if port.name in SIGNALS]
        supplies = [port for port in SLICE_PORTS if port.name not in SIGNALS]
        return tuple(signals + supplies)

    def netlist(self) -> str:
        names = [port.name for port in self.PORTS]
        orientations = ", ".join("mirrored" if mirrored else "unflipped" for mirrored in ROWS)
        lines = [f"* {self.NAME}: written by saddle-shift structures.stack from the stack's description",
                 f"* rows from the bottom: {orientations}"]
        lines.append(f".subckt {self.NAME} {' '.join(names)}")
        for instance in self.instances():
            nets = [f"{port.name}_{instance.number}" if port.name in SIGNALS else port.name for port in SLICE_PORTS]
            lines.append(f"{instance.name} {' '.join(nets)} {instance.cell}")
        lines += [".ends", ""]
        return "\n".join(lines)

    # layout
    def draw(self):
        """Return the stack as a Canvas, with the slices as references, and its width."""
        drawn = {module.NAME: module.draw() for module in self.slices}
        widths = [drawn[module.NAME][1] for module in self.slices]
        lefts = [snap(sum(widths[:column])) for column in range(len(widths))]
        canvas = Canvas(self.NAME)
        columns_width = snap(sum(widths))
        pitch = TEMPLATE.pitch

        for instance in self.instances():
            slice_canvas, _ = drawn[instance.cell]
            x = lefts[instance.column]
            y = (instance.row + 1) * TEMPLATE.height if instance.mirrored else instance.row * TEMPLATE.height
            canvas.cell.add(gdstk.Reference(slice_canvas.cell, (x, y), x_reflection=instance.mirrored))
            for name, layer, box in signal_pins(slice_canvas.cell):
                x0, y0, x1, y1 = box
                if instance.mirrored:
                    y0, y1 = y - y1, y - y0
                else:
                    y0, y1 = y + y0, y + y1
                canvas.pin(f"{name}_{instance.number}", layer, x + x0, y0, x + x1, y1)

        # joiners
        height = len(ROWS) * TEMPLATE.height
        right = columns_width + (max(JOINERS.values()) + 1) * pitch
        joiner_x = {net: snap(columns_width + track * pitch) for net, track in JOINERS.items()}
        for row, mirrored in enumerate(ROWS):
            base = row * TEMPLATE.height

            def level(y):
                return snap(base + TEMPLATE.height - y) if mirrored else snap(base + y)

            track_y = level((TEMPLATE.vddl_track_bottom + TEMPLATE.vddl_track_top) / 2)
            strap_y = level((TEMPLATE.strap_bottom + TEMPLATE.strap_top) / 2)
            metal1(canvas, columns_width, track_y, joiner_x["VDDL"], track_y,
                   width=TEMPLATE.vddl_track_top - TEMPLATE.vddl_track_bottom)
            via1(canvas, joiner_x["VDDL"], track_y)
            canvas.rect(layers.METAL3, columns_width, strap_y - (TEMPLATE.strap_top - TEMPLATE.strap_bottom) / 2,
                        joiner_x["VDDH"], strap_y + (TEMPLATE.strap_top - TEMPLATE.strap_bottom) / 2)
            via2(canvas, joiner_x["VDDH"], strap_y)
        for row in range(len(ROWS) + 1):
            y = row * TEMPLATE.height
            metal1(canvas, columns_width, y, joiner_x["VSS"], y, width=2 * TEMPLATE.rail_half)
            via1(canvas, joiner_x["VSS"], y)
        for net, x in joiner_x.items():
            canvas.pin(net, layers.METAL2, x - rule("Mn.a") / 2, 0, x + rule("Mn.a") / 2, height)
        canvas.rect(layers.PR_BOUNDARY, 0, 0, right, height)
        return canvas, right


def signal_pins(cell: gdstk.Cell) -> list[tuple[str, tuple, tuple]]:
    """(port, drawing layer, box) of every signal pin of a slice, from its labels and pin shapes."""
    signals = set(SIGNALS)
    found = []
    for drawing, pin in layers.PIN.items():
        text = layers.TEXT[drawing]
        boxes = [polygon.bounding_box() for polygon in cell.polygons
                 if (polygon.layer, polygon.datatype) == pin]
        for label in cell.labels:
            if (label.layer, label.texttype) != text or label.text not in signals:
                continue
            x, y = label.origin
            hits = [box for box in boxes if box[0][0] <= x <= box[1][0] and box[0][1] <= y <= box[1][1]]
            if len(hits) != 1:
                raise ValueError(f"{cell.name}: label {label.text} sits on {len(hits)} pin shapes")
            (x0, y0), (x1, y1) = hits[0]
            found.append((label.text, drawing, (x0, y0, x1, y1)))
    if sorted(name for name, _, _ in found) != sorted(signals):
        raise ValueError(f"{cell.name}: signal pins {sorted(name for name, _, _ in found)}, expected {sorted(signals)}")
    return sorted(found)


STACKS = {stack.NAME: stack for stack in (Stack(family) for family in cells.FAMILIES)}

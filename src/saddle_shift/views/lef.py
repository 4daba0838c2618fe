"""LEF macro of a slice, read back from its GDS.

We take the size from the prBoundary box, and each port from the pin-layer shapes that
carry its label on the matching text layer. Every other Metal1, Metal2 and Metal3 area
goes into OBS, so the router sees the whole slice. A pin holds the whole drawn shape
under its pin-layer shape, and every shape is written as rectangles no narrower than its
layer's minimum width, in a fixed order, so the same GDS gives the same bytes.
"""

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import numpy as np

from saddle_shift.cells import circuit
from saddle_shift.draw import layers
from saddle_shift.grid import TOLERANCE
from saddle_shift.kit import SetupError
from saddle_shift.rules.sg13g2 import rule

DBU = 0.001


@dataclass(frozen=True)
class Metal:
    name: str
    drawing: tuple[int, int]
    pin: tuple[int, int]
    text: tuple[int, int]
    minimum: int


METALS = tuple(
    Metal(name, drawing, layers.PIN[drawing], layers.TEXT[drawing], round(rule(width) / DBU))
    for name, drawing, width in (("Metal1", layers.METAL1, "M1.a"), ("Metal2", layers.METAL2, "Mn.a"),
                                 ("Metal3", layers.METAL3, "Mn.a"))
)

BOUNDARY = layers.PR_BOUNDARY
BOUNDARY_NAME = f"{layers.KIT_NAMES[BOUNDARY]} ({layers.gds(BOUNDARY)})"


@dataclass(frozen=True)
class Port:
    name: str
    direction: str
    use: str


# LEF direction and use of each port role
ROLES = {"input": ("INPUT", "SIGNAL"), "output": ("OUTPUT", "SIGNAL"),
         "power": ("INOUT", "POWER"), "ground": ("INOUT", "GROUND")}


def lef_ports(ports) -> tuple[Port, ...]:
    return tuple(Port(port.name, *ROLES[port.role]) for port in ports)


PORTS = lef_ports(circuit.PORTS)


def microns(value: int) -> str:
    sign = "-" if value < 0 else ""
    whole, fraction = divmod(abs(value), 1000)
    if fraction == 0:
        return f"{sign}{whole}"
    return f"{sign}{whole}.{fraction:03d}".rstrip("0")


def point_text(point: db.Point) -> str:
    return f"({microns(point.x)}, {microns(point.y)})"


# reading the layout
def load(gds_path: Path, cell_name: str) -> tuple[db.Layout, db.Cell]:
    if not gds_path.is_file():
        raise SetupError(f"GDS {gds_path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "unknown reason"
        raise SetupError(f"GDS {gds_path} cannot be read ({reason})") from None
    if abs(layout.dbu - DBU) > TOLERANCE:
        raise SetupError(f"GDS {gds_path} has a database unit of {layout.dbu} um, the LEF needs 0.001 um")
    cell = layout.cell(cell_name)
    if cell is None:
        raise SetupError(f"GDS {gds_path} holds no cell {cell_name}")
    return layout, cell


def region(layout: db.Layout, cell: db.Cell, layer: tuple[int, int]) -> db.Region:
    index = layout.find_layer(db.LayerInfo(*layer))
    if index is None:
        return db.Region()
    # Insert rather than construct from the iterator, because a constructed Region reads
    # the layout lazily and comes back empty once the layout is gone.
    shapes = db.Region()
    shapes.insert(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def labels(layout: db.Layout, cell: db.Cell, layer: tuple[int, int]) -> list[db.Text]:
    index = layout.find_layer(db.LayerInfo(*layer))
    if index is None:
        return []
    found = list(db.Texts(cell.begin_shapes_rec(index)).each())
    return sorted(found, key=lambda text: (text.string, text.position().x, text.position().y))


def boundary_box(layout: db.Layout, cell: db.Cell, cell_name: str) -> db.Box:
    shapes = region(layout, cell, BOUNDARY)
    if shapes.is_empty():
        raise SetupError(f"cell {cell_name} has no {BOUNDARY_NAME} shape")
    if not shapes.is_box():
        raise SetupError(f"{BOUNDARY_NAME} of cell {cell_name} is not a single rectangle")
    box = shapes.bbox()
    if box.left != 0 or box.bottom != 0:
        corner = point_text(box.p1)
        raise SetupError(f"{BOUNDARY_NAME} of cell {cell_name} starts at {corner}, not at the origin")
    return box


# pins and obstructions
def pin_regions(layout: db.Layout, cell: db.Cell, cell_name: str,
                ports: tuple[Port, ...] = PORTS) -> dict[tuple[str, str], db.Region]:
    """Map (port, metal) to the merged pin-layer shapes under the port's labels."""
    port_names = {port.name for port in ports}
    found: dict[tuple[str, str], db.Region] = {}
    unlabeled: list[str] = []
    for metal in METALS:
        pins = region(layout, cell, metal.pin)
        drawing = region(layout, cell, metal.drawing)
        bare = pins - drawing
        if not bare.is_empty():
            corner = point_text(bare.bbox().p1)
            raise SetupError(f"{metal.name} pin shape at {corner} in {cell_name} has no {metal.name} drawing under it")

        owners: dict[int, str] = {}
        polygons = list(pins.each())
        for text in labels(layout, cell, metal.text):
            if text.string not in port_names:
                continue
            position = text.position()
            hits = [number for number, polygon in enumerate(polygons) if polygon.inside(position)]
            if not hits:
                where = point_text(position)
                raise SetupError(f"label {text.string} at {where} in {cell_name} sits on no {metal.name} pin shape")
            for number in hits:
                owner = owners.setdefault(number, text.string)
                if owner != text.string:
                    raise SetupError(
                        f"labels {owner} and {text.string} in {cell_name} sit on one {metal.name} pin shape"
                    )

        for number, polygon in enumerate(polygons):
            if number in owners:
                found.setdefault((owners[number], metal.name), db.Region()).insert(polygon)
            else:
                unlabeled.append(f"{metal.name} pin shape at {point_text(polygon.bbox().p1)}")

    # missing ports before stray pin shapes
    for port in ports:
        if not any(name == port.name for name, _ in found):
            raise SetupError(f"cell {cell_name} has no label {port.name} on a Metal1, Metal2 or Metal3 pin shape")
    if unlabeled:
        raise SetupError(f"{unlabeled[0]} in {cell_name} carries no port label")
    return found


def obstructions(layout: db.Layout, cell: db.Cell, cell_name: str,
                 pins: dict[tuple[str, str], db.Region]) -> dict[str, db.Region]:
    """Map each metal to its drawing outside the pins, once each pin holds the whole drawn shapes under it.

    A pin-layer shape often covers only part of its wire or via landing, and an obstruction
    cut around it would leave strips narrower than the metal rule. The rest of such a shape
    is on the pin's own net, so the pin takes it.
    """
    found: dict[str, db.Region] = {}
    for metal in METALS:
        drawing = region(layout, cell, metal.drawing).merged()
        ports = sorted(port for port, name in pins if name == metal.name)
        for port in ports:
            pins[(port, metal.name)] = drawing.interacting(pins[(port, metal.name)])

        # one drawn shape under the pins of two ports shorts them
        for index, first in enumerate(ports):
            for second in ports[index + 1:]:
                shared = pins[(first, metal.name)] & pins[(second, metal.name)]
                if not shared.is_empty():
                    raise SetupError(f"{metal.name} of {cell_name} at {point_text(shared.bbox().p1)} joins "
                                     f"the pins of {first} and {second}")

        rest = drawing.dup()
        for port in ports:
            rest -= pins[(port, metal.name)]
        if not rest.is_empty():
            found[metal.name] = rest
    return found


# rectangles no narrower than the metal rule
def grid(polygon: db.Polygon) -> tuple[list[int], list[int], np.ndarray]:
    """The polygon's own x and y coordinates, and which cells between them lie inside it."""
    boxes = [piece.bbox() for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids)]
    xs = sorted({x for box in boxes for x in (box.left, box.right)})
    ys = sorted({y for box in boxes for y in (box.bottom, box.top)})
    inside = np.zeros((len(xs) - 1, len(ys) - 1), dtype=bool)
    for box in boxes:
        inside[xs.index(box.left):xs.index(box.right), ys.index(box.bottom):ys.index(box.top)] = True
    return xs, ys, inside


def runs(flags: np.ndarray) -> list[tuple[int, int]]:
    padded = np.concatenate(([False], flags, [False]))
    changes = np.flatnonzero(padded[1:] != padded[:-1])
    return list(zip(changes[0::2].tolist(), changes[1::2].tolist()))


def wide_rectangles(xs, ys, inside, minimum: int) -> list[tuple[int, int, int, int]]:
    """Cell ranges of every rectangle inside the polygon that cannot grow and is at least minimum both ways."""
    found = []
    columns = inside.shape[0]
    for left in range(columns):
        run = np.ones(inside.shape[1], dtype=bool)
        for right in range(left + 1, columns + 1):
            run &= inside[right - 1]
            if not run.any():
                break
            if xs[right] - xs[left] < minimum:
                continue
            for bottom, top in runs(run):
                if ys[top] - ys[bottom] < minimum:
                    continue
                if left > 0 and inside[left - 1, bottom:top].all():
                    continue
                if right < columns and inside[right, bottom:top].all():
                    continue
                found.append((left, bottom, right, top))
    return found


def cover(polygon: db.Polygon, minimum: int, where: str) -> list[db.Box]:
    """Rectangles at least minimum wide both ways whose union is the polygon.

    We keep the slabs of a horizontal cut that are wide enough and cover the thin ones with
    the largest rectangles that fit, which may overlap the slabs beside them.
    """
    xs, ys, inside = grid(polygon)
    found = []
    needed = np.zeros_like(inside)
    for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
        box = piece.bbox()
        if min(box.width(), box.height()) >= minimum:
            found.append(box)
        else:
            needed[xs.index(box.left):xs.index(box.right), ys.index(box.bottom):ys.index(box.top)] = True

    areas = np.outer(np.diff(xs), np.diff(ys))
    candidates = wide_rectangles(xs, ys, inside, minimum)
    while needed.any():
        gains = [int(areas[left:right, bottom:top][needed[left:right, bottom:top]].sum())
                 for left, bottom, right, top in candidates]
        best = max(range(len(candidates)), key=lambda index: gains[index], default=None)
        if best is None or gains[best] == 0:
            column, row = (int(index[0]) for index in np.nonzero(needed))
            corner = point_text(db.Point(xs[column], ys[row]))
            raise SetupError(f"{where} at {corner} is narrower than {microns(minimum)} um")
        left, bottom, right, top = candidates[best]
        needed[left:right, bottom:top] = False
        found.append(db.Box(xs[left], ys[bottom], xs[right], ys[top]))
    return found


def geometry_lines(shapes: db.Region, minimum: int, where: str, indent: str) -> list[str]:
    # A slanted polygon is written whole as a POLYGON, since rectangles cannot hold it.
    rectangles = []
    polygons = []
    for polygon in shapes.merged().each():
        if polygon.is_rectilinear():
            rectangles += [(box.bottom, box.left, box.top, box.right) for box in cover(polygon, minimum, where)]
        elif polygon.holes():
            raise SetupError(f"{where} at {point_text(polygon.bbox().p1)} is slanted and has a hole")
        else:
            polygons.append(tuple((point.x, point.y) for point in polygon.each_point_hull()))

    lines = []
    for bottom, left, top, right in sorted(set(rectangles)):
        lines.append(f"{indent}RECT {microns(left)} {microns(bottom)} {microns(right)} {microns(top)} ;")
    for points in sorted(set(polygons)):
        coordinates = " ".join(f"{microns(x)} {microns(y)}" for x, y in points)
        lines.append(f"{indent}POLYGON {coordinates} ;")
    return lines


# writing
def write_lef(gds_path: Path, cell: str, lef_path: Path, ports=None) -> None:
    """Write the macro of cell; ports are circuit.Port entries, by default a slice's."""
    gds_path = Path(gds_path)
    ports = PORTS if ports is None else lef_ports(ports)
    layout, top = load(gds_path, cell)
    box = boundary_box(layout, top, cell)
    pins = pin_regions(layout, top, cell, ports)
    blocked = obstructions(layout, top, cell, pins)

    lines = [
        f"# generated by saddle-shift views.lef from {gds_path.name}",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell}",
        "  CLASS BLOCK ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell} 0 0 ;",
        f"  SIZE {microns(box.width())} BY {microns(box.height())} ;",
        "  SYMMETRY X Y ;",
    ]

    for port in ports:
        lines += [
            f"  PIN {port.name}",
            f"    DIRECTION {port.direction} ;",
            f"    USE {port.use} ;",
            "    PORT",
        ]
        for metal in METALS:
            shapes = pins.get((port.name, metal.name))
            if shapes is None:
                continue
            lines.append(f"      LAYER {metal.name} ;")
            lines += geometry_lines(shapes, metal.minimum, f"{metal.name} of pin {port.name} in {cell}", "        ")
        lines += ["    END", f"  END {port.name}"]

    if blocked:
        lines.append("  OBS")
        for metal in METALS:
            if metal.name in blocked:
                lines.append(f"    LAYER {metal.name} ;")
                lines += geometry_lines(blocked[metal.name], metal.minimum, f"{metal.name} obstruction in {cell}",
                                        "      ")
        lines.append("  END")

    lines += [f"END {cell}", "", "END LIBRARY", ""]
    Path(lef_path).write_text("\n".join(lines), encoding="ascii", newline="\n")

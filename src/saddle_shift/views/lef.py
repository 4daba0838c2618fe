"""LEF macro of a slice, read back from its GDS.

We take the size from the prBoundary box, and each port from the pin-layer shapes that
carry its label on the matching text layer. Every other Metal1, Metal2 and Metal3 area
goes into OBS, so the router sees the whole slice. Shapes are merged with a klayout.db
Region and written as rectangles in a fixed order, so the same GDS gives the same bytes.
"""

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from saddle_shift.cells import circuit
from saddle_shift.draw import layers
from saddle_shift.grid import TOLERANCE
from saddle_shift.kit import SetupError

DBU = 0.001


@dataclass(frozen=True)
class Metal:
    name: str
    drawing: tuple[int, int]
    pin: tuple[int, int]
    text: tuple[int, int]


METALS = tuple(
    Metal(name, drawing, layers.PIN[drawing], layers.TEXT[drawing])
    for name, drawing in (("Metal1", layers.METAL1), ("Metal2", layers.METAL2), ("Metal3", layers.METAL3))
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


def obstructions(layout: db.Layout, cell: db.Cell, pins: dict[tuple[str, str], db.Region]) -> dict[str, db.Region]:
    found: dict[str, db.Region] = {}
    for metal in METALS:
        covered = db.Region()
        for (_, name), shapes in pins.items():
            if name == metal.name:
                covered += shapes
        rest = region(layout, cell, metal.drawing) - covered
        if not rest.is_empty():
            found[metal.name] = rest
    return found


def geometry_lines(shapes: db.Region, indent: str) -> list[str]:
    # Slab decomposition turns every Manhattan polygon into rectangles; only a slanted
    # edge leaves a trapezoid, which is written as a POLYGON.
    pieces = shapes.merged()
    rectangles = []
    polygons = []
    for polygon in pieces.each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if piece.is_box():
                box = piece.bbox()
                rectangles.append((box.bottom, box.left, box.top, box.right))
            else:
                polygons.append(tuple((point.x, point.y) for point in piece.each_point()))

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
    blocked = obstructions(layout, top, pins)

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
            lines += geometry_lines(shapes, "        ")
        lines += ["    END", f"  END {port.name}"]

    if blocked:
        lines.append("  OBS")
        for metal in METALS:
            if metal.name in blocked:
                lines.append(f"    LAYER {metal.name} ;")
                lines += geometry_lines(blocked[metal.name], "      ")
        lines.append("  END")

    lines += [f"END {cell}", "", "END LIBRARY", ""]
    Path(lef_path).write_text("\n".join(lines), encoding="ascii", newline="\n")

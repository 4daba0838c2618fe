"""The cells that saddle-shift draws, and the contract that every cell module keeps.

A cell module gives its cell's NAME, its FAMILY, its PORTS in the order of every view,
the supply DOMAINS of its signal ports, the INPUT_STAGE supply of the stage that A drives,
its DEVICES, and a draw() that returns the slice as a Canvas with its width. Everything
else, such as writing the GDS, is shared here, so a new cell module holds only its circuit
and its placement.

An isolating shifter also gives ISOLATION, the supply whose loss clamps Y to 0 (VDDH for
iso_lo33). It must be the supply of A's domain and not that of Y. A module without
ISOLATION is a plain level shifter.

INPUT_STAGE is the supply of A's own domain in the up shifters, and VDDL in ls_hl33 and
iso_lo33, whose A swings to VDDH and drives a thick-oxide stage on VDDL. A's Liberty input
levels are shares of INPUT_STAGE.
"""

from pathlib import Path

from saddle_shift.cells import circuit, iso_lo33, ls_dcvs_lh33, ls_hl33, ls_wm_lh12, ls_wm_lh33
from saddle_shift.kit import SetupError

CONTRACT = ("NAME", "FAMILY", "PORTS", "DOMAINS", "INPUT_STAGE", "DEVICES", "draw")
FAMILIES = ("lh12", "lh33")


def check_contract(module) -> None:
    name = getattr(module, "NAME", getattr(module, "__name__", "cell module"))
    missing = [item for item in CONTRACT if not hasattr(module, item)]
    if missing:
        raise ValueError(f"{name} lacks {', '.join(missing)}")
    if module.FAMILY not in FAMILIES:
        raise ValueError(f"{name}: family {module.FAMILY} is none of {', '.join(FAMILIES)}")
    if tuple(module.PORTS) != circuit.PORT_NAMES:
        raise ValueError(f"{name}: ports {' '.join(module.PORTS)}, expected {' '.join(circuit.PORT_NAMES)}")
    if set(module.DOMAINS) != set(circuit.SIGNALS):
        raise ValueError(f"{name}: DOMAINS must name the domain of {' and '.join(circuit.SIGNALS)}")
    for port, domain in module.DOMAINS.items():
        if domain not in circuit.SUPPLIES:
            raise ValueError(f"{name}: {port} is in domain {domain}, none of {', '.join(circuit.SUPPLIES)}")
    if module.INPUT_STAGE not in circuit.SUPPLIES:
        raise ValueError(f"{name}: INPUT_STAGE {module.INPUT_STAGE} is none of {', '.join(circuit.SUPPLIES)}")
    if not module.DEVICES or not all(isinstance(device, circuit.Device) for device in module.DEVICES.values()):
        raise ValueError(f"{name}: DEVICES must map every device name to a Device")
    if not callable(module.draw):
        raise ValueError(f"{name}: draw is not callable")

    # optional isolation supply
    isolation = getattr(module, "ISOLATION", None)
    if isolation is None:
        return
    if isolation not in circuit.SUPPLIES:
        raise ValueError(f"{name}: ISOLATION {isolation} is none of {', '.join(circuit.SUPPLIES)}")
    if isolation != module.DOMAINS["A"]:
        raise ValueError(f"{name}: ISOLATION {isolation} is not {module.DOMAINS['A']}, the supply of A")
    if isolation == module.DOMAINS["Y"]:
        raise ValueError(f"{name}: ISOLATION {isolation} is also the supply of Y")


def register(*modules) -> dict:
    for module in modules:
        check_contract(module)
    return {module.NAME: module for module in modules}


CELLS = register(ls_wm_lh12, ls_wm_lh33, ls_dcvs_lh33, ls_hl33, iso_lo33)


def cell(name: str):
    if name not in CELLS:
        raise SetupError(f"unknown cell {name}; the cells are {', '.join(sorted(CELLS))}")
    return CELLS[name]


def selected(names: list[str]) -> list:
    return [cell(name) for name in names] if names else list(CELLS.values())


def build(module, out_dir) -> Path:
    """Draw the module's layout (a slice or a stack array) and write out_dir/NAME.gds."""
    canvas, _ = module.draw()
    path = Path(out_dir) / f"{module.NAME}.gds"
    canvas.write(path)
    return path

"""Supply domains of a cell's signal ports, checked against its schematic netlist.

DOMAINS states which supply A swings to and which supply drives Y, and the Liberty, LEF and benches
all follow it, so we read the xschem SPICE netlist and ask whether the circuit agrees. An input on VDDL
must gate a thin-oxide PMOS whose source is VDDL (the input inverter) and no PMOS on VDDH, which it
could never turn off. An lh33 input on VDDH swings to 3.3 V, so it may gate only thick-oxide devices.
Every PMOS that A gates must have its source on INPUT_STAGE, the supply whose shares the Liberty
gives as A's input levels. Y must be the drain of a PMOS whose source is the supply of Y's domain.
"""

from pathlib import Path

from saddle_shift.kit import SetupError
from saddle_shift.views.schematic import subcircuit

# oxide and polarity of the kit's MOS models
MODELS = {
    "sg13_lv_nmos": ("thin", "nmos"),
    "sg13_lv_pmos": ("thin", "pmos"),
    "sg13_hv_nmos": ("thick", "nmos"),
    "sg13_hv_pmos": ("thick", "pmos"),
}

# families whose VDDH is above what a thin-oxide gate may see
THICK_VDDH = ("lh33",)


class DomainError(SetupError):
    """A cell whose recorded domains disagree with its schematic netlist."""


def _kinds(name: str, devices: dict) -> dict:
    kinds = {}
    for device, view in devices.items():
        if view["model"] not in MODELS:
            raise DomainError(f"{name}: {device} is a {view['model']}, which the domain check cannot judge")
        kinds[device] = MODELS[view["model"]]
    return kinds


def _input_problems(module, devices: dict, kinds: dict) -> list[str]:
    name, domain = module.NAME, module.DOMAINS["A"]
    gated = {device: view for device, view in devices.items() if view["nets"][1] == "A"}
    if not gated:
        return [f"{name}: A gates no device in the schematic"]

    problems = []
    if domain == "VDDL":
        inverters = [device for device, view in gated.items()
                     if kinds[device] == ("thin", "pmos") and view["nets"][2] == "VDDL"]
        if not inverters:
            problems.append(f"{name}: A is on VDDL, but no thin-oxide PMOS with its source on VDDL has A on its gate")
        for device, view in gated.items():
            if kinds[device][1] == "pmos" and "VDDH" in (view["nets"][0], view["nets"][2]):
                problems.append(f"{name}: A is on VDDL, but it gates {device}, a PMOS on VDDH")
    elif module.FAMILY in THICK_VDDH:
        thin = [device for device in gated if kinds[device][0] == "thin"]
        if thin:
            problems.append(f"{name}: A is on VDDH, which swings to 3.3 V in {module.FAMILY}, "
                            f"but it gates the thin-oxide {' and '.join(thin)}")
    else:
        problems.append(f"{name}: the domain check has no rule for an input on VDDH in {module.FAMILY}")
    for device, view in gated.items():
        if kinds[device][1] == "pmos" and view["nets"][2] != module.INPUT_STAGE:
            problems.append(f"{name}: A's stage is on {module.INPUT_STAGE}, but A gates {device}, "
                            f"a PMOS with its source on {view['nets'][2]}")
    return problems


def _output_problems(module, devices: dict, kinds: dict) -> list[str]:
    name, supply = module.NAME, module.DOMAINS["Y"]
    pull_ups = {device: view for device, view in devices.items()
                if kinds[device][1] == "pmos" and view["nets"][0] == "Y"}
    if not pull_ups:
        return [f"{name}: no PMOS has its drain on Y in the schematic"]
    return [f"{name}: Y is on {supply}, but its pull-up {device} has its source on {view['nets'][2]}"
            for device, view in pull_ups.items() if view["nets"][2] != supply]


def problems(module, path: Path) -> list[str]:
    """Every disagreement between the module's DOMAINS and the SPICE netlist at path, one line each."""
    devices = subcircuit(path, module.NAME)["devices"]
    kinds = _kinds(module.NAME, devices)
    return _input_problems(module, devices, kinds) + _output_problems(module, devices, kinds)


def check(module, path: Path) -> None:
    found = problems(module, path)
    if found:
        raise DomainError("; ".join(found))


def checked(module, written: dict) -> dict:
    """The netlists that views.schematic.netlist wrote, once their domains hold; else they are removed."""
    try:
        check(module, written["spice"])
    except SetupError:
        for path in written.values():
            Path(path).unlink(missing_ok=True)
        raise
    return written

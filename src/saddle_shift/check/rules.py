"""Compare the rule table and the site facts with the kit they were read from.

Every Rule is looked up on its cited deck line, which must name the rule in one of the
deck's two forms and carry the same value, and in the deck's default JSON. The tech JSON
of the pycell library must not hold a different value for the same key. Every Fact must
sit on its cited LEF line, and every layer we draw must carry the same GDS number under
its name in the kit's layer properties. Anything that can't be read or parsed is a failure.
"""

import json
import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from saddle_shift.draw import layers
from saddle_shift.grid import TOLERANCE
from saddle_shift.kit import KIT, kit_root, pdk_root
from saddle_shift.rules import sg13g2, site
from saddle_shift.rules.sg13g2 import DECK_FOLDER, DEFAULT_JSON, TECH_MOD_JSON, Rule
from saddle_shift.rules.site import Fact

# deck line forms
COMMENT_FORM = re.compile(r"^\s*#\s*Rule\s+(?P<name>[^\s:]+)\s*:(?P<text>.*)$")
OUTPUT_FORM = re.compile(r"""output\(\s*(?P<quote>["'])(?P<name>[^"']*)(?P=quote)\s*,\s*"(?P<text>[^"]*)"\s*\)""")
VALUE = re.compile(r"(?:\bis|=)\s*(?P<value>[0-9]+(?:\.[0-9]+)?|\.[0-9]+)\s*(?:um|µm)?\s*\.?\s*$")


class Source:
    """Text files read once each, with the reason when one can't be read."""

    def __init__(self, base: Path):
        self.base = base
        self.lines: dict[str, list[str] | str] = {}

    def read(self, relative: str) -> list[str] | str:
        if relative not in self.lines:
            path = self.base / relative
            try:
                self.lines[relative] = path.read_text(encoding="utf-8").splitlines()
            except FileNotFoundError:
                self.lines[relative] = f"{relative} is missing"
            except (OSError, UnicodeDecodeError) as error:
                self.lines[relative] = f"{relative} can't be read ({error})"
        return self.lines[relative]

    def line(self, relative: str, number: int) -> tuple[str | None, str | None]:
        lines = self.read(relative)
        if isinstance(lines, str):
            return None, lines
        if not 1 <= number <= len(lines):
            return None, f"{relative} has {len(lines)} lines, no line {number}"
        return lines[number - 1], None


def load_rules_json(path: Path, shown: str) -> tuple[dict | None, str | None]:
    try:
        data = json.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        return None, f"{shown} is missing"
    except (OSError, UnicodeDecodeError, ValueError) as error:
        return None, f"{shown} can't be read ({error})"
    if not isinstance(data, dict) or not isinstance(data.get("drc_rules"), dict):
        return None, f"{shown} has no drc_rules section"
    return data["drc_rules"], None


def is_number(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def parse_rule_line(text: str) -> tuple[str, str] | None:
    forms = []
    match = COMMENT_FORM.match(text)
    if match:
        forms.append(match)
    forms.extend(OUTPUT_FORM.finditer(text))
    if len(forms) != 1:
        return None
    name = forms[0]["name"]
    value = VALUE.search(forms[0]["text"])
    if value is None:
        return None
    return name, value["value"]


def check_rule(rule: Rule, deck: Source, default: dict | None, default_error: str | None,
               tech: dict | None, tech_error: str | None) -> list[str]:
    failures = []
    where = f"{rule.deck}:{rule.line}"

    # cited line
    text, error = deck.line(rule.deck, rule.line)
    if error:
        failures.append(f"{rule.name}: {error}")
    else:
        parsed = parse_rule_line(text)
        if parsed is None:
            failures.append(f"{rule.name}: {where} can't be parsed: {text.strip()}")
        else:
            name, written = parsed
            if name != rule.name:
                failures.append(f"{rule.name}: {where} names {name}, not {rule.name}")
            elif abs(float(written) - rule.value) > TOLERANCE:
                failures.append(f"{rule.name}: {where} says {written}, table says {rule.value:g}")

    if rule.json_key is None:
        return failures

    # default JSON
    key = rule.json_key
    if default_error:
        failures.append(f"{rule.name}: {default_error}")
    elif key not in default:
        failures.append(f"{rule.name}: {DEFAULT_JSON} has no {key}")
    elif not is_number(default[key]):
        failures.append(f"{rule.name}: {DEFAULT_JSON} sets {key} to {default[key]!r}, not a number")
    elif abs(default[key] - rule.value) > TOLERANCE:
        failures.append(f"{rule.name}: {DEFAULT_JSON} sets {key} to {default[key]:g}, table says {rule.value:g}")

    # tech JSON
    if tech_error:
        failures.append(f"{rule.name}: {tech_error}")
    elif key in tech:
        if not is_number(tech[key]):
            failures.append(f"{rule.name}: {TECH_MOD_JSON} sets {key} to {tech[key]!r}, not a number")
        elif abs(tech[key] - rule.value) > TOLERANCE:
            failures.append(f"{rule.name}: {TECH_MOD_JSON} sets {key} to {tech[key]:g} for the pycells, table says {rule.value:g}")

    return failures


def check_fact(fact: Fact, kit_files: Source) -> list[str]:
    text, error = kit_files.line(fact.file, fact.line)
    if error:
        return [f"{fact.name}: {error}"]
    if fact.text not in text:
        return [f"{fact.name}: {fact.file}:{fact.line} does not hold {fact.text!r}: {text.strip()}"]
    numbers = [float(number) for number in re.findall(r"-?\d+(?:\.\d+)?", fact.text)]
    if not any(abs(abs(number) - fact.value) < TOLERANCE for number in numbers):
        return [f"{fact.name}: {fact.file}:{fact.line} does not give the table's {fact.value}"]
    return []


SOURCE = re.compile(r"(?P<layer>\d+)/(?P<datatype>\d+)")


def load_layer_map(path: Path, shown: str) -> tuple[dict | None, str | None]:
    """Map each layer name of the kit's layer properties to its (layer, datatype)."""
    try:
        root = ElementTree.parse(path).getroot()
    except FileNotFoundError:
        return None, f"{shown} is missing"
    except (OSError, ElementTree.ParseError) as error:
        return None, f"{shown} can't be read ({error})"
    found = {}
    for entry in root.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if not name or not source:
            continue
        match = SOURCE.match(source.strip())
        if match is None:
            return None, f"{shown} gives {name} a source we can't read: {source.strip()}"
        found[name.strip()] = (int(match["layer"]), int(match["datatype"]))
    if not found:
        return None, f"{shown} names no layers"
    return found, None


def check_layers(kit_map: dict | None, error: str | None) -> list[str]:
    if error:
        return [f"layers: {error}"]
    failures = []
    for layer, name in layers.KIT_NAMES.items():
        if name not in kit_map:
            failures.append(f"layer {name}: {layers.LAYER_MAP} has no such layer")
        elif kit_map[name] != layer:
            failures.append(f"layer {name}: {layers.LAYER_MAP} says {layers.gds(kit_map[name])}, "
                            f"we draw {layers.gds(layer)}")
    return failures


def check(kit: str = KIT) -> list[str]:
    kit_root(kit)
    root = pdk_root()
    drc = root / DECK_FOLDER

    deck = Source(drc)
    default, default_error = load_rules_json(drc / DEFAULT_JSON, DEFAULT_JSON)
    tech, tech_error = load_rules_json(drc / TECH_MOD_JSON, TECH_MOD_JSON)

    failures = []
    for rule in sg13g2.RULES:
        failures.extend(check_rule(rule, deck, default, default_error, tech, tech_error))
    kit_files = Source(root)
    for fact in site.FACTS:
        failures.extend(check_fact(fact, kit_files))
    failures.extend(check_layers(*load_layer_map(root / layers.LAYER_MAP, layers.LAYER_MAP)))
    return failures

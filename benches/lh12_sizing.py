"""Rerun of the ls_wm_lh12 sizing study on its schematic netlist.

We netlist the schematic, check that it holds the final sizing (v6), and write each
variant as a copy with only the device sizes changed. Every figure then comes from the
benches through benches/run.sh at the corners of signoff/lh12.limits.toml, and the
script prints the tables of the sizing report with the commit it ran on.

usage: PYTHONPATH=src .venv/bin/python benches/lh12_sizing.py [--out DIR]
"""

import argparse
import importlib.util
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "benches" / "run.sh"
LIMITS = ROOT / "signoff" / "lh12.limits.toml"
CELL = "ls_wm_lh12"
FOLDER = re.compile(r"run folder (\S+)")
DEVICE = re.compile(r"^(X(M[NP]\d))\s.*\sw=(\S+)u\s+l=(\S+)u\s")

# width and length in um of every device, each variant written as changes to an earlier one
V0 = {"MN3": (0.30, 0.13), "MP3": (0.30, 0.13), "MN1": (0.56, 0.13), "MN2": (0.56, 0.13), "MP1": (0.75, 0.13),
      "MP4": (0.75, 0.13), "MP2": (0.30, 0.13), "MN5": (0.30, 0.13), "MP5": (0.75, 0.13)}
CHANGES = (
    ("v0", None, {}),
    ("v1", "v0", {"MP3": {"w": 0.48}, "MP1": {"w": 0.85}, "MP4": {"w": 0.85}}),
    ("v2", "v1", {"MN5": {"w": 0.56}, "MP5": {"w": 0.30}}),
    ("v3", "v2", {"MP5": {"w": 0.50}}),
    ("v4", "v2", {"MN1": {"l": 0.40}, "MN2": {"l": 0.40}}),
    ("v5", "v4", {"MN3": {"l": 0.20}, "MP3": {"l": 0.25}, "MP1": {"l": 0.25}, "MP4": {"l": 0.25},
                  "MP2": {"l": 0.25}, "MN5": {"l": 0.40}}),
    ("v6", "v5", {"MN1": {"w": 0.42}}),
    ("v7", "v6", {"MN3": {"l": 0.13}, "MP3": {"l": 0.13}, "MP1": {"w": 0.80}, "MP4": {"w": 0.80}}),
)
FINAL = "v6"

# lowest VDDL search of the variants, and the sweep of the final netlist
SEARCH_FROM, SEARCH_STEP, SEARCH_STEPS = 0.50, 0.05, 9
SWEEP = [round(0.15 + 0.05 * index, 2) for index in range(22)]
HALF_PERIOD = 0.5e-6
FALL_START = 20e-6
FINE_STEP = "0.02n"


class StudyError(RuntimeError):
    pass


# the bench-line parser and the end-level judgement of the lowest-VDDL stepper
STEPPER = importlib.util.spec_from_file_location("lowest_vddl", Path(__file__).with_name("lowest_vddl.py"))
stepper = importlib.util.module_from_spec(STEPPER)
STEPPER.loader.exec_module(stepper)

# end levels of Y in the settled bench as shares of VDDH, in time order
END_LEVELS = stepper.END_LEVELS


# variant netlists
def variant_sizes() -> dict[str, dict[str, tuple[float, float]]]:
    found = {}
    for name, base, changes in CHANGES:
        sizes = dict(V0 if base is None else found[base])
        for device, change in changes.items():
            if device not in sizes or not set(change) <= {"w", "l"}:
                raise StudyError(f"variant {name} changes {device} {change}, which is not a device width or length")
            width, length = sizes[device]
            sizes[device] = (change.get("w", width), change.get("l", length))
        found[name] = sizes
    return found


def netlist_sizes(text: str) -> dict[str, tuple[float, float]]:
    found = {}
    for line in text.splitlines():
        match = DEVICE.match(line)
        if match:
            if match.group(2) in found:
                raise StudyError(f"device {match.group(2)} appears twice in the netlist")
            found[match.group(2)] = (float(match.group(3)), float(match.group(4)))
    return found


def variant_netlist(text: str, sizes: dict[str, tuple[float, float]]) -> str:
    """The netlist with the width and length of every device replaced by those of sizes."""
    present = netlist_sizes(text)
    if set(present) != set(sizes):
        raise StudyError(f"the netlist holds devices {sorted(present)}, the variant sizes {sorted(sizes)}")
    lines = []
    for line in text.splitlines():
        match = DEVICE.match(line)
        if match:
            width, length = sizes[match.group(2)]
            line = re.sub(r"\sw=\S+u\s+l=\S+u\s", f" w={width:g}u l={length:g}u ", line, count=1)
        lines.append(line)
    return "\n".join(lines) + "\n"


def schematic_netlist(out: Path) -> Path:
    command = [sys.executable, "-m", "saddle_shift.cli", "schematic", CELL, "--out", str(out)]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    path = out / "schematic" / f"{CELL}.spice"
    if result.returncode != 0 or not path.is_file():
        raise StudyError(f"saddle-shift schematic failed: {result.stderr.strip()}")
    return path


# bench runs
def measures(output: str) -> dict[str, float]:
    try:
        return stepper.measures(output, "bench")
    except stepper.SweepError as error:
        raise StudyError(str(error)) from None


def bench(deck, corner: str, netlist: Path, *settings: str, runner=subprocess.run) -> tuple[int, str, str]:
    environment = {**os.environ, "BENCH_LIMITS": str(LIMITS)}
    result = runner([str(RUN), str(deck), corner, str(netlist), *settings], capture_output=True, text=True,
                    cwd=ROOT, env=environment)
    match = FOLDER.search(result.stderr)
    if match:
        shutil.rmtree(match.group(1), ignore_errors=True)
    return result.returncode, result.stdout, result.stderr


def figures(deck, corner: str, netlist: Path, *settings: str, runner=subprocess.run) -> dict[str, float]:
    code, output, errors = bench(deck, corner, netlist, *settings, runner=runner)
    if code != 0:
        raise StudyError(f"{Path(deck).name} at {' '.join([corner, *settings])} failed: {errors.strip()}")
    return measures(output)


def settled(netlist: Path, vddl: float, runner=subprocess.run) -> dict[str, float] | None:
    """The settled bench's measures at one VDDL, or None when Y misses a band or ends a half period outside it."""
    code, output, errors = bench("ls_wm_lh12_settled.sp", "tt", netlist, f"vddl={vddl:.2f}", runner=runner)
    if code == 0:
        found = measures(output)
        try:
            outside = stepper.outside_band(found, f"settled bench at VDDL {vddl:.2f} V")
        except stepper.SweepError as error:
            raise StudyError(str(error)) from None
        return None if outside else found
    missed = re.findall(r"\b(?:end_)?band_(?:rise|fall)_\d\b", errors)
    if code == 1 and missed and "ngspice failed" not in errors:
        return None
    raise StudyError(f"settled bench at VDDL {vddl:.2f} V failed without a missed band: {errors.strip()}")


def lowest_vddl(netlist: Path, runner=subprocess.run) -> tuple[float, dict[str, float]]:
    """The lowest passing VDDL, stepping down from SEARCH_FROM until the first failing step."""
    found = None
    for index in range(SEARCH_STEPS + 1):
        vddl = round(SEARCH_FROM - SEARCH_STEP * index, 2)
        result = settled(netlist, vddl, runner=runner)
        if result is None:
            if found is None:
                raise StudyError(f"the settled bench fails already at {SEARCH_FROM:.2f} V")
            return found
        found = (vddl, result)
    raise StudyError(f"the settled bench still passes at {found[0]:.2f} V, the last step of the search")


# tables
def ns(value: float) -> str:
    return f"{value * 1e9:.3g}"


def na(value: float) -> str:
    return f"{abs(value) * 1e9:.2g}"


def commit() -> str:
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, cwd=ROOT)
    if head.returncode != 0:
        raise StudyError(f"git rev-parse failed: {head.stderr.strip()}")
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                             text=True, cwd=ROOT).stdout.strip()
    return head.stdout.strip() + (" with uncommitted changes" if changed else "")


def fine_deck(folder: Path) -> Path:
    text = (ROOT / "benches" / "ls_wm_lh12_step.sp").read_text()
    if ".tran 1n 30u 0 0.2n\n" not in text:
        raise StudyError("the step bench no longer has the .tran line whose step the fine copy changes")
    path = folder / "ls_wm_lh12_step_fine.sp"
    path.write_text(text.replace(".tran 1n 30u 0 0.2n\n", f".tran 1n 30u 0 {FINE_STEP}\n"))
    return path


def main() -> int:
    parser = argparse.ArgumentParser(description="rerun the ls_wm_lh12 sizing study")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "lh12_sizing")
    out = parser.parse_args().out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    print(f"# ls_wm_lh12 sizing rerun at commit {commit()}\n")

    schematic = schematic_netlist(out)
    text = schematic.read_text()
    sizes = variant_sizes()
    if netlist_sizes(text) != sizes[FINAL]:
        raise StudyError(f"the schematic no longer holds {FINAL}: {netlist_sizes(text)}")
    netlists = {}
    for name, variant in sizes.items():
        netlists[name] = out / "variants" / f"{name}.spice"
        netlists[name].parent.mkdir(exist_ok=True)
        netlists[name].write_text(variant_netlist(text, variant))

    # variants
    print("| variant | tt | ss, -40 C | ss, 125 C | lowest VDDL | first edges there | VDDH current |")
    print("|---|---|---|---|---|---|---|")
    steps = {}
    for name, netlist in netlists.items():
        for label, corner, settings in (("tt", "tt", ()), ("cold", "ss", ()), ("hot", "ss", ("temp=125",))):
            steps[(name, label)] = figures("ls_wm_lh12_step.sp", corner, netlist, *settings)
        static = figures("ls_wm_lh12_dc.sp", "tt", netlist)
        vddl, first = lowest_vddl(netlist)
        delays = [f"{ns(steps[(name, label)]['step_rise_delay'])} / {ns(steps[(name, label)]['step_fall_delay'])} ns"
                  for label in ("tt", "cold", "hot")]
        print(f"| {name} | {' | '.join(delays)} | {vddl:.2f} V | {ns(first['first_rise_delay'])} / "
              f"{ns(first['first_fall_delay'])} ns | {na(static['vddh_a0'])} / {na(static['vddh_a1'])} nA |")

    # final netlist at ss, both temperatures, and at tt
    print("\n| final netlist | Y rise delay | Y fall delay | Y high / low at the end of the holds | "
          "VDDH current, A low / A high |")
    print("|---|---|---|---|---|")
    for label, title in (("cold", "ss, -40 C"), ("hot", "ss, 125 C"), ("tt", "tt")):
        step = steps[(FINAL, label)]
        print(f"| {title} | {ns(step['step_rise_delay'])} ns | {ns(step['step_fall_delay'])} ns | "
              f"{step['y_high_level']:.3f} V / {step['y_low_level'] * 1e6:.2g} uV | "
              f"{na(step['vddh_low'])} / {na(step['vddh_high'])} nA |")

    static = figures("ls_wm_lh12_dc.sp", "tt", netlists[FINAL])
    print("\n| static at tt, final netlist | A low | A high |")
    print("|---|---|---|")
    print(f"| VDDH current | {na(static['vddh_a0'])} nA | {na(static['vddh_a1'])} nA |")
    print(f"| VDDL current | {abs(static['vddl_a0']) * 1e12:.2g} pA | {abs(static['vddl_a1']) * 1e12:.2g} pA |")
    for node in ("n1", "n2", "n3"):
        print(f"| {node.upper()} | {static[f'v(x0.{node})']:.3g} V | {static[f'v(x1.{node})']:.3g} V |")

    # lowest VDDL of the final netlist
    print("\n| VDDL | settled bench | first rise / fall delay | Y in its low band after A falls |")
    print("|---|---|---|---|")
    for vddl in SWEEP:
        result = settled(netlists[FINAL], vddl)
        if result is None:
            print(f"| {vddl:.2f} V | fails | | |")
        else:
            print(f"| {vddl:.2f} V | passes | {ns(result['first_rise_delay'])} / {ns(result['first_fall_delay'])} ns | "
                  f"{ns(result['band_fall_1'] - FALL_START)} ns of {ns(HALF_PERIOD)} ns |")

    # finer time step
    print(f"\n| final netlist, maximum step {FINE_STEP}s | Y rise delay | Y fall delay |")
    print("|---|---|---|")
    with tempfile.TemporaryDirectory(dir=out) as folder:
        deck = fine_deck(Path(folder))
        for title, corner, settings in (("ss, -40 C", "ss", ()), ("ss, 125 C", "ss", ("temp=125",)), ("tt", "tt", ())):
            step = figures(deck, corner, netlists[FINAL], *settings)
            print(f"| {title} | {ns(step['step_rise_delay'])} ns | {ns(step['step_fall_delay'])} ns |")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StudyError as error:
        print(f"lh12_sizing: {error}", file=sys.stderr)
        sys.exit(1)

#!/bin/sh
# Run one bench deck on one netlist at one corner, in a folder of its own under build/bench, and print its measures.
# usage: benches/run.sh DECK CORNER NETLIST [vddl=V] [vddh=V] [temp=C] [period=T]
# A deck named CELL_*.sp takes the corners of signoff/FAMILY.limits.toml of its cell's family, and any deck
# those of the file that BENCH_LIMITS names. BENCH_OUT moves the run folders out of build/bench.
set -eu

# Ctrl-C and kill
# Python and ngspice run as background jobs, which ignore SIGINT, so Ctrl-C prints no Python traceback and
# dash runs the trap at once rather than when the job ends. stop() kills the kit step or ngspice, and the
# corner step, which runs in a subshell, ends on its own. $! is set as the shell starts a job, so a signal
# that comes before its wait still finds it.
folder= reaped=
stop() {
    if [ -n "${!:-}" ] && [ "$!" != "$reaped" ]; then
        kill "$!" 2>/dev/null || true
        wait "$!" 2>/dev/null || true
    fi
    if [ -n "$folder" ]; then
        rm -rf "$folder"
        echo "run.sh: stopped, run folder removed" >&2
    else
        echo "run.sh: stopped" >&2
    fi
    exit "$1"
}
trap 'stop 130' INT
trap 'stop 143' TERM

usage="usage: benches/run.sh DECK CORNER NETLIST [vddl=V] [vddh=V] [temp=C] [period=T]"
if [ $# -lt 3 ]; then
    echo "$usage" >&2
    exit 2
fi
deck=$1 corner=$2 netlist=$3
shift 3
root=$(cd "$(dirname "$0")/.." && pwd)

# The cell registry imports gdstk, which only the project's venv holds.
python=$root/.venv/bin/python
[ -x "$python" ] || python=python3

# kit: the ngspice models, their compiled devices and the kit's .spiceinit
PYTHONPATH=$root/src "$python" - <<'END' &
import sys

from saddle_shift.kit import SetupError, require

try:
    require("ngspice", "spiceinit")
except SetupError as error:
    sys.exit(f"run.sh: {error}")
END
wait "$!" || exit 2
reaped=$!
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models

# A bare name is looked up in benches/ first, anything with a slash is a path.
case $deck in
    */*) deck_file=$deck ;;
    *) if [ -f "$root/benches/$deck" ]; then deck_file=$root/benches/$deck; else deck_file=$deck; fi ;;
esac
[ -f "$deck_file" ] || { echo "run.sh: no deck $deck" >&2; exit 2; }

# corner from the limits file of the deck's family (models, VDDH, VDDL, temperature), then the settings
values=$(PYTHONPATH=$root/src "$python" - "$root" "$(basename "$deck_file")" "$corner" "$models" "$@" <<'END' &
import math
import os
import re
import sys
from pathlib import Path

from saddle_shift.limits import LimitsError, corners, deck_family

root, deck, name, models, *settings = sys.argv[1:]

# A SPICE scale suffix is refused rather than converted, because 1m is milli and 1meg is mega.
PLAIN = re.compile(r"-?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?")


def fail(message):
    print(f"run.sh: {message}", file=sys.stderr)
    sys.exit(2)


try:
    from saddle_shift.cells import CELLS, FAMILIES
    from saddle_shift.structures.stack import STACKS
except ImportError as error:
    fail(f"cannot read the cell registry ({error}); make venv installs what it needs")

# family of the deck from the cell it is named after, and of the limits file from its file name
cell_family = deck_family(deck, {name: module.FAMILY for name, module in {**CELLS, **STACKS}.items()})
chosen = os.environ.get("BENCH_LIMITS", "")
if chosen:
    limits = Path(chosen)
    limits_family = next((family for family in FAMILIES if limits.name.startswith((f"{family}.", f"{family}_"))), None)
    if limits_family is None:
        fail(f"cannot tell the family of BENCH_LIMITS={chosen}; its file name must begin with lh12 or lh33")
    if cell_family and limits_family != cell_family:
        fail(f"{deck} is an {cell_family} deck, but BENCH_LIMITS={chosen} holds {limits_family} corners")
elif cell_family:
    limits = Path(root) / "signoff" / f"{cell_family}.limits.toml"
else:
    fail(f"the family of {deck} cannot be told from its name; set BENCH_LIMITS to "
         "signoff/lh12.limits.toml or signoff/lh33.limits.toml")

try:
    found = {corner.name: corner for corner in corners(limits, names=None)}
except LimitsError as error:
    fail(str(error))
if name not in found:
    fail(f"unknown corner {name} of {limits} (known: {', '.join(found)})")
corner = found[name]

section = f"mos_{corner.process}"
for library in ("cornerMOSlv.lib", "cornerMOShv.lib"):
    try:
        sections = [line.split()[1].lower() for line in (Path(models) / library).read_text().splitlines()
                    if line.lower().startswith(".lib ") and len(line.split()) > 1]
    except OSError as error:
        fail(f"cannot read {library} of the kit ({error.strerror})")
    if section not in sections:
        fail(f"corner {name} names process {corner.process}, but {library} has no section {section}")

# settings, written as given once they are plain numbers in range
texts = {"vddh": f"{corner.vddh:g}", "vddl": f"{corner.vddl:g}", "temp": f"{corner.temp:g}", "period": ""}
values = {"vddh": corner.vddh, "vddl": corner.vddl, "temp": corner.temp}
for setting in settings:
    key, equals, text = setting.partition("=")
    if not equals or key not in texts:
        fail(f"unknown setting {setting}")
    if not PLAIN.fullmatch(text) or not math.isfinite(float(text)):
        fail(f"setting {setting} needs a plain number such as 1.2 or 5e-9, without a scale suffix")
    texts[key], values[key] = text, float(text)

if values["vddh"] <= 0:
    fail(f"VDDH {texts['vddh']} V must be above 0 V")
if not 0 < values["vddl"] <= values["vddh"]:
    fail(f"VDDL {texts['vddl']} V must be above 0 V and at most VDDH ({texts['vddh']} V)")
if not -273.15 < values["temp"] <= 200:
    fail(f"temperature {texts['temp']} C must be above -273.15 C and at most 200 C")
if texts["period"] and values["period"] <= 0:
    fail(f"period {texts['period']} s must be above 0 s")
print(section, texts["vddh"], texts["vddl"], texts["temp"], texts["period"])
END
wait "$!"
) || exit 2
read -r models_section vddh vddl temp period <<END
$values
END

[ -f "$netlist" ] || { echo "run.sh: no netlist $netlist" >&2; exit 2; }

# run folder
out=${BENCH_OUT:-$root/build/bench}
mkdir -p "$out"
out=$(cd "$out" && pwd)
folder=$(mktemp -d "$out/$(basename "$deck_file" .sp)-$corner-XXXXXX")
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$folder/"
cp "$netlist" "$folder/dut.spice"
cp "$deck_file" "$folder/deck.sp"

# Each deck sets its own default period before it includes corner.spice, and a later .param wins.
{
    echo ".lib cornerMOSlv.lib $models_section"
    echo ".lib cornerMOShv.lib $models_section"
    echo ".param vddl=$vddl vddh=$vddh edge=50p"
    [ -z "$period" ] || echo ".param period=$period"
    echo ".temp $temp"
} > "$folder/corner.spice"

# the kit's .spiceinit builds its model paths from PDK
cd "$folder"
PDK=ihp-sg13g2 ngspice deck.sp < /dev/null > run.log 2>&1 &
status=0
wait "$!" || status=$?
reaped=$!
if [ "$status" -ne 0 ]; then
    if grep -qi error run.log; then
        grep -i error run.log >&2
    else
        tail -n 5 run.log >&2
    fi
    echo "run.sh: ngspice failed, see $folder/run.log" >&2
    exit 1
fi
if grep -qiE 'error|failed' run.log; then
    grep -iE 'error|failed' run.log >&2
    echo "run.sh: a simulation or measure failed, see $folder/run.log" >&2
    exit 1
fi
grep -E '^[a-z][a-z_0-9().]* += ' run.log
echo "run.sh: run folder $folder" >&2

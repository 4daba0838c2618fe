#!/bin/sh
# Run one bench deck on one netlist at one corner, in a folder of its own under build/bench, and print its measures.
# usage: benches/run.sh DECK CORNER NETLIST [vddl=V] [vddh=V] [temp=C] [period=T]
# A deck named CELL_*.sp takes the corners of signoff/FAMILY.limits.toml of its cell's family, and any deck
# those of the file that BENCH_LIMITS names. BENCH_OUT moves the run folders out of build/bench.
set -eu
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
PYTHONPATH=$root/src "$python" - <<'END' || exit 2
import sys

from saddle_shift.kit import SetupError, require

try:
    require("ngspice", "spiceinit")
except SetupError as error:
    sys.exit(f"run.sh: {error}")
END
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models

# A bare name is looked up in benches/ first, anything with a slash is a path.
case $deck in
    */*) deck_file=$deck ;;
    *) if [ -f "$root/benches/$deck" ]; then deck_file=$root/benches/$deck; else deck_file=$deck; fi ;;
esac
[ -f "$deck_file" ] || { echo "run.sh: no deck $deck" >&2; exit 2; }

# corner from the limits file of the deck's family: models, VDDH, VDDL, temperature
values=$(PYTHONPATH=$root/src "$python" - "$root" "$(basename "$deck_file")" "$corner" "$models" <<'END'
import os
import sys
from pathlib import Path

from saddle_shift.limits import LimitsError, corners, deck_family

root, deck, name, models = sys.argv[1:]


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
print(section, f"{corner.vddh:g}", f"{corner.vddl:g}", f"{corner.temp:g}")
END
) || exit 2
read -r models_section vddh vddl temp <<END
$values
END

# settings
period=
for setting in "$@"; do
    case $setting in
        vddl=*|vddh=*|temp=*|period=*) value=${setting#*=} ;;
        *) echo "run.sh: unknown setting $setting" >&2; exit 2 ;;
    esac
    if ! printf '%s\n' "$value" | grep -qE '^-?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?[a-zA-Z]*$'; then
        echo "run.sh: setting $setting needs a number" >&2
        exit 2
    fi
    case $setting in
        vddl=*) vddl=$value ;;
        vddh=*) vddh=$value ;;
        temp=*) temp=$value ;;
        period=*) period=$value ;;
    esac
done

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
if ! PDK=ihp-sg13g2 ngspice deck.sp < /dev/null > run.log 2>&1; then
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

#!/bin/sh
# Run one bench deck on one netlist at one corner, in a folder of its own under build/bench, and print its measures.
# usage: benches/run.sh DECK CORNER NETLIST [vddl=V] [vddh=V] [temp=C] [period=T]
# BENCH_LIMITS may name a limits file other than signoff/lh33.limits.toml.
set -eu
usage="usage: benches/run.sh DECK CORNER NETLIST [vddl=V] [vddh=V] [temp=C] [period=T]"
if [ $# -lt 3 ]; then
    echo "$usage" >&2
    exit 2
fi
deck=$1 corner=$2 netlist=$3
shift 3
root=$(cd "$(dirname "$0")/.." && pwd)

# kit
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/ihp-sg13g2" ]; then
    echo "run.sh: PDK_ROOT must be set to the folder that holds ihp-sg13g2 (it is '${PDK_ROOT:-}')" >&2
    exit 2
fi
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models

# corner from the limits file: models, VDDH, VDDL, temperature
limits=${BENCH_LIMITS:-$root/signoff/lh33.limits.toml}
values=$(python3 - "$limits" "$corner" "$models" <<'END'
import sys
import tomllib
from pathlib import Path

limits, name, models = sys.argv[1:]


def fail(message):
    print(f"run.sh: {message}", file=sys.stderr)
    sys.exit(2)


try:
    corners = tomllib.loads(Path(limits).read_text())["corner"]
    known = [corner["name"] for corner in corners]
except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
    fail(f"cannot read the corners of {limits} ({error})")
except (KeyError, TypeError):
    fail(f"{limits} holds no [[corner]] tables with a name each")
if name not in known:
    fail(f"unknown corner {name} (known: {', '.join(known)})")

corner = corners[known.index(name)]
try:
    process = corner["process"]
    numbers = [corner["vdd"], corner["params"]["vddl"], corner["temp"]]
except (KeyError, TypeError):
    fail(f"corner {name} of {limits} needs process, vdd, temp and params.vddl")
if not all(isinstance(number, (int, float)) and not isinstance(number, bool) for number in numbers):
    fail(f"corner {name} of {limits} has a vdd, temp or params.vddl that is not a number")

section = f"mos_{process}"
for library in ("cornerMOSlv.lib", "cornerMOShv.lib"):
    try:
        sections = [line.split()[1].lower() for line in (Path(models) / library).read_text().splitlines()
                    if line.lower().startswith(".lib ") and len(line.split()) > 1]
    except OSError as error:
        fail(f"cannot read {library} of the kit ({error.strerror})")
    if section not in sections:
        fail(f"corner {name} names process {process}, but {library} has no section {section}")
print(section, *numbers)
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

# A bare name is looked up in benches/ first, anything with a slash is a path.
case $deck in
    */*) deck_file=$deck ;;
    *) if [ -f "$root/benches/$deck" ]; then deck_file=$root/benches/$deck; else deck_file=$deck; fi ;;
esac
[ -f "$deck_file" ] || { echo "run.sh: no deck $deck" >&2; exit 2; }
[ -f "$netlist" ] || { echo "run.sh: no netlist $netlist" >&2; exit 2; }

# run folder
mkdir -p "$root/build/bench"
folder=$(mktemp -d "$root/build/bench/$(basename "$deck_file" .sp)-$corner-XXXXXX")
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

#!/bin/sh
# Run one bench deck on one netlist at one corner, in a folder of its own, and print its measures.
# usage: benches/run.sh DECK CORNER NETLIST [vddl=V] [vddh=V] [period=T]
set -eu
if [ $# -lt 3 ]; then
    echo "usage: benches/run.sh DECK CORNER NETLIST [vddl=V] [vddh=V] [period=T]" >&2
    exit 2
fi
deck=$1 corner=$2 netlist=$3
shift 3

# corners: models, VDDL, VDDH, temperature
case $corner in
    tt) models=mos_tt vddl=1.2 vddh=3.3 temp=25 ;;
    ss) models=mos_ss vddl=1.08 vddh=3.0 temp=125 ;;
    sf_cold) models=mos_sf vddl=1.08 vddh=3.6 temp=-40 ;;
    sf_hot) models=mos_sf vddl=1.08 vddh=3.6 temp=125 ;;
    *) echo "run.sh: unknown corner $corner (tt, ss, sf_cold, sf_hot)" >&2; exit 2 ;;
esac
period=100n
for setting in "$@"; do
    case $setting in
        vddl=*) vddl=${setting#vddl=} ;;
        vddh=*) vddh=${setting#vddh=} ;;
        period=*) period=${setting#period=} ;;
        *) echo "run.sh: unknown setting $setting" >&2; exit 2 ;;
    esac
done

root=$(cd "$(dirname "$0")/.." && pwd)
[ -f "$root/benches/$deck" ] || { echo "run.sh: no deck benches/$deck" >&2; exit 2; }
[ -f "$netlist" ] || { echo "run.sh: no netlist $netlist" >&2; exit 2; }
folder=$(mktemp -d "${TMPDIR:-/tmp}/bench-XXXXXX")
cp "${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$folder/"
cp "$netlist" "$folder/dut.spice"
cp "$root/benches/$deck" "$folder/deck.sp"
cat > "$folder/corner.spice" <<END
.lib cornerMOSlv.lib $models
.lib cornerMOShv.lib $models
.param vddl=$vddl vddh=$vddh period=$period edge=50p
.temp $temp
END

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

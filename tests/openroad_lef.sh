#!/bin/sh
# tests/openroad_lef.sh LEF MACRO SCHEMATIC LOG: the LEF read and placed in OpenROAD, which must
# reach the end of its script with the schematic's ports as pins and an access point on every
# signal pin, and print no warning or error

[ $# -eq 4 ] || { echo "usage: tests/openroad_lef.sh LEF MACRO SCHEMATIC LOG" >&2; exit 2; }
lef=$1
macro=$2
schematic=$3
log=$4
[ -f "$lef" ] || { echo "$lef: no such LEF" >&2; exit 1; }
command -v openroad >/dev/null || { echo "openroad is not on PATH" >&2; exit 1; }
mkdir -p "$(dirname "$log")"

SIRET_LEF=$lef SIRET_MACRO=$macro SIRET_SCHEMATIC=$schematic openroad -exit -no_init -no_splash -threads 1 \
    "$(dirname "$0")/openroad_lef.tcl" > "$log" 2>&1
status=$?
placed=$(grep "^placed $macro," "$log")

# The router reads the kit's technology LEF with rules it skips (DRT-0349, on cut layers only).
# An RWL, WBL or RBL pin with no routing track through its centre (DRT-0419) is a listed miss: these
# pins are the array's own lines at the cell pitch, 1.24 um by 2.52 um, which is no multiple of the
# 0.42 um and 0.48 um track pitches, so most of them lie off the tracks wherever the block is placed.
kit='^\[WARNING DRT-0349\] LEF58_ENCLOSURE with no CUTCLASS is not supported\. Skipping for layer (Cont|Via[1-4]|TopVia[12])$'
centre="^\[WARNING DRT-0419\] No routing tracks pass through the center of Term array/(RWL|WBL|RBL)[0-9]+$"
complaints=$(grep -E '^\[(WARNING|ERROR|CRITICAL)|^ERROR|^Error' "$log" | grep -Ev "$kit" | grep -Ev "$centre")
off=$(grep -Ec "$centre" "$log")
unreached=$(sed -n 's/^#macroNoAp *= *\([0-9][0-9]*\)$/\1/p' "$log")
if [ $status -ne 0 ] || [ -z "$placed" ] || [ -n "$complaints" ] || [ "$unreached" != 0 ]; then
    [ -n "$complaints" ] && echo "$complaints" | sort | uniq -c | head -n 20
    [ -n "$placed" ] && [ -z "$unreached" ] && echo "pin access printed no #macroNoAp count"
    [ -n "$unreached" ] && [ "$unreached" != 0 ] && echo "pin ports with no access point: $unreached (#macroNoAp)"
    echo "$lef: OpenROAD did not read and place $macro cleanly (exit $status); see $log"
    exit 1
fi
echo "$placed, an access point on every signal pin"
[ "$off" -eq 0 ] || echo "listed miss: $off pins with no routing track through their centre (DRT-0419)"
exit 0

#!/bin/sh
# Disturb bench on the extracted cell with the kit's pre-layout device parasitics put back.
# Run from the project root after a sign-off run: sh doc/studies/fringe.sh > doc/studies/fringe.md
set -eu
runs=build/signoff/gc2t_85c/spec/disturb
work=build/studies/fringe
rm -rf "$work"
mkdir -p "$work"
[ -d "$runs" ] || { echo "fringe.sh: no disturb runs in $runs; run signoff first" >&2; exit 1; }

echo "<!-- written by doc/studies/fringe.sh on $(date -u +%F) from $runs; do not edit -->"
echo
echo "| Corner | Temperature (C) | Step, as extracted (mV) | Step, pre-layout devices (mV) |"
echo "|---|---|---|---|"
for corner in tt ss ff sf fs; do
    for temp in -40 85; do
        run=$runs/${corner}_temp_$temp
        out=$work/${corner}_$temp
        mkdir -p "$out"
        cp "$run/run.sp" "$out/"
        # the extracted devices carry pre_layout=0; without it the model adds its own estimate
        # of the gate fringe and overlap that a layout brings
        sed 's/ pre_layout=0//' "$run/cells.spice" > "$out/cells.spice"
        cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$out/"
        echo "set num_threads=1" >> "$out/.spiceinit"
        (cd "$out" && PDK=ihp-sg13g2 ngspice -b run.sp > run.log 2>&1)
        extracted=$(awk '$1 == "dv_wwl_mv" {print $3}' "$run/run.log")
        fringe=$(awk '$1 == "dv_wwl_mv" {print $3}' "$out/run.log")
        if [ -z "$extracted" ] || [ -z "$fringe" ]; then
            echo "fringe.sh: no dv_wwl_mv in $run/run.log or $out/run.log" >&2
            exit 1
        fi
        printf '| %s | %s | %.1f | %.1f |\n' "$corner" "$temp" "$extracted" "$fringe"
    done
done

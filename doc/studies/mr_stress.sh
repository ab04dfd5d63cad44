#!/bin/sh
# MR gate stress and read time on the extracted bit cell, over corners, temperatures and supplies.
# Run from the project root after make: sh doc/studies/mr_stress.sh > doc/studies/mr_stress.md
set -eu
cell=build/extracted/gc2t_85c_bit.spice
signoff extract signoff/gc2t_85c.toml gc2t_85c_bit >/dev/null
run=build/studies/mr_stress
rm -rf "$run"
mkdir -p "$run"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/"
cp "$cell" "$run/cell.spice"

echo "<!-- written by doc/studies/mr_stress.sh on $(date -u +%F) from $cell; do not edit -->"
echo
echo "| Corner | Temperature (C) | Supply (V) | SN of a held 0 (V) | SN of a held 1 (V) | Highest SN of a held 1 during the read (V) | Read of a 0 to 100 mV (ns) |"
echo "|---|---|---|---|---|---|---|"
for vdd in 1.2 1.32; do
    for temp in -40 85 125; do
        for corner in tt ss ff sf fs; do
            deck="$run/${corner}_${temp}_${vdd}.sp"
            sed -e "s/CORNER/$corner/g" -e "s/TEMP/$temp/" -e "s/VDD/$vdd/" doc/studies/mr_stress.sp > "$deck"
            (cd "$run" && PDK=ihp-sg13g2 ngspice -b "$(basename "$deck")" > "$(basename "$deck" .sp).out" 2>&1)
            out="$run/$(basename "$deck" .sp).out"
            zero=$(awk '$1 == "sn0_held" {print $3}' "$out")
            held=$(awk '$1 == "sn1_held" {print $3}' "$out")
            peak=$(awk '$1 == "sn1_max" {print $3}' "$out")
            read=$(awk '$1 == "t_read_ns" {print $3}' "$out")
            if [ -z "$zero" ] || [ -z "$held" ] || [ -z "$peak" ] || [ -z "$read" ]; then
                echo "mr_stress.sh: no result in $out" >&2
                exit 1
            fi
            printf '| %s | %s | %s | %.3f | %.3f | %.3f | %.3f |\n' "$corner" "$temp" "$vdd" "$zero" "$held" "$peak" "$read"
        done
    done
done

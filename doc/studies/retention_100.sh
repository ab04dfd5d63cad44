#!/bin/sh
# The 100 us case on its own cell: draws and extracts the point that the search chose for it on the
# wiring of the 10 us cell, then searches the 100 us target again on the wiring of that cell.
# Run from the project root after make test: sh doc/studies/retention_100.sh > doc/studies/retention_100.md
set -eu
root=$(pwd)
work=build/studies/retention_100
chosen=build/test/search/retention_100.tcl
if [ ! -f "$chosen" ]; then
    echo "retention_100.sh: $chosen is missing; make test writes it" >&2
    exit 1
fi
rm -rf "$work"
mkdir -p "$work"
sizes() { grep -E '^set (mw|mr)_[wl]_um|^set vwwl_on_v' "$1" | sed 's/^set /    /'; }

# a copy of the committed project whose sizes are the 100 us point's
git clone -q "$root" "$work/copy"
sed 's/^set cell .*/set cell            gc2t_85c/' "$chosen" > "$work/copy/sizes/gc2t_85c.tcl"
if ! (cd "$work/copy" && make --no-print-directory update-views caps NAME=gc2t_85c) > "$work/caps.log" 2>&1; then
    echo "retention_100.sh: the cell of the 100 us point was not drawn or extracted, see $work/caps.log" >&2
    exit 1
fi
cp "$work/copy/build/reports/gc2t_85c_sn.md" "$work/copy/doc/reports/gc2t_85c_sn.md"

# the search again, on that cell's wiring
if ! (cd "$work/copy" && tclsh siret/siret.tcl size "$root/tests/cases/target_retention_100.target" \
        -design gc2t_85c -sizes "$root/$work/resized.tcl") > "$work/size.log" 2>&1; then
    echo "retention_100.sh: the second search failed, see $work/size.log" >&2
    exit 1
fi

echo "<!-- written by doc/studies/retention_100.sh on $(date -u +%F); do not edit -->"
echo
echo "# The 100 us case on its own cell"
echo
echo "The search chose this point for \`tests/cases/target_retention_100.target\` on the wiring of the 10 us cell:"
echo
sizes "$chosen"
echo
echo "Magic's wiring of the cell drawn at that point:"
echo
sed -n '/^| sn to | fF |$/,/^| total /p' "$work/copy/build/reports/gc2t_85c_sn.md"
echo
echo "and of the 10 us cell:"
echo
sed -n '/^| sn to | fF |$/,/^| total /p' doc/reports/gc2t_85c_sn.md
echo
echo "The search again on the wiring of the drawn point:"
echo
sed -n '/^| Row | Limit/,/^The binding row/p' "$work/copy/build/target_retention_100/predicted.md"
echo
if [ "$(sizes "$chosen")" = "$(sizes "$work/resized.tcl")" ]; then
    echo "It chose the same point, so the 100 us case is a fixed point of its own wiring."
else
    echo "It chose another point:"
    echo
    sizes "$work/resized.tcl"
fi

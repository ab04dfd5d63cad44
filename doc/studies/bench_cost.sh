#!/bin/sh
# Core-seconds of each bench through signoff sim, of the equation core, of our extractor, of the
# sizing search, of the unit tests and of the whole sign-off run.
# Run from the project root after make test: sh doc/studies/bench_cost.sh > doc/reports/gc2t_85c_cost.md
set -eu
name=gc2t_85c
config=signoff/$name.toml
work=build/studies/bench_cost
if [ ! -x build/venv/bin/python ]; then
    echo "bench_cost.sh: build/venv is missing; make test builds it" >&2
    exit 1
fi
rm -rf "$work"
mkdir -p "$work"
echo "sizes/$name.tcl build/gds/${name}_bit.gds $work/bit.md" > "$work/cells.txt"

# user plus system seconds of a command and all its children; signoff sim exits non-zero while a
# row of the bench is open, so a bench only has to have printed its rows
cost() {
    status=0
    /usr/bin/time -f "%U %S" -o "$work/time" "$@" > "$work/out" 2>&1 || status=$?
    if [ "$1 $2" = "signoff sim" ]; then
        status=0
        grep -q '^row ' "$work/out" || status=1
    fi
    if [ $status -ne 0 ]; then
        echo "bench_cost.sh: $* failed, see $work/out" >&2
        exit 1
    fi
    awk '$1 ~ /^[0-9.]+$/ { printf "%.1f", $1 + $2 }' "$work/time"
}

echo "<!-- written by doc/studies/bench_cost.sh on $(date -u +%F) on a machine with $(nproc) cores; do not edit -->"
echo
echo "| Bench | Runs | Core-seconds | Core-seconds a run |"
echo "|---|---|---|---|"
for bench in write disturb read stress retention leakage pattern; do
    seconds=$(cost signoff sim "$config" "$bench")
    runs=$(find "build/signoff/$name.sim.$bench/spec" -name run.log | wc -l)
    if [ "$runs" -eq 0 ]; then
        echo "bench_cost.sh: no run of $bench" >&2
        exit 1
    fi
    awk -v b="$bench" -v r="$runs" -v s="$seconds" 'BEGIN { printf "| %s | %d | %.0f | %.1f |\n", b, r, s, s / r }'
done

step() { # label command...: one row of the step table
    label=$1
    shift
    start=$(date +%s)
    seconds=$(cost "$@")
    printf '| %s | %s | %d |\n' "$label" "$seconds" "$(( $(date +%s) - start ))"
}

echo
echo "| Step | Core-seconds | Seconds |"
echo "|---|---|---|"
step "equation core" tclsh siret/siret.tcl predict targets/$name.target
step "extractor, lone bit cell (SN and RBL)" build/venv/bin/python extract/wiring.py cells "$work/cells.txt"
step "extractor, 8x8 array (xr3c3_sn with the 64 storage nodes named, RBL3 and WBL3)" \
    build/venv/bin/python extract/wiring.py report sizes/$name.tcl build/gds/${name}_bit.gds build/gds/${name}_array8.gds

# the Tcl tests run first in CI, so their search of the 100 us case finds no earlier grid runs
rm -rf build/search
step "tcl unit tests, the 100 us search among them" tclsh tests/all.tcl
step "sizing search, reusing the grid runs of the tests" \
    tclsh siret/siret.tcl size targets/$name.target -sizes "$work/sizes.tcl"
rm -rf build/search
step "sizing search, every run" tclsh siret/siret.tcl size targets/$name.target -sizes "$work/sizes.tcl"
step "python unit tests" build/venv/bin/python -m pytest -q -p no:cacheprovider tests
step "signoff run" signoff run "$config"

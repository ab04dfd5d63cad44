#!/bin/sh
# make test: unit tests, then every target built from source and signed off
# Each suite runs even when an earlier one failed; the last line sums them all.

venv=build/venv
passed=0
failed=0
mkdir -p build/test

count() { # suite log: adds the suite's "N passed" and "N failed" to the totals
    p=$(grep -Eo '[0-9]+ passed' "$2" | tail -n 1 | cut -d' ' -f1)
    f=$(grep -Eo '[0-9]+ failed' "$2" | tail -n 1 | cut -d' ' -f1)
    if [ -z "$p$f" ]; then
        echo "$1: no count in its output, counted as one failure"
        failed=$((failed + 1))
        return
    fi
    passed=$((passed + ${p:-0}))
    failed=$((failed + ${f:-0}))
}

echo "== tcl unit tests"
tclsh tests/all.tcl > build/test/tcl.txt 2>&1
status=$?
cat build/test/tcl.txt
count tcl build/test/tcl.txt
[ $status -eq 0 ] || grep -q ' [1-9][0-9]* failed' build/test/tcl.txt || failed=$((failed + 1))

# printed for comparison only; a crash still counts as a failure
echo "== Figure 7 of the trimming paper, recomputed"
tclsh siret/siret.tcl figure7 || { echo "figure7: the recomputation failed"; failed=$((failed + 1)); }

echo "== python unit tests"
VENV=$venv sh tests/pytest.sh tests > build/test/pytest.txt 2>&1
status=$?
cat build/test/pytest.txt
count pytest build/test/pytest.txt
[ $status -eq 0 ] || grep -q ' [1-9][0-9]* failed' build/test/pytest.txt || failed=$((failed + 1))

echo "== corners of the sizing grid: DRC and LVS of the generated layouts"
if make --no-print-directory extremes > build/test/extremes.txt 2>&1; then
    for point in mw_min_mr_min mw_min_mr_max mw_max_mr_min mw_max_mr_max; do
        signoff run signoff/gc2t_85c_extremes.toml -D point=$point --only drc,lvs > "build/test/extreme_$point.txt" 2>&1
        status=$?
        grep -E '^(PASS|FAIL|ERROR)|^ +(fail|error) |^SIGNOFF' "build/test/extreme_$point.txt"
        if [ $status -eq 0 ] && grep -q '^PASS  drc' "build/test/extreme_$point.txt" \
                && grep -q '^PASS  lvs' "build/test/extreme_$point.txt"; then
            passed=$((passed + 1))
        else
            echo "$point: DRC or LVS failed (exit $status)"
            failed=$((failed + 1))
        fi
    done
else
    cat build/test/extremes.txt
    echo "extremes: the layouts were not built"
    failed=$((failed + 1))
fi

for target in "$@"; do
    echo "== $target: testbenches netlisted by xschem, each deck run once at tt on the schematic"
    if make --no-print-directory NAME="$target" benches predict > "build/test/${target}_benches.txt" 2>&1; then
        for bench in write read retention leakage pattern; do
            log="build/test/${target}_bench_$bench.txt"
            signoff sim "signoff/$target.toml" "$bench" --corner tt --schematic --samples 0 > "$log" 2>&1
            status=$?
            # The schematic has no wiring, so a row may miss here (exit 1 with a "missed" row); the
            # sign-off below judges the rows on the extracted cell.
            ran=$status
            [ $status -eq 1 ] && grep -q "^row .*, missed on the schematic" "$log" && ran=0
            if [ $ran -eq 0 ] && grep -q "^$bench tt" "$log" && ! grep -q "gave no value" "$log"; then
                echo "$bench: ran at tt"
                grep "^row .*, missed on the schematic" "$log"
                passed=$((passed + 1))
            else
                cat "$log"
                echo "$bench: the deck did not run at tt (exit $status)"
                failed=$((failed + 1))
            fi
        done
    else
        cat "build/test/${target}_benches.txt"
        echo "$target: the testbenches were not netlisted"
        failed=$((failed + 1))
    fi

    echo "== $target: views, layouts and sign-off"
    make --no-print-directory NAME="$target" signoff > "build/test/$target.txt" 2>&1
    status=$?
    cat "build/test/$target.txt"
    verdict=$(grep -E '^SIGNOFF ' "build/test/$target.txt" | tail -n 1)
    case "$status:$verdict" in
        "0:SIGNOFF PASS"*|"0:SIGNOFF OPEN"*) passed=$((passed + 1)) ;;
        *) echo "$target: sign-off failed (exit $status)"; failed=$((failed + 1)) ;;
    esac

    echo "== $target: the array's LEF read and placed in OpenROAD"
    if sh tests/openroad_lef.sh "views/${target}_array8.lef" "${target}_array8" "cells/${target}_array8.spice" \
            "build/test/${target}_openroad.log"; then
        passed=$((passed + 1))
    else
        failed=$((failed + 1))
    fi

    echo "== $target: CACE's write at ss and -40 C on the extracted cell, held to signoff sim within 2%"
    if make --no-print-directory NAME="$target" datasheet-check > "build/test/${target}_cace.txt" 2>&1; then
        grep "^write:" "build/test/${target}_cace.txt"
        passed=$((passed + 1))
    else
        cat "build/test/${target}_cace.txt"
        echo "$target: CACE did not run, or its write time differs from signoff sim's"
        failed=$((failed + 1))
    fi
done

echo "$passed passed, $failed failed"
[ $failed -eq 0 ]

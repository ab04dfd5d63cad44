#!/bin/sh
# pytest over the folder $1, then "pytest: N passed, M failed" as its last line
# A skip, an expected failure, an unexpected pass or an error is counted as a failure, because every
# Python test here is expected to run and pass.

venv=${VENV:-build/venv}
log=$(mktemp)
trap 'rm -f "$log"' EXIT
"$venv/bin/python" -m pytest -q -p no:cacheprovider -rsxX "$1" > "$log" 2>&1
status=$?
cat "$log"

# pytest's summary, such as "3 passed, 1 skipped, 1 xfailed in 0.12s"
summary=$(grep -E '[0-9]+ (passed|failed|skipped|xfailed|xpassed|errors?|deselected)' "$log" | grep -E ' in [0-9.]+s' | tail -n 1)
if [ -z "$summary" ]; then
    echo "pytest: no summary in its output (exit $status), counted as one failure"
    echo "pytest: 0 passed, 1 failed"
    exit 1
fi
number() { echo "$summary" | grep -Eo "(^|[ =])[0-9]+ $1" | grep -Eo '[0-9]+' | head -n 1; }

passed=$(number passed)
passed=${passed:-0}
failed=0
for kind in failed error skipped xfailed xpassed deselected; do
    count=$(number "$kind")
    [ -n "$count" ] || continue
    [ "$kind" = failed ] || echo "pytest: $count $kind, counted as failures"
    failed=$((failed + count))
done
if [ $status -ne 0 ] && [ $failed -eq 0 ]; then
    echo "pytest: exit $status with no failure in its summary, counted as one failure"
    failed=1
fi
echo "pytest: $passed passed, $failed failed"
[ $failed -eq 0 ]

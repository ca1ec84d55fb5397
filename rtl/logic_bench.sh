#!/usr/bin/env bash
# The self-test logic's bench around the model and its reset test, in Icarus
set -uo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"
cd "$root"

fail() {
    echo "logic_bench: $*" >&2
    exit 1
}

# compile
iverilog -g2012 -Wall -s selftest_tb -o "$work/selftest_tb.vvp" \
    model/insdbl_model.sv rtl/selftest.sv rtl/selftest_tb.sv || fail "selftest_tb did not compile"
iverilog -g2012 -Wall -s selftest_reset_tb -o "$work/selftest_reset_tb.vvp" \
    rtl/selftest.sv rtl/selftest_reset_tb.sv || fail "selftest_reset_tb did not compile"

# run
vvp -n "$work/selftest_tb.vvp" > "$work/selftest_tb.log" 2>&1
bench_status=$?
vvp -n "$work/selftest_reset_tb.vvp" > "$work/selftest_reset_tb.log" 2>&1
reset_status=$?

# vvp's closing $finish note dropped
for log in selftest_tb selftest_reset_tb; do
    grep -v '\$finish called' "$work/$log.log"
done
(( bench_status == 0 )) || fail "selftest_tb stopped with status $bench_status"
(( reset_status == 0 )) || fail "selftest_reset_tb stopped with status $reset_status"

# exactly one figure from each
[[ $(grep -c ' = ' "$work/selftest_tb.log") == 1 ]] && grep -qE '^failures = [0-9]+$' "$work/selftest_tb.log" ||
    fail "selftest_tb printed no single failures line"
[[ $(grep -c ' = ' "$work/selftest_reset_tb.log") == 1 ]] &&
    grep -qE '^unknown_outputs = [0-9]+$' "$work/selftest_reset_tb.log" ||
    fail "selftest_reset_tb printed no single unknown_outputs line"

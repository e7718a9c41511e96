#!/bin/bash
# Trim logic bench
set -u

cd "$(dirname "$0")/.."
root=$(pwd)
work=${SIGNOFF_DIR:-build/logic/bench}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# check tools
for tool in iverilog vvp ngspice make; do
    command -v $tool > /dev/null || { echo "logic bench: $tool not found"; exit 2; }
done

# Rebuild the co-simulation library first, so that the deck never runs a
# library older than the RTL.
echo "logic bench: building the co-simulation library"
make --no-print-directory logic > "$work/make.log" 2>&1 \
    || { cat "$work/make.log"; echo "logic bench: make logic failed"; exit 1; }

# run the self-checking bench
echo "logic bench: self-checking bench in Icarus"
iverilog -g2012 -Wall -Wno-timescale -o "$work/bench.vvp" \
    tests/logic/trim_sar_tb.sv rtl/trim_sar.sv > "$work/bench_build.log" 2>&1 \
    || { cat "$work/bench_build.log"; echo "logic bench: bench did not compile"; exit 1; }
vvp -n "$work/bench.vvp" > "$work/bench.log" 2>&1
status=$?
grep -E '^(logic bench|FAIL)' "$work/bench.log"
bench_failures=$(sed -n 's/^BENCH_RESULT failures \([0-9][0-9]*\)$/\1/p' "$work/bench.log")
if [ $status -ne 0 ] || [ -z "$bench_failures" ]; then
    echo "logic bench: bench ended without a result (status $status), see $work/bench.log"
    exit 1
fi

# run the reset test
echo "logic bench: reset test in Icarus"
iverilog -g2012 -Wall -Wno-timescale -o "$work/reset.vvp" \
    tests/logic/trim_sar_reset_tb.sv rtl/trim_sar.sv > "$work/reset_build.log" 2>&1 \
    || { cat "$work/reset_build.log"; echo "logic bench: reset test did not compile"; exit 1; }
vvp -n "$work/reset.vvp" > "$work/reset.log" 2>&1
status=$?
grep '^reset test' "$work/reset.log"
unknown_outputs=$(sed -n 's/^RESET_RESULT unknown_outputs \([0-9][0-9]*\)$/\1/p' "$work/reset.log")
if [ $status -ne 0 ] || [ -z "$unknown_outputs" ]; then
    echo "logic bench: reset test ended without a result (status $status), see $work/reset.log"
    exit 1
fi

# Run the co-simulation deck. $ROOT is replaced as signoff does in a system
# deck, so the library line is the one that the system bench uses.
echo "logic bench: co-simulation deck in ngspice"
sed "s|\$ROOT|$root|g" tests/logic/cosim_check.cir > "$work/cosim_check.cir"
echo "set num_threads=1" > "$work/.spiceinit"
(cd "$work" && ngspice -b cosim_check.cir) > "$work/cosim.log" 2>&1
status=$?
grep '^cosim check' "$work/cosim.log"
cosim_failures=$(sed -n 's/^cosim_failures = \([0-9][0-9]*\)$/\1/p' "$work/cosim.log")
if [ $status -ne 0 ] || [ -z "$cosim_failures" ] \
        || grep -qiE '^error|cannot open|failed to load' "$work/cosim.log"; then
    grep -iE '^error|cannot open|failed to load' "$work/cosim.log"
    echo "logic bench: co-simulation did not run cleanly (status $status), see $work/cosim.log"
    exit 1
fi

echo "logic bench: $bench_failures bench failures, $cosim_failures co-simulation failures"
echo "failures = $((bench_failures + cosim_failures))"
echo "unknown_outputs = $unknown_outputs"

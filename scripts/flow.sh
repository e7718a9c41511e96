#!/bin/bash
# Trim logic flow
set -u

cd "$(dirname "$0")/.."
work=build/flow
log=$work/flow.log

# check tools and kit
for tool in make openroad sta; do
    command -v $tool > /dev/null || { echo "flow: $tool not found"; exit 2; }
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "flow: FLOW_HOME has no ORFS Makefile"; exit 2; }
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || { echo "flow: PDK_ROOT has no sky130A"; exit 2; }

# Run the stock flow from an empty folder, because ORFS does not rebuild
# a stage when only its configuration or SDC changed.
rm -rf $work
mkdir -p $work
echo "flow: running ORFS on trim_sar in $work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=flow/config.mk WORK_HOME=$work NUM_CORES=2 \
    > $log 2>&1
status=$?
tail -5 $log
[ $status -eq 0 ] || { echo "flow: ORFS failed with status $status, see $log"; exit 1; }

# count routing violations
results=$work/results/sky130hd/trim_sar/base
route_log=$work/logs/sky130hd/trim_sar/base/5_2_route.log
violations=$(sed -n 's/.*DRT-0199.*Number of violations = \([0-9][0-9]*\)\..*/\1/p' $route_log | tail -1)
[ -n "$violations" ] || { echo "flow: no violation count in $route_log"; exit 1; }
for file in 6_final.odb 6_final.spef; do
    [ -f $results/$file ] || { echo "flow: $results/$file missing"; exit 1; }
done

# time the final database, one corner at a time
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
worst() { awk -v a="$1" -v b="$2" 'BEGIN { print (a < b) ? a : b }'; }
for corner in slow fast; do
    case $corner in
        slow) file=sky130_fd_sc_hd__ss_n40C_1v60.lib ;;
        fast) file=sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    echo "flow: timing $results/6_final.odb with $file"
    FLOW_ODB=$results/6_final.odb FLOW_SPEF=$results/6_final.spef FLOW_LIBERTY=$liberty/$file \
        TRIM_SAR_SDC=flow/trim_sar.sdc openroad -no_init -no_splash -exit flow/slack.tcl \
        > $work/slack_$corner.log 2>&1
    status=$?
    result=$(grep '^SLACK_RESULT' $work/slack_$corner.log)
    if [ $status -ne 0 ] || [ -z "$result" ] || grep -q '^\[ERROR' $work/slack_$corner.log; then
        echo "flow: timing at $corner failed (status $status), see $work/slack_$corner.log"
        exit 1
    fi
    setup=$(echo "$result" | awk '{ print $3 }')
    hold=$(echo "$result" | awk '{ print $5 }')
    echo "flow: $corner setup $setup ns, hold $hold ns"
    eval slack_$corner=$(worst $setup $hold)

    # latest code, done or half arrival after the rising edge at the clk port
    output=$(sed -n 's/^CLK_TO_OUTPUT_RESULT \([0-9.][0-9.]*\)$/\1/p' $work/slack_$corner.log)
    [ -n "$output" ] || { echo "flow: no clock-to-output figure at $corner, see $work/slack_$corner.log"; exit 1; }
    echo "flow: $corner clock to code, done or half $output ns"
    eval clk_to_code_$corner=$output
done

echo "route_violations = $violations"
echo "slack_slow_ns = $slack_slow"
echo "slack_fast_ns = $slack_fast"
# benches/system.sp takes this figure as its d_cosim delay
echo "clk_to_code_slow_ns = $clk_to_code_slow"

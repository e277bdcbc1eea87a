#!/bin/bash
# Places and routes trim_sar with the stock flow, then prints violations and derated slack.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
work=$(cd "$work" && pwd)
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
export SLOW_LIB_FILES=$lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES=$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
results=$work/results/sky130hd/trim_sar/base

# Synthesis to the final report; make lvs is left out because it fails as installed.
# make starts in the run folder, because the extraction drops a scratch file where it starts.
make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" BUNZCD_ROOT="$root" \
    WORK_HOME="$work" NUM_CORES=2 finish >"$work/flow.log" 2>&1 || {
    tail -n 30 "$work/flow.log" >&2
    echo "flow: make failed, see $work/flow.log" >&2
    exit 1
}

# Detailed router's violations
count=$(grep -o 'Number of violations = [0-9]*' "$work/logs/sky130hd/trim_sar/base/5_2_route.log" | tail -n 1 | grep -o '[0-9]*$') || {
    echo "flow: no violation count in 5_2_route.log" >&2
    exit 1
}
echo "route_violations = $count"

# Slack at both corners with the 5 % derate
RESULTS=$results openroad -no_init -exit "$root/flow/slack.tcl" >"$work/slack.log" 2>&1 || {
    echo "flow: the slack script failed, see $work/slack.log" >&2
    exit 1
}
for name in setup_slack_ns hold_slack_ns; do
    grep -E "^$name = -?[0-9.]+$" "$work/slack.log" || {
        echo "flow: no $name in slack.log" >&2
        exit 1
    }
done

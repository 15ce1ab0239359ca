#!/bin/sh
# bpa_seq OpenROAD flow and slack
set -eu

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/flow/manual}/orfs
results=$work/results/sky130hd/bpa_seq/base
logs=$work/logs/sky130hd/bpa_seq/base
libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

fail() {
    echo "flow: $*" >&2
    exit 1
}

# Print the number after the last line that holds a text
last_number() {
    [ -f "$1" ] || fail "no $1"
    line=$(grep -F -- "$2" "$1" | tail -n 1)
    value=$(echo "${line#*"$2"}" | awk '{ sub(/\.$/, "", $1); print $1 }')
    echo "$value" | grep -Eq '^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$' || fail "no number after '$2' in $1"
    echo "$value"
}

lowest() {
    printf '%s\n' "$@" | sort -g | head -n 1
}

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work"

# Run synthesis to the final stage on one core
# Yosys's abc hangs with a long TMPDIR, so it is set to /tmp. Under make check the calling
# make's jobserver flags reached ORFS and its steps raced, so they are cleared.
echo "flow: synthesis to 6_final in $work"
env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL -u MAKEOVERRIDES TMPDIR=/tmp make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=1 finish > "$work/flow.log" 2>&1 || fail "ORFS failed, see $work/flow.log"
for file in 6_final.odb 6_final.v 6_final.spef 6_final.gds; do
    [ -s "$results/$file" ] || fail "ORFS wrote no $file"
done

# Count route DRC and antenna violations
drc=$(last_number "$logs/5_2_route.log" 'Number of violations =')
antenna=$(last_number "$logs/5_2_route.log" 'ANT-0002] Found')
[ -f "$work/reports/sky130hd/bpa_seq/base/5_route_drc.rpt" ] || fail "no route DRC report"
echo "flow: $drc route DRC and $antenna antenna violations"

# Time the final design one corner at a time
setup=
hold=
for corner in ss_100C_1v60 ff_n40C_1v95; do
    echo "flow: OpenSTA at $corner"
    SLACK_LIB=$libs/sky130_fd_sc_hd__$corner.lib SLACK_RESULTS=$results SLACK_SDC=$root/flow/bpa_seq.sdc \
        sta -no_init -no_splash -exit "$root/flow/slack.tcl" > "$work/sta_$corner.log" 2>&1 \
        || fail "OpenSTA failed at $corner, see $work/sta_$corner.log"
    if grep -q '^Error\|^Warning' "$work/sta_$corner.log"; then
        fail "OpenSTA warned at $corner, see $work/sta_$corner.log"
    fi
    corner_setup=$(last_number "$work/sta_$corner.log" 'setup_slack ')
    corner_hold=$(last_number "$work/sta_$corner.log" 'hold_slack ')
    echo "flow: $corner setup $corner_setup ns, hold $corner_hold ns"
    setup="$setup $corner_setup"
    hold="$hold $corner_hold"
done

echo "violations = $((drc + antenna))"
echo "setup_slack_ns = $(lowest $setup)"
echo "hold_slack_ns = $(lowest $hold)"

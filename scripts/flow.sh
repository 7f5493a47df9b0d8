#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build}/flow
rm -rf "$out"
mkdir -p "$out"
out=$(cd "$out" && pwd)

orfs() {
    make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" \
        NUM_CORES="$(nproc)" "$@"
}

fail() {
    echo "flow: $*" >&2
    exit 1
}

# FLOW
if ! orfs > "$out/flow.log" 2>&1; then
    tail -n 20 "$out/flow.log" >&2
    fail "the flow stopped, see $out/flow.log"
fi
orfs -s print-RESULTS_DIR print-LOG_DIR print-CORNERS print-SLOW_LIB_FILES print-FAST_LIB_FILES > "$out/vars.txt"
setting() {
    sed -n "s/^$1: //p" "$out/vars.txt"
}
results=$(setting RESULTS_DIR)
logs=$(setting LOG_DIR)

# ROUTING
violations=$(sed -n 's/^.*"detailedroute__route__drc_errors": *\([0-9][0-9]*\),*$/\1/p' "$logs/5_2_route.json")
case $violations in
    '' | *[!0-9]*) fail "no violation count in $logs/5_2_route.json" ;;
esac

# TIMING
# Each corner gets a session of its own, and the SDC is read as written so that its derates apply.
cat > "$out/slack.tcl" <<'EOF'
read_liberty $::env(LIBERTY)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef
puts [format "setup %.4f" [sta::worst_slack -max]]
puts [format "hold %.4f" [sta::worst_slack -min]]
EOF
: > "$out/slack.txt"
for corner in $(setting CORNERS); do
    key=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
    LIBERTY=$(setting "$key") RESULTS=$results SDC=$root/flow/constraint.sdc \
        openroad -no_init -exit "$out/slack.tcl" > "$out/slack_$corner.log" 2>&1 ||
        fail "timing at the $corner corner failed, see $out/slack_$corner.log"
    grep -E '^(setup|hold) -?[0-9]{1,5}\.[0-9]+$' "$out/slack_$corner.log" >> "$out/slack.txt" || true
done
corners=$(setting CORNERS | wc -w)
[ "$(wc -l < "$out/slack.txt")" -eq $((2 * corners)) ] || fail "slack missing from $out/slack_*.log"

worst() {
    awk -v kind="$1" '$1 == kind && (n++ == 0 || $2 < low) { low = $2 } END { printf "%.3f\n", low }' "$out/slack.txt"
}
echo "route_violations = $violations"
echo "setup_slack_ns = $(worst setup)"
echo "hold_slack_ns = $(worst hold)"

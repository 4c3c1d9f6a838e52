#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh  OpenROAD flow of rendi_ctrl and its figures
# ---------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must name the flow directory of OpenROAD-flow-scripts}"
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

root=$PWD
work=$root/build/flow
results=$work/results/sky130hd/rendi_ctrl/base
reports=$work/reports/sky130hd/rendi_ctrl/base
logs=$work/logs/sky130hd/rendi_ctrl/base
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

fail() {
    echo "flow: $*" >&2
    exit 1
}

# Last integer that a whole-line pattern captures in a file, or failure
last_count() {
    local pattern=$1 file=$2 value
    [[ -s "$file" ]] || fail "missing ${file#"$root"/}"
    value=$(sed -n "s/$pattern/\1/p" "$file" | tail -n 1)
    [[ "$value" =~ ^[0-9]+$ ]] || fail "no '$pattern' in ${file#"$root"/}"
    echo "$value"
}

# ---------------------------------------------------------------------------
# Flow
# ---------------------------------------------------------------------------

rm -rf "$work"
mkdir -p "$work"
touch "$work/start"
orfs=(make --no-print-directory -C "$work" -f "$FLOW_HOME/Makefile"
      DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)

for target in finish drc; do
    if ! "${orfs[@]}" "$target" >>"$work/flow.log" 2>&1; then
        tail -n 30 "$work/flow.log" >&2
        fail "ORFS target $target failed (build/flow/flow.log)"
    fi
done

# FLOW_HOME may be read-only, so nothing may land there
written=$(find "$FLOW_HOME" -newer "$work/start" -print -quit)
[[ -z "$written" ]] || fail "the flow wrote into FLOW_HOME: $written"

# ---------------------------------------------------------------------------
# Routing, antenna and layout checks
# ---------------------------------------------------------------------------

# The route log ends with the last detailed routing pass and the antenna check after it
route_drc=$(last_count '.*Number of violations = \([0-9]*\)\..*' "$logs/5_2_route.log")
antenna=$(last_count '.*ANT-0001\] Found \([0-9]*\) pin violations.*' "$logs/5_2_route.log")
klayout_drc=$(last_count '^\([0-9]*\)$' "$reports/6_drc_count.rpt")
echo "flow: routing DRC $route_drc, antenna $antenna, KLayout DRC $klayout_drc" >&2

# ---------------------------------------------------------------------------
# Timing, area and power
# ---------------------------------------------------------------------------

# One corner a session, on the routed netlist with the flow's OpenRCX SPEF
cat >"$work/sta.tcl" <<'EOF'
read_liberty $::env(LIBERTY)
read_verilog $::env(RESULTS)/6_final.v
link_design rendi_ctrl
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef
set_timing_derate -early 0.95
set_timing_derate -late 1.05

check_setup -verbose
report_parasitic_annotation -report_unannotated
report_checks -path_delay max -group_path_count 5
report_checks -path_delay min -group_path_count 5
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "setup_slack = [worst_slack -max]"
puts "hold_slack = [worst_slack -min]"

# Every net but the clock toggles 0.2 times a period. The 12-bit frame
# counter alone averages 0.17, and the other registers move once a frame.
set_power_activity -global -activity 0.2 -duty 0.5 -clock [get_clocks clk]
report_power
puts "power_w = [lindex [sta::design_power [sta::cmd_scene]] 3]"

# Logic cells; taps and fill are not in the routed netlist
set area 0.0
set cells 0
foreach cell [get_cells *] {
    set area [expr {$area + [get_property [get_property $cell liberty_cell] area]}]
    incr cells
}
puts "area_um2 = $area"
puts "cells = $cells"
puts "sta_done = 1"
EOF

# Of the two fast libraries at 1.95 V the cold one is the faster and leaves the
# least hold slack.
declare -A figure
for corner in slow fast typical; do
    case $corner in
        slow)    lib=sky130_fd_sc_hd__ss_n40C_1v60.lib ;;
        fast)    lib=sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
        typical) lib=sky130_fd_sc_hd__tt_025C_1v80.lib ;;
    esac
    log=$work/sta_$corner.log
    LIBERTY=$lib_dir/$lib RESULTS=$results SDC=$root/flow/constraint.sdc \
        sta -no_init -no_splash -threads 2 -exit "$work/sta.tcl" >"$log" 2>&1 \
        || fail "OpenSTA failed at the $corner corner (${log#"$root"/})"
    grep -qx 'sta_done = 1' "$log" || fail "OpenSTA stopped early at the $corner corner"
    for name in setup_slack hold_slack power_w area_um2 cells; do
        value=$(sed -n "s/^$name = //p" "$log")
        [[ "$value" =~ ^-?[0-9.]+([eE][-+]?[0-9]+)?$ ]] \
            || fail "no number for $name at the $corner corner: '$value'"
        figure[${name}_$corner]=$value
    done
    for name in setup_slack hold_slack; do
        awk -v s="${figure[${name}_$corner]}" 'BEGIN { exit !(s > -1e6 && s < 1e6) }' \
            || fail "$name at the $corner corner is unconstrained"
    done
done

worst() {
    awk -v a="$1" -v b="$2" 'BEGIN { printf "%.3f", (a < b ? a : b) }'
}

echo "violations = $(( route_drc + antenna + klayout_drc ))"
echo "slack_slow_ns = $(worst "${figure[setup_slack_slow]}" "${figure[hold_slack_slow]}")"
echo "slack_fast_ns = $(worst "${figure[setup_slack_fast]}" "${figure[hold_slack_fast]}")"
echo "area_um2 = $(awk -v a="${figure[area_um2_typical]}" 'BEGIN { printf "%.1f", a }')"
echo "power_uw = $(awk -v p="${figure[power_w_typical]}" 'BEGIN { printf "%.3f", p * 1e6 }')"
echo "cells = ${figure[cells_typical]}"

#!/usr/bin/env bash
# Sequencer flow check

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:?FLOW_HOME is not set}
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
variant=base
results=$work/results/ihp-sg13g2/sequencer/$variant
logs=$work/logs/ihp-sg13g2/sequencer/$variant
libs=$flow_home/platforms/ihp-sg13g2/lib

# Start from an empty run folder
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# Write the track and routing hooks
# Tracks on the cells' 0.48 x 0.42 grid and a 0.3 layer adjustment route in a third of the time of the platform's.
{
    for layer in Metal1 Metal2 Metal3 Metal4 Metal5; do
        echo "make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42"
    done
    echo "make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28"
    echo "make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0"
} > "$work/make_tracks.tcl"
cat > "$work/fastroute.tcl" <<'TCL'
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
TCL

# List the hand-placed cells
kept=$(sed -nE 's/.*\(\* keep \*\) +(sg13g2_[a-z0-9_]+) +(u_[a-z_]+).*/\1 \2/p' "$root/rtl/sequencer.sv" | sort -u)
if [[ -z $kept ]]; then
    echo "seq_flow: no (* keep *) cell found in rtl/sequencer.sv" >&2
    exit 1
fi

# Write the hook that keeps them
# The flow's resizer upsized u_iso_done and removed u_accept as a plain buffer, so each kept cell is marked dont_touch in the synthesised database.
{
    echo "foreach name {$(awk '{print ($2 == "u_delay") ? "*.u_delay" : $2}' <<< "$kept" | tr '\n' ' ')} {"
    echo '    set cells [get_cells $name]'
    echo '    if {[llength $cells] == 0} { error "no kept cell $name" }'
    echo '    set_dont_touch $cells'
    echo '}'
} > "$work/keep_cells.tcl"

# Run the stages
for stage in synth floorplan place cts route finish; do
    echo "seq_flow: $stage"
    if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
            FLOW_VARIANT=$variant "$stage" > "$work/make_$stage.log" 2>&1; then
        tail -n 30 "$work/make_$stage.log"
        echo "seq_flow: $stage failed, see $work/make_$stage.log" >&2
        exit 1
    fi
done

# Check the hand-placed cells
# Each (* keep *) instance must reach the synthesised and the final netlist as the same kit cell.
missing=0
while read -r cell instance; do
    expected=$(grep -cE "\(\* keep \*\) +$cell +$instance\b" "$root/rtl/sequencer.sv")
    [[ $instance == u_delay ]] && expected=5
    for netlist in "$results/1_2_yosys.v" "$results/6_final.v"; do
        found=$(grep -cE "^ *$cell +\\\\?[^ ]*$instance\b" "$netlist" || true)
        if (( found != expected )); then
            echo "seq_flow: $(basename "$netlist") has $found of $expected $cell $instance" >&2
            missing=1
        fi
    done
done <<< "$kept"
if (( missing )); then
    exit 1
fi
echo "seq_flow: every kept cell is in place"

# Time the routed block one corner at a time
# Each session loads only that corner's Liberty, with the final parasitics, the committed SDC and the built tree.
for corner in slow fast; do
    case $corner in
        slow) liberty=$libs/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$libs/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    echo "seq_flow: timing at $corner"
    cat > "$work/timing_$corner.tcl" <<TCL
read_liberty $liberty
read_db $results/6_final.odb
read_spef $results/6_final.spef
set ::clock_tree_built 1
read_sdc $root/flow/sequencer.sdc
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "setup_slack = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack = [sta::format_time [sta::worst_slack_cmd min] 4]"
TCL
    if ! openroad -no_init -exit -threads 2 "$work/timing_$corner.tcl" > "$work/timing_$corner.log" 2>&1; then
        tail -n 20 "$work/timing_$corner.log"
        echo "seq_flow: timing at $corner failed" >&2
        exit 1
    fi
done

# Read the figures
python3 - "$work" "$logs" <<'PY'
import json, math, pathlib, re, sys

work, logs = (pathlib.Path(p) for p in sys.argv[1:3])

# Read one number after a name, or stop
def figure(path, name):
    match = re.search(rf"^{name} = (\S+)$", path.read_text(), re.M)
    value = float(match.group(1)) if match else math.nan
    if not math.isfinite(value) or abs(value) > 1e3:
        sys.exit(f"seq_flow: no {name} in {path}")
    return value

metrics = json.loads((logs / "5_2_route.json").read_text())
if "detailedroute__route__drc_errors" not in metrics:
    sys.exit("seq_flow: no detailed-routing violation count in 5_2_route.json")
violations = int(metrics["detailedroute__route__drc_errors"])

slack = {}
for corner in ("slow", "fast"):
    log = work / f"timing_{corner}.log"
    slack[corner] = (figure(log, "setup_slack"), figure(log, "hold_slack"))
    print(f"setup_slack_{corner}_ns = {slack[corner][0]:.4f}")
    print(f"hold_slack_{corner}_ns = {slack[corner][1]:.4f}")

print(f"route_violations = {violations}")
print(f"setup_slack_ns = {min(s[0] for s in slack.values()):.4f}")
print(f"hold_slack_ns = {min(s[1] for s in slack.values()):.4f}")
PY

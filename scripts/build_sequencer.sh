#!/usr/bin/env bash
# Sequencer build

set -euo pipefail

out=${1:?usage: scripts/build_sequencer.sh OUTPUT_DIR}
root=$(cd "$(dirname "$0")/.." && pwd)
cells=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell
ports="CLK EN WE SPEED SLEEP RST_N A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 DONE RWLOFF PWR_OK
ROW0 ROW1 ROW2 ROW3 CSEL DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 PRE_N WLEN RWLEN WREN RD SPD
HDR CLAMP RCLAMP ISO READY VDD VSS"

mkdir -p "$out"
out=$(cd "$out" && pwd)

# Synthesise onto sg13g2_stdcell
echo "build_sequencer: synthesising rtl/sequencer.sv into $out/sequencer.v"
export TMPDIR=/tmp
SEQUENCER_OUT=$out yosys -q -l "$out/sequencer_yosys.log" -c "$root/scripts/synth_sequencer.tcl"
sed -n "/Printing statistics/,/Chip area/p" "$out/sequencer_yosys.log" | grep -E "cells$|sg13g2_|Chip area"

# Write the SPICE view
echo "build_sequencer: writing $out/sequencer.sp"
python3 "$root/scripts/spice_view.py" "$out/sequencer.v" -o "$out/sequencer.sp" \
  --cells "$cells/spice/sg13g2_stdcell.spice" --top sequencer --ports "$(echo $ports)"

# Write cell models that Icarus can compile
# Icarus rejects the kit's ifnone edge paths, so the specify blocks are dropped and the
# timing-check copies of the inputs (delayed_*) are tied to the inputs themselves.
echo "build_sequencer: writing $out/sg13g2_stdcell_functional.v"
sed -e '/^\s*specify/,/^\s*endspecify/d' -e 's/delayed_//g' \
  "$cells/verilog/sg13g2_stdcell.v" > "$out/sg13g2_stdcell_functional.v"
cp "$cells/verilog/sg13g2_udp.v" "$out/sg13g2_udp.v"

echo "build_sequencer: done"

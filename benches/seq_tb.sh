#!/usr/bin/env bash
# Sequencer logic bench on the RTL and the netlist

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=${SIGNOFF_DIR:-$root/build/seq_tb}
built=$root/build/rtl
params=$root/tests/cases/model_params_logic.txt

fail() {
  echo "seq_tb: $*" >&2
  exit 1
}

# Check the inputs
for file in "$root/benches/seq_tb.sv" "$root/model/fusarow.sv" "$root/rtl/sequencer.sv" "$params" \
    "$built/sequencer.v" "$built/sg13g2_stdcell_functional.v" "$built/sg13g2_udp.v"; do
  [ -f "$file" ] || fail "missing $file (run make build/rtl/sequencer.sp first)"
done
[ "$root/rtl/sequencer.sv" -nt "$built/sequencer.v" ] \
  && fail "$built/sequencer.v is older than rtl/sequencer.sv, rebuild it with make build/rtl/sequencer.sp"
mkdir -p "$run"

# Give the SLEEP delay gates their delay
# The kit's cell models have no delays, but the sequencer's idle test relies on the five delay gates
# after SLEEP (more than 1.2 ns at the fast corner), so each gets 0.24 ns. The rest stays at zero delay.
cells=$run/sg13g2_stdcell_seq_tb.v
sed '/^module sg13g2_dlygate4sd3_1 /,/^endmodule/s/buf (X, A);/buf #(0.24) (X, A);/' \
  "$built/sg13g2_stdcell_functional.v" > "$cells"
grep -q 'buf #(0.24) (X, A);' "$cells" || fail "no delay gate found in the cell models"

total_failures=0
total_unknown=0

for view in rtl netlist; do
  if [ $view = rtl ]; then design=$root/rtl/sequencer.sv; else design=$built/sequencer.v; fi
  log=$run/seq_tb_$view.log

  # Compile
  echo "seq_tb: compiling the $view view ($design)"
  iverilog -g2012 -o "$run/seq_tb_$view.vvp" "$root/benches/seq_tb.sv" "$root/model/fusarow.sv" \
    "$design" "$cells" "$built/sg13g2_udp.v" > "$run/compile_$view.log" 2>&1 \
    || { cat "$run/compile_$view.log" >&2; fail "compile of the $view view failed"; }

  # Run
  echo "seq_tb: running the $view view, log in $log"
  status=0
  (cd "$run" && timeout 600 vvp -n "seq_tb_$view.vvp" +view=$view "+params=$params") > "$log" 2>&1 \
    || status=$?
  grep -E '^seq_tb:|  FAIL  ' "$log" | head -200 || true
  [ $status -eq 0 ] || fail "the $view view did not finish (exit $status)"

  # Read the figures
  failures=$(sed -n "s/^failures_$view = \([0-9][0-9]*\)$/\1/p" "$log")
  unknown=$(sed -n "s/^unknown_outputs_$view = \([0-9][0-9]*\)$/\1/p" "$log")
  [ "$(echo "$failures" | wc -w)" -eq 1 ] || fail "no single failures_$view figure in $log"
  [ "$(echo "$unknown" | wc -w)" -eq 1 ] || fail "no single unknown_outputs_$view figure in $log"
  echo "failures_$view = $failures"
  echo "unknown_outputs_$view = $unknown"
  total_failures=$((total_failures + failures))
  total_unknown=$((total_unknown + unknown))
done

echo "failures = $total_failures"
echo "unknown_outputs = $total_unknown"

#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
out="${SIGNOFF_DIR:-build/agc/reset}"
mkdir -p "$out"

# GATE NETLIST
# The RTL alone hides an unreset register behind the optimism of if on an unknown, so the
# same bench also runs on yosys's generic gates, where the unknown reaches the output.
TMPDIR=/tmp yosys -q -l "$out/synth.log" \
  -p "read_slang rtl/agc_search.sv; synth -top agc_search; check -assert; write_verilog -noattr $out/agc_search_gates.v"

# RTL AND GATES
total=0
for view in rtl gates; do
  search=rtl/agc_search.sv
  [ "$view" = gates ] && search="$out/agc_search_gates.v"
  iverilog -g2012 -o "$out/reset_$view.vvp" benches/reset_tb.sv "$search" rtl/gain_decoder.sv
  vvp -n "$out/reset_$view.vvp" > "$out/reset_$view.log"
  count=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$out/reset_$view.log")
  if [ -z "$count" ]; then
    echo "reset: the $view run printed no count, see $out/reset_$view.log" >&2
    exit 1
  fi
  sed -n "s/^unknown after reset: /$view unknown after reset: /p" "$out/reset_$view.log"
  echo "${view}_unknown_outputs = $count"
  total=$((total + count))
done
echo "unknown_outputs = $total"

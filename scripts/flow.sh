#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

work=${1:?usage: scripts/flow.sh WORK_DIR}
: "${FLOW_HOME:?FLOW_HOME is not set}"
export AGC_SEARCH=${AGC_SEARCH:-$PWD/rtl/agc_search.sv}
test -f "$AGC_SEARCH" || { echo "flow: no search source at $AGC_SEARCH" >&2; exit 1; }

# A fresh work folder, since make would take old results as up to date.
mkdir -p "$work"
work=$(cd "$work" && pwd)/orfs
rm -rf "$work"
mkdir -p "$work"

# STOCK FLOW
# finish, then the kit's minimal KLayout deck on the final GDS
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 finish drc >"$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log" >&2
  echo "flow: the stock flow failed, see $work/flow.log" >&2
  exit 1
fi

# FIGURES
design=ihp-sg13g2/agc_top/base
python3 measure/flow_reports.py "$work/reports/$design" "$work/logs/$design"

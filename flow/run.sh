#!/bin/sh
# rx_logic through OpenROAD-flow-scripts into WORK (default build/flow), then its figures.
# Usage: flow/run.sh [WORK [ORFS_TARGET...]]
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
[ $# -gt 0 ] && shift
flow_home=${FLOW_HOME:-/opt/orfs/flow}
export PATH="${PATH:-/usr/bin:/bin}:/usr/local/bin:/usr/bin:/bin"
export TMPDIR=/tmp

# CI runs with an empty environment, so every setting is given here. One thread, because CI
# budgets CPU time and two threads spent about a third more of it on the same steps.
orfs() {
  make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" FLOW_DIR="$root/flow" \
    RTL_DIR="$root/rtl" WORK_HOME="$work" NUM_CORES=1 "$@"
}

mkdir -p "$work"
if [ $# -gt 0 ]; then
  orfs "$@"
  exit
fi

# The flow's own output goes to its log, so that only the figures reach stdout
if ! orfs "$work/logs/ihp-sg13g2/rx_logic/base/6_report.log" > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "flow/run.sh: the flow failed, see $work/flow.log" >&2
  exit 1
fi
python3 "$root/flow/figures.py" "$work" --flow-home "$flow_home"

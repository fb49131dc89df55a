#!/bin/sh
set -e

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow

if [ -z "$FLOW_HOME" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "FLOW_HOME does not point at OpenROAD-flow-scripts" >&2
  exit 1
fi

rm -rf "$work"
mkdir -p "$work"
cd "$work"

# abc hangs with a long TMPDIR
export TMPDIR=/tmp

orfs() {
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 "$@"
}

if ! orfs > flow.log 2>&1; then
  tail -n 30 flow.log >&2
  echo "flow failed, log in build/flow/flow.log" >&2
  exit 1
fi

# the run target pipes openroad through tee, so its exit code is lost and
# the figures themselves show whether the report ran.
orfs RUN_SCRIPT="$root/flow/final_report.tcl" run > final_report.log 2>&1 || true
grep '^corner ' final_report.log || true
status=0
for figure in route_violations setup_slack_ns hold_slack_ns leakage_uw; do
  grep "^$figure = -*[0-9]" final_report.log || status=1
done
if [ $status -ne 0 ]; then
  tail -n 30 final_report.log >&2
  echo "final report incomplete, log in build/flow/final_report.log" >&2
fi
exit $status

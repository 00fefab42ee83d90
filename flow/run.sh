#!/bin/sh
set -eu
if [ $# -lt 3 ]; then
  echo "usage: flow/run.sh TOP RUN_FOLDER RTL_FILE..." >&2
  exit 2
fi

top=$1
run=$2
shift 2
root=$(cd "$(dirname "$0")/.." && pwd)

# absolute paths for the stock flow, which runs in the run folder
rtl=""
for file in "$@"; do
  rtl="$rtl $(cd "$(dirname "$file")" && pwd)/$(basename "$file")"
done
export FLOW_TOP="$top"
export FLOW_RTL="${rtl# }"
export FLOW_DIR="$root/flow"
export FLOW_SDC="$root/flow/$top.sdc"
test -f "$FLOW_SDC"

# the stock flow to the final report
# The variables of a calling make would reach the stock flow's make and override these.
unset MAKEFLAGS MFLAGS MAKELEVEL
rm -rf "$run"
mkdir -p "$run"
cd "$run"
status=0
/usr/bin/time -f "elapsed_s = %e\ncpu_s = %U\nsystem_s = %S" -o time.txt \
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$FLOW_DIR/config.mk" WORK_HOME=. finish \
  > flow.log 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
  tail -n 40 flow.log >&2
  echo "the flow failed, see $run/flow.log" >&2
  exit "$status"
fi
cat time.txt

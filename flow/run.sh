#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
if [ -n "${SIGNOFF_DIR:-}" ]; then
    work=$SIGNOFF_DIR/flow
else
    work=$root/build/flow
fi

: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow scripts}"
: "${PDK_ROOT:?PDK_ROOT must point at the process kits}"
[ -f "$root/rtl/osc_check.sv" ] || { echo "rtl/osc_check.sv is missing" >&2; exit 1; }

rm -rf "$work"
mkdir -p "$work/home"

# yosys-abc hangs with a long TMPDIR, and klayout needs a writable HOME
export TMPDIR=/tmp
export HOME=$work/home

status=0
make -C "$work" -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    finish > "$work/make.log" 2>&1 || status=$?
if [ "$status" != 0 ]; then
    tail -n 40 "$work/make.log" >&2
    echo "the flow failed with status $status, log in $work/make.log" >&2
    exit 1
fi

python3 "$root/flow/report.py" "$work"

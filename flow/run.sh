#!/bin/sh
# vigil_cal through Yosys and ORFS: flow/run.sh WORK_DIR
set -eu

if [ $# -ne 1 ]; then
  echo "usage: flow/run.sh WORK_DIR" >&2
  exit 2
fi

FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
flow_dir=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
work_dir=$(cd "$1" && pwd)

# Drop the flags of a calling make (make test, make flow), or its command-line
# variables and jobserver reach the ORFS make as well.
unset MAKEFLAGS MFLAGS MAKELEVEL

make -C "$FLOW_HOME" -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$flow_dir/config.mk" \
  WORK_HOME="$work_dir" \
  NUM_CORES="${NUM_CORES:-2}" \
  finish > "$work_dir/flow.log" 2>&1 || {
    tail -30 "$work_dir/flow.log" >&2
    exit 1
  }

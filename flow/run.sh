#!/usr/bin/env bash
# Usage: flow/run.sh [work folder], by default build/flow, emptied first
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
: "${FLOW_HOME:?FLOW_HOME is not set}"
flow_home=$(realpath -m "$FLOW_HOME")

# The work folder is emptied, so it may be neither the project nor anything in the flow's home
case "$work" in
  / | "$root" | "$(dirname "$root")" | "$flow_home" | "$flow_home"/*)
    echo "flow/run.sh: refusing to empty $work" >&2
    exit 2 ;;
esac
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# Scratch files of yosys-abc go to /tmp, whatever temp folder the caller set
export TMPDIR=/tmp
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish

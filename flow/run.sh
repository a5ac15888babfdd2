#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
[ $# -gt 0 ] && shift
[ $# -gt 0 ] || set -- finish
mkdir -p "$work"
work=$(cd "$work" && pwd)

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow, such as /opt/orfs/flow}"
: "${PDK_ROOT:?PDK_ROOT must hold sky130A}"

# Yosys's abc hangs where TERM is unset or dumb and TMPDIR is a long path.
export TMPDIR=/tmp
case "${TERM:-dumb}" in dumb) export TERM=xterm ;; esac

start=$(date +%s)
make -f "$FLOW_HOME/Makefile" -C "$FLOW_HOME" \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 "$@"
echo "flow: $(( $(date +%s) - start )) s in $work"

#!/usr/bin/env bash
# Runs the kit's stock OpenROAD flow on albrix_logic: flow/run.sh [WORK_DIR] [TARGET]
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
target=${2:-finish}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# Yosys's abc hangs with a long TMPDIR or a dumb terminal
export TMPDIR=/tmp
export TERM=${TERM:-xterm}
[ "$TERM" = dumb ] && export TERM=xterm

start=$(date +%s)
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" "$target"
echo "flow time: $(( $(date +%s) - start )) s"

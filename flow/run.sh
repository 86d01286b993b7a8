#!/usr/bin/env bash
# flow/run.sh [RUN_FOLDER]: rtl/tgc_ramp.sv to GDS through the kit's stock OpenROAD flow;
# results, logs and reports go to RUN_FOLDER (default build/flow), never into $FLOW_HOME
set -euo pipefail
flow=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$flow")
run=${1:-$root/build/flow}
: "${FLOW_HOME:?is not set: the OpenROAD flow scripts of the machine}"
mkdir -p "$run"
run=$(cd "$run" && pwd)
case "$run/" in
  "$root"/build/*) ;;
  "$root"/*) echo "flow/run.sh: $run is in the repository but not under build/" >&2; exit 2 ;;
esac
rm -rf "$run/results" "$run/logs" "$run/reports" "$run/objects"
cd "$run"
export TMPDIR=/tmp
make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" DESIGN_CONFIG="$flow/config.mk" \
  WORK_HOME="$run" NUM_CORES="${NUM_CORES:-3}"

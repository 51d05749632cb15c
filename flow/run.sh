#!/bin/sh
# nq_sleep through the stock flow on ihp-sg13g2; everything it writes goes under build/flow
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"
: "${FLOW_HOME:?FLOW_HOME is not set}"

rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" FLOW_DIR="$root/flow" WORK_HOME="$work" \
  NUM_CORES=2 finish >"$work/flow.log" 2>&1 || {
  tail -n 40 "$work/flow.log" >&2
  echo "flow failed, log in build/flow/flow.log" >&2
  exit 1
}
echo "flow run time $(($(date +%s) - start)) s" >&2

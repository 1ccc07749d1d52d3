#!/usr/bin/env bash
# fracn_logic from RTL to a routed and checked layout in the stock ORFS flow
set -euo pipefail
work=$(realpath -m "${1:-build/flow}")
here=$(cd "$(dirname "$0")" && pwd)
: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"

# Yosys's abc hangs under a dumb terminal or a long TMPDIR
export TMPDIR=/tmp
if [ "${TERM:-dumb}" = dumb ]; then export TERM=xterm; fi

# ORFS does not rebuild when the configuration changes, so every run starts empty
rm -rf "$work"
mkdir -p "$work"
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work")

run_step() {
    local log="$work/$1.log"
    local start=$SECONDS
    if ! "${orfs[@]}" "$1" > "$log" 2>&1; then
        tail -n 40 "$log"
        echo "flow step $1 failed, see $log" >&2
        exit 1
    fi
    echo "flow step $1: $((SECONDS - start)) s"
}

run_step finish

# The kit's minimal deck on the final GDS. Its global density rules judge a finished chip
# and are switched off for this block, which is placed inside the chip.
start=$SECONDS
klayout -zz -rd in_gds="$(ls "$work"/results/*/fracn_logic/base/6_final.gds)" \
    -rd report_file="$work/drc.lyrdb" -rd densityRules=false \
    -r "$FLOW_HOME/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc" > "$work/drc.log" 2>&1 \
    || { tail -n 40 "$work/drc.log"; echo "KLayout DRC failed" >&2; exit 1; }
echo "flow step drc: $((SECONDS - start)) s"

touch "$work/flow.ok"

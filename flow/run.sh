#!/usr/bin/env bash
# ======================================================================================================================
# flow/run.sh: kedra_timing from RTL to checked GDS
# ======================================================================================================================
# Runs the kit's stock flow on flow/config.mk into build/flow, or $SIGNOFF_DIR/flow under signoff (nothing else is
# written), then flow/report.py, which
# prints the figures as `name = number`. Exits non-zero if any step fails or a figure can't be read.
# Usage, from anywhere: bash flow/run.sh [--no-klayout]   (--no-klayout skips the KLayout DRC of the routed GDS)
set -euo pipefail

# ---- paths -----------------------------------------------------------------------------------------------------------
ROOT="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
# WORK_HOME, every output of the flow: the signoff run's own folder when signoff runs it, else build/flow
if [ -n "${SIGNOFF_DIR:-}" ]; then WORK="$SIGNOFF_DIR/flow"; else WORK="$ROOT/build/flow"; fi
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of the kit}"
export TMPDIR=/tmp                                                 # yosys-abc hangs under a long TMPDIR

KLAYOUT_ARG=()
[ "${1:-}" = "--no-klayout" ] && KLAYOUT_ARG=(--no-klayout)

# ---- the flow: a fresh run each time, its log kept in build/flow/flow.log --------------------------------------------
rm -rf "$WORK"
mkdir -p "$WORK"
cd "$WORK"
start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" >"$WORK/flow.log" 2>&1; then
    tail -n 40 "$WORK/flow.log" >&2
    echo "flow/run.sh: the flow failed; its log is $WORK/flow.log" >&2
    exit 1
fi
echo "flow/run.sh: the flow took $(( $(date +%s) - start )) s" >&2

# ---- figures ---------------------------------------------------------------------------------------------------------
cd "$ROOT"
python3 "$ROOT/flow/report.py" --work "$WORK" "${KLAYOUT_ARG[@]}"

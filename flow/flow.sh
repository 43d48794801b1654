#!/usr/bin/env bash
# ==============================================================================
# flow.sh : islet_trim through ORFS, with slack and violations
# ==============================================================================

set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:+$SIGNOFF_DIR/flow}
work=${work:-$root/build/flow}
results=$work/results/ihp-sg13g2/islet_trim/base
reports=$work/reports/ihp-sg13g2/islet_trim/base
log=$work/flow.log

if [[ -z "${FLOW_HOME:-}" || ! -f "$FLOW_HOME/Makefile" ]]; then
  echo "flow: FLOW_HOME does not hold the ORFS Makefile" >&2
  exit 1
fi

# ------------------------------------------------------------------------------
# Flow to finish
# ------------------------------------------------------------------------------

mkdir -p "$work"
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=2 finish > "$log" 2>&1; then
  tail -n 30 "$log" >&2
  echo "flow: ORFS stopped, see $log" >&2
  exit 1
fi

# ------------------------------------------------------------------------------
# Slack and violations on the final database
# ------------------------------------------------------------------------------

# The count holds routing and antenna violations only. Density and fill
# coverage, which only KLayout's deck (make drc) checks, are left out. The
# script's exit status is the bench's.
figures=$work/figures.log
FINAL_DIR=$results REPORT_DIR=$reports \
  openroad -exit -no_init -threads 1 "$root/flow/figures.tcl" > "$figures" 2>&1 || {
  tail -n 30 "$figures" >&2
  echo "flow: the figures script failed, see $figures" >&2
  exit 1
}

python3 "$root/flow/figures.py" "$figures" "$reports/final_drc.rpt"

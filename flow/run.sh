#!/usr/bin/env bash
# ==================================================================================================
# run.sh: controller through ORFS and the kit's DRC
# ==================================================================================================
# usage: flow/run.sh WORK_DIR
set -euo pipefail
work=$(realpath -m "${1:?usage: flow/run.sh WORK_DIR}")
root=$(cd "$(dirname "$0")/.." && pwd)

# A folder left from an earlier run would let make skip its steps.
if [ -e "$work" ] && [ -n "$(ls -A "$work")" ]; then
    echo "flow/run.sh: $work is not empty" >&2
    exit 1
fi
mkdir -p "$work"

export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"

# ---- ORFS: synthesis to routed GDS, then the corner reports -------------------------------------
# Two threads for OpenROAD. yosys's abc hangs with a long TMPDIR or TERM unset.
orfs=(make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk"
      TOMESTORE="$root" WORK_HOME="$work" NUM_CORES=2 TMPDIR=/tmp TERM=xterm)
"${orfs[@]}" finish
"${orfs[@]}" run RUN_SCRIPT="$root/flow/report.tcl" RUN_LOG_NAME_STEM=7_report

# ---- the kit's KLayout DRC, one thread ----------------------------------------------------------
# The main deck and the kit's extra rules, as the kit's own runner does by default. Its density
# rules are left out: they hold over a whole die, whose fill is placed at chip level.
gds="$work/results/ihp-sg13g2/ctrl/base/6_final.gds"
decks="$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc"
mkdir -p "$work/drc"
for deck in ihp-sg13g2.drc rule_decks/sg13g2_maximal.drc; do
    name=$(basename "$deck" .drc)
    klayout -b -r "$decks/$deck" -rd input="$gds" -rd topcell=ctrl -rd threads=1 \
        -rd report="$work/drc/$name.lyrdb" -rd log="$work/drc/$name.drc.log" > "$work/drc/$name.log" 2>&1
done

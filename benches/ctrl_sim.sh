#!/usr/bin/env bash
# ==================================================================================================
# ctrl_sim.sh: controller's bench on the timed model, two simulators
# ==================================================================================================
# The command of bench ctrl_sim (rows ctrl_icarus and ctrl_verilator): tests/ctrl/tb_tomestore.sv in
# Icarus Verilog and in Verilator, in $SIGNOFF_DIR (build/ctrl_sim by hand). It prints each
# simulator's failure count; a build or a run that breaks, or a count that is missing, exits
# non-zero.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/ctrl_sim}
mkdir -p "$out"
cd "$root"
sources=(rtl/ctrl.sv model/tomestore_core.sv model/tomestore.sv tests/ctrl/tb_tomestore.sv)

# Icarus
iverilog -g2012 -o "$out/tb_tomestore.vvp" "${sources[@]}" > "$out/icarus.log" 2>&1
vvp -n "$out/tb_tomestore.vvp" >> "$out/icarus.log" 2>&1

# Verilator, one job
rm -rf "$out/verilator"
verilator --binary --timing -j 1 --top-module tb_tomestore -Mdir "$out/verilator" "${sources[@]}" \
    > "$out/verilator.log" 2>&1
"$out/verilator/Vtb_tomestore" >> "$out/verilator.log" 2>&1

for sim in icarus verilator; do
    grep -h '^tb_tomestore:' "$out/$sim.log" >&2 || true
    count=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$out/$sim.log")
    if [ -z "$count" ]; then
        echo "ctrl_sim: no failure count in $out/$sim.log" >&2
        exit 1
    fi
    echo "failures_$sim = $count"
done

#!/usr/bin/env bash
# ==================================================================================================
# ctrl_sim.sh: controller's bench on the timed model, two simulators
# ==================================================================================================
# The command of bench ctrl_sim (rows ctrl_icarus and ctrl_verilator): tests/ctrl/tb_tomestore.sv in
# Icarus Verilog and in Verilator, in $SIGNOFF_DIR (build/ctrl_sim by hand), once for each power-up
# reset (RST_N asserted at 2 ns, low from time zero, low from time zero with CLK stopped). It prints
# each simulator's failure count over the three; a build or a run that breaks, or a count that is
# missing, exits non-zero.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/ctrl_sim}
mkdir -p "$out"
cd "$root"
sources=(rtl/ctrl.sv model/tomestore_core.sv model/tomestore.sv tests/ctrl/tb_tomestore.sv)

# LOW_AT_ZERO and CLOCK_LATE of each reset case
cases=("0 0" "1 0" "1 1")

for sim in icarus verilator; do
    total=0
    for case in "${cases[@]}"; do
        read -r low late <<< "$case"
        name=$sim.reset$low$late
        if [ $sim = icarus ]; then
            iverilog -g2012 -Ptb_tomestore.LOW_AT_ZERO=$low -Ptb_tomestore.CLOCK_LATE=$late \
                -o "$out/$name.vvp" "${sources[@]}" > "$out/$name.log" 2>&1
            vvp -n "$out/$name.vvp" >> "$out/$name.log" 2>&1
        else
            rm -rf "$out/$name"
            verilator --binary --timing -j 1 --top-module tb_tomestore -GLOW_AT_ZERO=$low \
                -GCLOCK_LATE=$late -Mdir "$out/$name" "${sources[@]}" > "$out/$name.log" 2>&1
            "$out/$name/Vtb_tomestore" >> "$out/$name.log" 2>&1
        fi
        grep -h '^tb_tomestore' "$out/$name.log" >&2 || true
        count=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$out/$name.log")
        if [ -z "$count" ]; then
            echo "ctrl_sim: no failure count in $out/$name.log" >&2
            exit 1
        fi
        total=$((total + count))
    done
    echo "failures_$sim = $total"
done

#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"
iverilog=${IVERILOG:-iverilog}

run() {
    local name=$1
    "$iverilog" -g2012 -o "$work/$name.vvp" rtl/dm_ctrl.sv "tb/$name.sv" >"$work/$name.build.log" 2>&1 || {
        cat "$work/$name.build.log" >&2
        echo "$name did not compile" >&2
        exit 1
    }
    vvp -n "$work/$name.vvp" >"$work/$name.log" 2>&1 || {
        tail -20 "$work/$name.log" >&2
        echo "$name did not run" >&2
        exit 1
    }
    grep -q 'finish called' "$work/$name.log" || {
        echo "$name did not reach its end" >&2
        exit 1
    }
}

figure() {
    local value
    value=$(sed -n "s/^$2 = \([0-9][0-9]*\)$/\1/p" "$work/$1.log" | tail -1)
    [[ -n $value ]] || {
        echo "$1 printed no $2" >&2
        exit 1
    }
    echo "$value"
}

run dm_ctrl_tb
run dm_ctrl_reset_tb
run dm_ctrl_modes_tb

bench_failures=$(figure dm_ctrl_tb failures)
reset_failures=$(figure dm_ctrl_reset_tb reset_failures)
unknowns=$(figure dm_ctrl_reset_tb reset_unknowns)
modes_failures=$(figure dm_ctrl_modes_tb modes_failures)
modes_unknowns=$(figure dm_ctrl_modes_tb modes_unknowns)
grep -h 'INT_RST\|samples over' "$work/dm_ctrl_tb.log" "$work/dm_ctrl_reset_tb.log" | head -30 >&2
grep -h ' rig' "$work/dm_ctrl_modes_tb.log" | head -60 >&2
echo "failures = $((bench_failures + reset_failures + modes_failures))"
echo "reset_unknowns = $((unknowns + modes_unknowns))"

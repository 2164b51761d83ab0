#!/bin/sh
# SAR testbench and reset test in Icarus, compiled from source
set -u

dir=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
status=0

run() {
    name=$1
    figure=$2
    shift 2
    if ! iverilog -g2012 -Wall -o "$dir/$name.vvp" "$@" > "$dir/$name.compile.log" 2>&1; then
        cat "$dir/$name.compile.log"
        echo "$name: compilation failed"
        status=1
        return
    fi
    if ! vvp -n "$dir/$name.vvp" > "$dir/$name.log" 2>&1; then
        tail -20 "$dir/$name.log"
        echo "$name: simulation failed"
        status=1
        return
    fi
    grep -E '^(FAIL|unknown) ' "$dir/$name.log" | head -50
    line=$(grep -E "^$figure = [0-9]+$" "$dir/$name.log")
    if [ "$(printf '%s\n' "$line" | grep -c .)" -ne 1 ]; then
        echo "$name: no single line $figure = N"
        status=1
        return
    fi
    echo "$line"
}

run sar_tb failures rtl/zander_sar.sv rtl/zander_sar_tb.sv
run sar_reset_tb unknown_outputs rtl/zander_sar.sv rtl/zander_sar_reset_tb.sv
exit $status

#!/bin/sh
# Controller testbench around the model in Icarus; prints failures and reset_unknowns.
set -eu
out=${SIGNOFF_DIR:-build/logic}
cases=${LOGIC_CASES:-tests/cases/logic}
mkdir -p "$out"
iverilog -g2012 -Wall -o "$out/tb_lanca_ctrl.vvp" tests/logic/tb_lanca_ctrl.sv model/lanca_model.sv rtl/lanca_ctrl.sv
if ! vvp -n "$out/tb_lanca_ctrl.vvp" "+cases=$cases" > "$out/logic.log" 2>&1; then
    grep -E '^(FAIL|FATAL|ERROR)' "$out/logic.log" >&2 || true
    echo "logic bench: vvp stopped; see $out/logic.log" >&2
    exit 1
fi
grep -E '^FAIL' "$out/logic.log" >&2 || true
grep -E '^(failures|reset_unknowns) = [0-9]+$' "$out/logic.log" > "$out/figures.txt" || true
if [ "$(wc -l < "$out/figures.txt")" -ne 2 ]; then
    echo "logic bench: figures missing from $out/logic.log" >&2
    exit 1
fi
cat "$out/figures.txt"

#!/bin/sh
# Controller bench in Icarus; prints failures and reset_unknowns.
set -eu
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"
iverilog -g2012 -Wall -o "$out/tb_lanca_ctrl.vvp" tests/logic/tb_lanca_ctrl.sv rtl/lanca_ctrl.sv
vvp -n "$out/tb_lanca_ctrl.vvp" > "$out/logic.log"
grep -E '^FAIL' "$out/logic.log" >&2 || true
grep -E '^(failures|reset_unknowns) = [0-9]+$' "$out/logic.log" > "$out/figures.txt" || true
if [ "$(wc -l < "$out/figures.txt")" -ne 2 ]; then
    echo "logic bench: figures missing from $out/logic.log" >&2
    exit 1
fi
cat "$out/figures.txt"

#!/bin/sh
# Logic bench: the self-checking RTL testbench in Icarus, with its reset test.
# The testbench ends with $fatal on a failed check after printing its counts,
# so a non-zero exit with both counts printed is a measured failure, and
# anything else is a broken run.
set -u
image="$SIGNOFF_DIR/tb_sar_ctrl"
iverilog -g2012 -I tests/rtl -o "$image" tests/rtl/tb_sar_ctrl.sv rtl/sar_ctrl.sv || exit 1
vvp -n "$image" > "$SIGNOFF_DIR/logic.log" 2>&1
grep -E '^(failures|unknown_outputs) = [0-9]+$' "$SIGNOFF_DIR/logic.log" > "$SIGNOFF_DIR/counts.txt"
[ "$(wc -l < "$SIGNOFF_DIR/counts.txt")" -eq 2 ] || { cat "$SIGNOFF_DIR/logic.log" >&2; exit 1; }
cat "$SIGNOFF_DIR/counts.txt"

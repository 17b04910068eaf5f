#!/bin/sh
# Runs sar_ctrl through the stock OpenROAD flow into DIR, up to the routed
# database and its final timing and route reports.
set -eu
[ $# -eq 1 ] || { echo "usage: flow/run.sh DIR" >&2; exit 2; }
[ -n "${FLOW_HOME:-}" ] || { echo "flow/run.sh: FLOW_HOME is not set" >&2; exit 1; }

here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)

# yosys-abc hangs with a long TMPDIR or a dumb terminal.
export TMPDIR=/tmp
export TERM="${TERM:-xterm}"
[ "$TERM" = dumb ] && export TERM=xterm

# An earlier run's results would be taken as up to date.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# The flow's own LVS fails as installed, so we stop at the final report.
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" finish

#!/bin/sh
# Flow bench: the logic through the stock OpenROAD flow, with the worst slack
# over its slow and fast corners and the router's violations.
set -u
work="$SIGNOFF_DIR/orfs"
if ! flow/run.sh "$work" > "$SIGNOFF_DIR/flow.log" 2>&1; then
    tail -n 40 "$SIGNOFF_DIR/flow.log" >&2
    exit 1
fi
exec python3 -m rowtick.flow_report "$work"

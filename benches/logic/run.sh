#!/usr/bin/env bash
# Logic bench: the trim search bench and the reset test in Icarus, printing failures and unknown_outputs
set -euo pipefail
cd "$(dirname "$0")/../.."

if [ -n "${SIGNOFF_DIR:-}" ]; then
    work="$SIGNOFF_DIR"
else
    work=$(mktemp -d)
    trap 'rm -rf "$work"' EXIT
fi

# compile
sources=(rtl/trim_search.sv model/hatrex_model.sv benches/logic/*.sv)
iverilog -g2012 -s trim_search_tb -o "$work/trim_search_tb.vvp" "${sources[@]}"
iverilog -g2012 -s reset_tb -o "$work/reset_tb.vvp" "${sources[@]}"

status=0
timeout 600 vvp -n "$work/trim_search_tb.vvp" > "$work/trim_search_tb.log" 2>&1 || status=1
timeout 120 vvp -n "$work/reset_tb.vvp" > "$work/reset_tb.log" 2>&1 || status=1

# figures
python3 tools/logic.py --reset "$work/reset_tb.log" "$work/trim_search_tb.log" || status=1
if [ "$status" -ne 0 ]; then
    echo "logic: a simulation or its log failed" >&2
fi
exit "$status"

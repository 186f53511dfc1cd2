#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run_logic.sh -- sequencer testbench and reset test in Icarus
# ---------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "error: $tool is not installed" >&2; exit 1; }
done

work=${SIGNOFF_DIR:-build/rtl/logic}
mkdir -p "$work"

# Build
iverilog -g2012 -o "$work/bench.vvp" rtl/refbuf_ctrl_tb.sv rtl/refbuf_ctrl.sv
iverilog -g2012 -o "$work/reset.vvp" rtl/refbuf_ctrl_reset_tb.sv rtl/refbuf_ctrl.sv

# Run
vvp -n "$work/bench.vvp" > "$work/bench.log" || { cat "$work/bench.log" >&2; exit 1; }
vvp -n "$work/reset.vvp" > "$work/reset.log" || { cat "$work/reset.log" >&2; exit 1; }
grep -h '^FAIL\|^UNKNOWN' "$work/bench.log" "$work/reset.log" | head -20 >&2 || true

# Figures, each printed exactly once
figure() {
    local values
    values=$(sed -n "s/^$1 = \([0-9][0-9]*\)$/\1/p" "$2")
    if [ "$(printf '%s\n' "$values" | grep -c .)" -ne 1 ]; then
        echo "error: no single '$1' line in $2" >&2
        exit 1
    fi
    printf '%s\n' "$values"
}

checks=$(figure checks "$work/bench.log")
[ "$checks" -gt 0 ] || { echo "error: the testbench made no checks" >&2; exit 1; }
echo "checks = $checks" >&2
echo "failures = $(figure failures "$work/bench.log")"
echo "unknowns = $(figure unknowns "$work/reset.log")"

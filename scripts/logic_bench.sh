#!/usr/bin/env bash
set -euo pipefail

cd "$(dirname "$0")/.."

out=build/logic/bench
cells=${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/verilog

die() {
    echo "logic_bench: $*" >&2
    exit 2
}

# TOOLS
for tool in iverilog vvp yosys; do
    command -v "$tool" > /dev/null || die "$tool not found"
done
[ -f "$cells/sky130_fd_sc_hd.v" ] || die "no cell models under $cells"

rm -rf "$out"
mkdir -p "$out"

# Runs one bench and prints the number after its NAME = line. A bench that
# does not compile, stops early or never prints that line is an error.
run() {
    local name=$1 figure=$2 value
    shift 2
    iverilog -g2012 -o "$out/$name.vvp" "$@" > "$out/$name.compile.log" 2>&1 \
        || { cat "$out/$name.compile.log" >&2; die "$name does not compile"; }
    vvp -n "$out/$name.vvp" > "$out/$name.log" 2>&1 \
        || { tail -20 "$out/$name.log" >&2; die "$name stopped"; }
    grep -E '^(FAIL|unknown output)' "$out/$name.log" | sed "s/^/$name: /" >&2 || true
    value=$(sed -n "s/^$figure = \([0-9][0-9]*\)\$/\1/p" "$out/$name.log" | tail -1)
    [ -n "$value" ] || die "$name printed no $figure"
    echo "$value"
}

# SYNTHESIS
TMPDIR=/tmp yosys -q -l "$out/synth.log" -c scripts/synth.tcl > /dev/null 2>&1 \
    || { tail -20 "$out/synth.log" >&2; die "synthesis failed"; }

# RTL AND GATE-LEVEL BENCHES
gates=(-DFUNCTIONAL -DUNIT_DELAY=#0.05 "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"
       build/logic/frolc_counter.v)

rtl_failures=$(run rtl_check failures tb/frolc_counter_tb.sv rtl/frolc_counter.sv)
gate_failures=$(run gate_check failures "${gates[@]}" tb/frolc_counter_tb.sv)
rtl_unknown=$(run rtl_reset unknown_outputs tb/frolc_counter_reset_tb.sv rtl/frolc_counter.sv)
gate_unknown=$(run gate_reset unknown_outputs "${gates[@]}" tb/frolc_counter_reset_tb.sv)

echo "failures = $((rtl_failures + gate_failures))"
echo "unknown_outputs = $((rtl_unknown + gate_unknown))"

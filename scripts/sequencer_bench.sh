#!/usr/bin/env bash
# Sequencer testbench and reset test in Icarus, from the project root
set -euo pipefail
work=${SIGNOFF_DIR:-build/sequencer_bench}
mkdir -p "$work"
kit=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
netlist=build/sequencer/sequencer.v
compile=(iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1)
models=("$kit/primitives.v" "$kit/sky130_fd_sc_hd.v")

# Print one figure from a log, and fail when it is missing
figure() {
    local value
    value=$(sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p" "$2" | tail -n 1)
    [[ -n $value ]] || { echo "sequencer: no $1 in $2" >&2; exit 1; }
    echo "$value"
}

# Self-checking testbench on the RTL
"${compile[@]}" -o "$work/bench.vvp" tb/sequencer_tb.sv rtl/sequencer.sv "${models[@]}"
vvp -n "$work/bench.vvp" > "$work/bench.log"
failures=$(figure failures "$work/bench.log")

# Reset test on the RTL and on the gate netlist, each entered both ways
test -s "$netlist" || { echo "sequencer: no gate netlist $netlist (make sequencer)" >&2; exit 1; }
unknown=0
for design in rtl "$netlist"; do
    if [[ $design == rtl ]]; then source=rtl/sequencer.sv; name=rtl; else source=$design; name=gates; fi
    "${compile[@]}" -o "$work/reset_$name.vvp" tb/sequencer_reset_tb.sv "$source" "${models[@]}"
    for entry in pd_raised pd_from_start; do
        log=$work/reset_${name}_$entry.log
        vvp -n "$work/reset_$name.vvp" "+$entry" > "$log"
        count=$(figure unknown_outputs "$log")
        echo "reset test, $name, $entry: $count unknown"
        unknown=$((unknown + count))
    done
done

grep -h '^normal wake-ups' "$work/bench.log" || true
echo "failures = $failures"
echo "unknown_outputs = $unknown"

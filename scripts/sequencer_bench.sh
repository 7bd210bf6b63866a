#!/usr/bin/env bash
# Sequencer testbench and reset test in Icarus, from the project root
set -euo pipefail
work=${SIGNOFF_DIR:-build/sequencer_bench}
mkdir -p "$work"
kit=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
netlist=build/sequencer/sequencer.v
compile=(iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1)
models=("$kit/primitives.v" "$kit/sky130_fd_sc_hd.v")

test -s "$netlist" || { echo "sequencer: no gate netlist $netlist (make sequencer)" >&2; exit 1; }
bench_logs=()
reset_logs=()
for name in rtl gates; do
    if [[ $name == rtl ]]; then source=rtl/sequencer.sv; settle=2.0; else source=$netlist; settle=5.0; fi

    # Testbench against the reference model
    # The kit's unit delays put the gate outputs up to 5 ns behind the clock.
    "${compile[@]}" -Psequencer_tb.OUTPUT_DELAY=$settle -o "$work/bench_$name.vvp" \
        tb/sequencer_tb.sv "$source" "${models[@]}"
    vvp -n "$work/bench_$name.vvp" > "$work/bench_$name.log"
    bench_logs+=("$work/bench_$name.log")

    # Reset test, entered both ways
    "${compile[@]}" -o "$work/reset_$name.vvp" tb/sequencer_reset_tb.sv "$source" "${models[@]}"
    for entry in pd_raised pd_from_start; do
        log=$work/reset_${name}_$entry.log
        vvp -n "$work/reset_$name.vvp" "+$entry" > "$log"
        reset_logs+=("$log")
    done
done

# Both figures are sums over the RTL and the gates
grep -h -e '^normal wake-ups' -e '^clear after' "$work/bench_rtl.log" || true
tclsh scripts/sequencer_figures.tcl bench "${bench_logs[*]}" "${reset_logs[*]}"

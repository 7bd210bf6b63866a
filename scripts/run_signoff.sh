#!/usr/bin/env bash
# Runs `signoff run` on every configuration in signoff/, prints the CPU time of
# each ngspice run and the pending list. Fails when a run ends in FAIL or ERROR
# or a run's time cannot be read.
set -uo pipefail
cd "$(dirname "$0")/.."
status=0
for config in signoff/*.toml; do
    case "$config" in *.limits.toml) continue ;; esac
    name=$(basename "$config" .toml)
    echo "== signoff run $config"
    signoff run "$config" | tee "build/signoff-$name.log"
    result=${PIPESTATUS[0]}
    times
    echo "== run times of $name (s)"
    tclsh scripts/cpu_report.tcl "build/signoff/$name" || status=1
    [ "$result" -eq 0 ] || status=1
done
echo "== signoff/pending"
cat signoff/pending
exit $status

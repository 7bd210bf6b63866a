#!/usr/bin/env bash
# Runs `signoff run` on every configuration in signoff/, prints the time of
# each ngspice run and the pending list. Fails when a run ends in FAIL or ERROR.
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
    # each run is one single-threaded ngspice process: from its deck's writing
    # to its log's last line is that process's time
    echo "== run times of $name (s)"
    total=0
    while read -r deck; do
        folder=$(dirname "$deck")
        log="$folder/run.log"
        [ -f "$log" ] || continue
        seconds=$(( $(stat -c %Y "$log") - $(stat -c %Y "$deck") ))
        total=$(( total + seconds ))
        printf '%6d  %s\n' "$seconds" "${folder#build/signoff/$name/}"
    done < <(find "build/signoff/$name" -name run.sp | sort)
    echo "   total $total s"
    [ "$result" -eq 0 ] || status=1
done
echo "== signoff/pending"
cat signoff/pending
exit $status

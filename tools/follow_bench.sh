#!/bin/bash
# Bench log follower

# Usage: tools/follow_bench.sh FOLDER signoff sim CONFIG BENCH ...
# Runs signoff sim and shows the log of each bench run under FOLDER, signoff's --out folder, as it grows.
# signoff writes the bench's output only to that log, and prints its own summary once the bench has ended.

if [ $# -lt 2 ]; then
    echo "usage: $0 FOLDER signoff sim CONFIG BENCH ..." >&2
    exit 2
fi
folder=$1
shift

# Mark the start, since signoff empties FOLDER only once it has read its configuration
marker=$(mktemp)
summary=$(mktemp)
trap 'rm -f "$marker" "$summary"' EXIT

# Start signoff, holding back its summary until the logs have been shown
"$@" >"$summary" 2>&1 &
signoff=$!

# Pass an interrupt on as SIGTERM. A script's background job ignores SIGINT, so signoff would keep running.
trap 'kill -TERM $signoff 2>/dev/null' INT TERM HUP

# Show each new log of a bench run from its start
followed=" "
follow_new_logs() {
    local log
    while read -r log; do
        case $followed in
            *" $log "*) ;;
            *)
                echo "follow_bench: showing $log"
                tail --pid=$signoff -n +1 -f "$log" &
                followed="$followed$log "
                ;;
        esac
    done < <(find "$folder/spec" -mindepth 3 -maxdepth 3 \( -name command.log -o -name run.log \) -newer "$marker" 2>/dev/null | sort)
}

# Follow the logs while signoff runs
while kill -0 $signoff 2>/dev/null; do
    follow_new_logs
    sleep 1
done

# Collect signoff's status, waiting again after an interrupt
wait $signoff
status=$?
while kill -0 $signoff 2>/dev/null; do
    wait $signoff
    status=$?
done

# Show any log that appeared in the last second, let the logs end, then show signoff's summary
follow_new_logs
wait
cat "$summary"
exit $status

#!/bin/sh
# Sample the ngspice processes of a CI run every 20 s by where they run
#   sh doc/runs/cores.sh LOG CLONE
# LOG gets one line a sample: the processes of signoff's own runs (run
# folders under build/signoff), of the project's direct runs (elsewhere in
# build) and of other folders. It runs until it is stopped.
out=$1
root=$2
while true; do
    own=0
    direct=0
    other=0
    for p in $(pgrep -x ngspice); do
        folder=$(readlink /proc/$p/cwd 2>/dev/null)
        case "$folder" in
            "$root"/build/signoff*) own=$((own + 1)) ;;
            "$root"/build/*) direct=$((direct + 1)) ;;
            *) other=$((other + 1)) ;;
        esac
    done
    echo "$(date +%H:%M:%S) signoff $own direct $direct other $other" >> "$out"
    sleep 20
done

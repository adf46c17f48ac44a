#!/bin/sh
# Stop the calling ngspice run unless every named file exists
# Icarus can hang on a file that it cannot open, so a d_cosim deck calls this before its run.
for file in "$@"; do
    [ -f "$file" ] && continue
    echo "error: no $file" >&2

    # find ngspice among the callers, since the shell that ngspice starts may stand between
    caller=$PPID
    while [ "$caller" -gt 1 ] && [ "$(cat /proc/$caller/comm)" != ngspice ]; do
        caller=$(cut -d ' ' -f 4 /proc/$caller/stat)
    done
    [ "$caller" -gt 1 ] && kill -TERM "$caller"
    exit 1
done

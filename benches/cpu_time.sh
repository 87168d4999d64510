#!/bin/sh
# ------------------------------------------------------------------------------
# cpu_time.sh     print the CPU seconds of the calling ngspice
# ------------------------------------------------------------------------------
# Called from a deck's control section as `shell sh $ROOT/benches/cpu_time.sh`.
# ngspice starts it through one or two shells, so the parents are walked up
# to the ngspice process. ps gives whole seconds of user and system time.
pid=$$
while [ "$pid" -gt 1 ]; do
    [ "$(ps -o comm= -p "$pid")" = ngspice ] && break
    pid=$(ps -o ppid= -p "$pid" | tr -d ' ')
done
if [ "$pid" -le 1 ]; then
    echo "cpu_time: no ngspice process among the callers" >&2
    exit 1
fi
echo "cpu_s = $(ps -o times= -p "$pid" | tr -d ' ')"

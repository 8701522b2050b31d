#!/bin/sh
# usage: sta_load.sh CASE_FOLDER
# OpenSTA adds a bidirectional driver pin's own capacitance of each edge to its load; the project's pad
# tables are indexed on that rule.
set -u
log=$(sta -no_init -no_splash -exit "$1/load.tcl" 2>&1) || { echo "$log"; exit 1; }
rise=$(printf '%s\n' "$log" | sed -n '/A ^ -> PAD ^/,/^Delay/p' | grep '^Delay')
fall=$(printf '%s\n' "$log" | sed -n '/A v -> PAD v/,/^Delay/p' | grep '^Delay')
[ "$rise" = "Delay = 6.000" ] && [ "$fall" = "Delay = 6.200" ] || { echo "$log"; echo "rise: $rise, fall: $fall"; exit 1; }
echo "rising load 6.000 pF, falling load 6.200 pF"

#!/bin/sh
# usage: reduce_refused.sh ELSPREAD LINE FOLDER
# A reduction at one iteration from a point near s0 T = 10 misses the in-band check, so reduce must fail
# with its own message and leave no model behind.
set -u
elspread=$1
line=$2
model=$3/refused_model.sp
rm -f "$model" "$model.partial"
if "$elspread" reduce "$line" --order 1 --s0 1.8e10 -o "$model" > /dev/null 2> "$model.err"; then
    echo "reduce wrote a model that should have been refused"
    exit 1
fi
grep -q "no model written" "$model.err" || { echo "reduce failed for another reason:"; cat "$model.err"; exit 1; }
if [ -e "$model" ] || [ -e "$model.partial" ]; then
    echo "a refused model left a file behind"
    exit 1
fi
echo "refused with no file written"

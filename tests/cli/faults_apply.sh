#!/bin/sh
# usage: faults_apply.sh SOURCE
# Every planted fault must still apply to the sources, or signoff's faults check stops on it.
set -u
cd "$1" || exit 1
found=0
failed=0
for patch in tests/faults/*.patch; do
    [ -e "$patch" ] || continue
    found=$((found + 1))
    if ! git apply --check "$patch" 2> /dev/null; then
        echo "faults_apply: $patch no longer applies"
        failed=1
    fi
done
[ "$found" -gt 0 ] || { echo "faults_apply: no patch in tests/faults"; exit 1; }
[ "$failed" = 0 ] || exit 1
echo "faults_apply: $found patches apply"

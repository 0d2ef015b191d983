#!/usr/bin/env bash
# Run one step of make check and print its time
set -uo pipefail
name=$1
shift
started=$(date +%s)
echo "== $name"
"$@"
status=$?
echo "== $name: $(( $(date +%s) - started )) s, exit $status"
exit $status

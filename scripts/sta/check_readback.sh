#!/usr/bin/env bash
# OpenSTA read-back check
set -uo pipefail

# Resolve the libraries before leaving the caller's folder
libraries=()
for library in "$@"; do
  libraries+=("$(realpath -m "$library")")
done
cd "$(dirname "$0")/../.."
root=$(pwd)
if [ ${#libraries[@]} -eq 0 ]; then
  for pair in sky130_fd_sc_hd__tt_025C_1v80 sky130_fd_sc_hd__ff_100C_1v95 \
              sky130_fd_sc_hdll__tt_025C_1v80 sky130_fd_sc_hdll__ff_100C_1v95; do
    libraries+=("$root/build/lib/fresh/$pair.lib")
  done
fi

command -v sta >/dev/null || { echo "check_readback: sta is not on PATH" >&2; exit 1; }

scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
failed=0

# Parse the written values
readable=()
written=()
for library in "${libraries[@]}"; do
  name=$(basename "$library" .lib)
  if [ ! -f "$library" ]; then
    echo "FAIL $name: $library not found"
    failed=$((failed + 1))
    continue
  fi
  table="$scratch/written_${#written[@]}.txt"
  if ! python3 scripts/sta/written_caps.py "$library" >"$table" 2>"$scratch/parse.txt"; then
    echo "FAIL $name: $(head -n 1 "$scratch/parse.txt")"
    failed=$((failed + 1))
    continue
  fi
  readable+=("$library")
  written+=("$table")
done

# Read the libraries back in OpenSTA
if [ ${#readable[@]} -gt 0 ]; then
  names=$(printf '%s, ' "${readable[@]##*/}")
  echo "check_readback: OpenSTA reads ${names%, }"
  READBACK_LIBERTY="${readable[*]}" sta -no_init -no_splash -exit scripts/sta/readback.tcl \
    >"$scratch/readback.txt" 2>&1
  status=$?
  grep -v -E '^\S+ \S+ \S+ rise ' "$scratch/readback.txt" | grep -v '^\s*$' | sed 's/^/  sta: /'
  if [ $status -ne 0 ]; then
    echo "FAIL OpenSTA stopped with status $status, ${#readable[@]} libraries unchecked"
    failed=$((failed + ${#readable[@]}))
    written=()
  fi
fi

# Compare one pin per cell
for index in "${!written[@]}"; do
  name=$(basename "${readable[$index]}" .lib)
  awk -v name="$name" -f scripts/sta/compare_caps.awk <(grep -E '^\S+ \S+ \S+ rise ' "$scratch/readback.txt") "${written[$index]}" || failed=$((failed + 1))
done

echo "check_readback: $((${#libraries[@]} - failed)) of ${#libraries[@]} libraries read back"
[ $failed -eq 0 ]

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
  awk -v name="$name" '
      function within(read, wrote) {
        difference = read - wrote
        if (difference < 0) difference = -difference
        limit = 1e-3 * (wrote < 0 ? -wrote : wrote) + 1e-6
        return difference <= limit
      }
      FILENAME == ARGV[1] {
        if ($4 != "rise" || $6 != "fall" || NF != 7) { print "FAIL " name ": unparsed read-back line: " $0; unparsed++; next }
        key = $1 " " $2 " " $3
        read_rise[key] = $5
        read_fall[key] = $7
        next
      }
      {
        key = $1 " " $2 " " $3
        pins++
        if (!(key in read_rise)) { print "FAIL " name ": " $2 "/" $3 " missing from the read-back"; bad++; next }
        outcome = "ok  "
        if (!within(read_rise[key], $5) || !within(read_fall[key], $7)) { outcome = "FAIL"; bad++ }
        cell = $2
        sub(/.*__/, "", cell)
        printf "%s %s %s %s rise %s fall %s fF, written %s %s\n", outcome, name, cell, $3, read_rise[key], read_fall[key], $5, $7
      }
      END {
        if (pins == 0) { print "FAIL " name ": no pins to compare"; exit 1 }
        if (unparsed > 0) { print "FAIL " name ": " unparsed " unparsed read-back lines"; exit 1 }
        if (bad > 0) { print "FAIL " name ": " bad " of " pins " pins missing or off"; exit 1 }
        print "ok   " name ": " pins " pins within 0.1 % + 1e-6 fF"
      }' <(grep -E '^\S+ \S+ \S+ rise ' "$scratch/readback.txt") "${written[$index]}" || failed=$((failed + 1))
done

echo "check_readback: $((${#libraries[@]} - failed)) of ${#libraries[@]} libraries read back"
[ $failed -eq 0 ]

#!/usr/bin/env bash
# Cases for scripts/check-pending.sh, each in a scratch copy of the project's layout
set -uo pipefail
source_dir=$(cd "$(dirname "$0")/../.." && pwd)
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
failures=0
passed=0

# run the guard on one pending list and Makefile; expect the given exit status
expect() {
  local want=$1 name=$2 pending=$3 makefile=$4 configuration=${5:-}
  local folder="$scratch/$name"
  mkdir -p "$folder/scripts" "$folder/signoff"
  cp "$source_dir/scripts/check-pending.sh" "$folder/scripts/"
  printf '%b' "$pending" > "$folder/signoff/pending"
  printf '%b' "$makefile" > "$folder/Makefile"
  [ -z "$configuration" ] || printf '%b' "$configuration" > "$folder/signoff/aged.toml"
  "$folder/scripts/check-pending.sh" >"$folder/out.txt" 2>&1
  local got=$?
  local outcome=fail
  [ $got -eq 0 ] && outcome=pass
  if [ "$want" = "$outcome" ]; then
    echo "ok   $name"
    passed=$((passed + 1))
  else
    echo "FAIL $name: expected $want, exit $got"
    sed 's/^/     /' "$folder/out.txt"
    failures=$((failures + 1))
  fi
}

plain='all:\n\techo\n'
with_direct='check-direct:\n\techo\n'

expect pass unbuilt-gate-may-stand 'own:direct-check  not built: the direct check\n' "$plain"
expect fail built-gate-stands 'own:direct-check  not built: the direct check\n' "$with_direct"
expect fail gate-without-reason 'own:direct-check  waived for now\n' "$plain"
expect fail signoff-arcs-row 'probecap:arcs:sky130_fd_sc_hd__inv_2/tt_025C_1v80/capacitance/A  too high\n' "$plain"
expect fail signoff-reference-row 'probecap:reference  median\n' "$plain"
expect fail idvg-gate-built 'own:idvg-shift  not built: the Id-Vg proof\n' 'idvg: prepare\n\techo\n'
expect pass other-rows 'probecap:liberty:ff_100C_1v95/present  not built: ff\n# comment\n\nown:cache  not built: cache\n' "$plain"

# the inversion-voltage shift error and sign rows never stand, by name or by pattern; the range row may
aged='name = "aged"\n\n[[spec]]\nname = "hd_inv_2_shift_error"\nmin = -22\n\n[[spec]]\nname = "hd_inv_2_sign"\n\n[[spec]]\nname = "hd_inv_2_range"\n\n[[bench]]\nname = "hd_inv_2_sign_bench"\n'
expect pass vinv-range-row 'aged:spec:hd_inv_2_range  miss: outside the range at ss\n' "$plain" "$aged"
expect fail vinv-shift-row 'aged:spec:hd_inv_2_shift_error  miss: beyond the bound\n' "$plain" "$aged"
expect fail vinv-sign-row 'aged:spec:hd_inv_2_sign  miss: signs differ\n' "$plain" "$aged"
expect fail vinv-row-pattern 'aged:spec:hd_inv_2_*  miss: every row\n' "$plain" "$aged"
expect pass vinv-bench-name 'aged:spec:hd_inv_2_sign_bench  miss: a bench, not a row\n' "$plain" "$aged"

# a missing list fails
mkdir -p "$scratch/missing/scripts"
cp "$source_dir/scripts/check-pending.sh" "$scratch/missing/scripts/"
if "$scratch/missing/scripts/check-pending.sh" >/dev/null 2>&1; then
  echo "FAIL missing-list: passed"; failures=$((failures + 1))
else
  echo "ok   missing-list"; passed=$((passed + 1))
fi

echo "$passed passed, $failures failed"
[ $failures -eq 0 ]

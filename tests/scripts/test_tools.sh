#!/usr/bin/env bash
# Yosys and OpenSTA check cases
set -uo pipefail
source_dir=$(cd "$(dirname "$0")/../.." && pwd)
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
export MAP_ROOT="$scratch/map"
failures=0
passed=0
pair=sky130_fd_sc_hd__tt_025C_1v80
cells="inv_2 nand3_2 a21oi_2 mux2i_1 xor2_1 ebufn_4 dfrtp_1"

# Run a check and expect pass, or fail with a reason that matches a pattern
expect() {
  local want=$1 name=$2 reason=$3
  shift 3
  "$@" >"$scratch/$name.txt" 2>&1
  local got=$?
  local outcome=fail
  [ $got -eq 0 ] && outcome=pass
  if [ "$want" = "$outcome" ] && { [ "$want" = pass ] || grep -q -E "$reason" "$scratch/$name.txt"; }; then
    echo "ok   $name"
    passed=$((passed + 1))
  else
    echo "FAIL $name: expected $want${reason:+ ($reason)}, exit $got"
    sed 's/^/     /' "$scratch/$name.txt" | tail -n 12
    failures=$((failures + 1))
  fi
}

cases=$source_dir/tests/cases
compare=$source_dir/scripts/sta/compare_caps.awk

# Compare a hand-made read-back with the written table
compare_caps() {
  awk -v name=nokit__tt_025C_1v80 -f "$compare" "$cases/readback/$1.txt" "$cases/readback/${2:-written}.txt"
}

# Limit is 0.1 % of 4.591 fF plus 1e-6 fF, so 0.004592 fF either way
expect pass compare-inside-above '' compare_caps inside_above
expect pass compare-inside-below '' compare_caps inside_below
expect pass compare-edge-inside '' compare_caps edge_inside
expect fail compare-rise-past-above 'FAIL \S+ inv_1 A rise 4.5960' compare_caps rise_past_above
expect fail compare-rise-past-below 'FAIL \S+ inv_1 A rise 4.5860' compare_caps rise_past_below
expect fail compare-fall-past-above 'FAIL \S+ inv_1 A rise 4.591 fall 4.5960' compare_caps fall_past_above
expect fail compare-fall-past-below 'FAIL \S+ inv_1 A rise 4.591 fall 4.5860' compare_caps fall_past_below
expect fail compare-edge-past-above 'FAIL \S+ inv_1 A rise 4.5955925' compare_caps edge_past_above
expect fail compare-edge-past-below 'FAIL \S+ inv_1 A rise 4.591 fall 4.5864075' compare_caps edge_past_below
expect fail compare-unparsed '1 unparsed read-back lines' compare_caps unparsed
expect fail compare-garbled-value '1 unparsed read-back lines' compare_caps garbled_value
expect fail compare-missing-pin 'nand2_1/B missing from the read-back' compare_caps missing_pin
expect fail compare-written-unparsed '1 unparsed written lines' compare_caps inside_above written_unparsed
expect fail compare-written-empty 'no pins to compare' compare_caps inside_above written_empty
expect fail compare-no-name 'usage' awk -f "$compare" "$cases/readback/inside_above.txt" "$cases/readback/written.txt"

# Check OpenSTA's grouping of mixed operators against the evaluator's
grouping() {
  command -v sta >/dev/null || { echo "sta is not on PATH"; return 1; }
  sta -no_init -no_splash -exit "$cases/boolean_mix.tcl" >"$scratch/grouping.txt" 2>&1 || return 1
  grep -v '^#' "$cases/boolean_mix.expected" | diff - "$scratch/grouping.txt"
}
expect pass sta-function-grouping '' grouping

# Find a library with all seven cells
has_every_cell() {
  local cell
  for cell in $cells; do
    grep -q -E "^\s*cell \(\"?[a-z0-9_]+__${cell}\"?\)" "$1" || return 1
  done
}
sample=
for candidate in "$source_dir/liberty/$pair.lib" "$source_dir/build/lib/fresh/$pair.lib"; do
  if [ -f "$candidate" ] && has_every_cell "$candidate"; then
    sample=$candidate
    break
  fi
done
if [ -z "$sample" ]; then
  echo "FAIL no $pair.lib with all seven cells in liberty/ or build/lib/fresh (run make)"
  echo "0 passed, 1 failed"
  exit 1
fi
echo "sample ${sample#"$source_dir"/}"

# Copy the sample, since make may rewrite build/lib during the run
cp "$sample" "$scratch/$pair.lib"
sample="$scratch/$pair.lib"

# Drop the flop cell group
awk '
  !skipping && /^[[:space:]]*cell \("?[a-z0-9_]+__dfrtp_1"?\)/ { skipping = 1; depth = 0 }
  skipping {
    depth += gsub(/\{/, "{") - gsub(/\}/, "}")
    if (depth == 0 && /\}/) skipping = 0
    next
  }
  { print }' "$sample" >"$scratch/no_dfrtp.lib"

# Relabel the unit without scaling
sed 's/capacitive_load_unit (1, "pf")/capacitive_load_unit (1, "ff")/' "$sample" >"$scratch/unit_ff.lib"

# Garble one rise capacitance
awk '!done && /rise_capacitance :/ { sub(/: 0\./, ": 0.x"); done = 1 } { print }' "$sample" >"$scratch/garbled.lib"

# Check that every copy was planted
planted() {
  local name=$1 want=$2 pattern=$3 file=$4
  local found=absent
  grep -q -E "$pattern" "$file" && found=present
  if [ "$found" = "$want" ]; then
    echo "ok   plant-$name"
    passed=$((passed + 1))
  else
    echo "FAIL plant-$name: $pattern is $found in $(basename "$file")"
    failures=$((failures + 1))
  fi
}
planted no-dfrtp absent '__dfrtp_1"?\)' "$scratch/no_dfrtp.lib"
planted unit-ff present 'capacitive_load_unit \(1, "ff"\)' "$scratch/unit_ff.lib"
planted garbled present 'rise_capacitance : 0\.x' "$scratch/garbled.lib"

map=$source_dir/scripts/yosys/check_map.sh
readback=$source_dir/scripts/sta/check_readback.sh

expect pass map-sample '' "$map" "$sample"
expect fail map-no-dfrtp 'dfrtp_1|\$_DFF_' "$map" "$scratch/no_dfrtp.lib"
expect fail map-missing-file 'not found' "$map" "$scratch/missing.lib"
expect pass readback-sample '' "$readback" "$sample"
expect fail readback-unit-ff 'pins missing or off' "$readback" "$scratch/unit_ff.lib"
expect fail readback-garbled 'not a number' "$readback" "$scratch/garbled.lib"
expect fail readback-missing-file 'not found' "$readback" "$scratch/missing.lib"

echo "$passed passed, $failures failed"
[ $failures -eq 0 ]

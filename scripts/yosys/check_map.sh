#!/usr/bin/env bash
# Yosys mapping check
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
map_root=$(realpath -m "${MAP_ROOT:-build/map}")

command -v yosys >/dev/null || { echo "check_map: yosys is not on PATH" >&2; exit 1; }

failed=0
report_failure() {
  echo "FAIL $1"
  failed=$((failed + 1))
}

check_library() {
  local library=$1
  local name
  name=$(basename "$library" .lib)
  if [ ! -f "$library" ]; then
    report_failure "$name: $library not found"
    return
  fi

  # Set up the run folder
  local folder="$map_root/$name"
  rm -rf "$folder"
  mkdir -p "$folder"
  ln -s "$library" "$folder/cells.lib"
  ln -s "$root/tests/cases/map_design.v" "$folder/map_design.v"

  # Run Yosys
  if ! (cd "$folder" && yosys -q -l yosys.log -s "$root/scripts/yosys/map.ys" >console.txt 2>&1); then
    local error
    error=$(grep -m 1 'ERROR' "$folder/yosys.log" "$folder/console.txt" 2>/dev/null | head -n 1 | sed 's/^[^:]*://')
    report_failure "$name: yosys failed (${error:-no ERROR line}), log $folder/yosys.log"
    return
  fi
  if [ ! -s "$folder/mapped.v" ] || [ ! -s "$folder/stat.json" ]; then
    report_failure "$name: yosys wrote no netlist or statistics in $folder"
    return
  fi

  # List the library cells
  local library_cells
  library_cells=$(sed -n -E 's/^[[:space:]]*cell[[:space:]]*\([[:space:]]*"?([A-Za-z0-9_]+)"?[[:space:]]*\).*/\1/p' "$library" | sort -u)
  if [ -z "$library_cells" ]; then
    report_failure "$name: no cell groups found in $library"
    return
  fi

  # Count the netlist cells by type
  local counts
  if ! counts=$(python3 - "$folder/stat.json" <<'PYTHON'
import json
import sys

with open(sys.argv[1]) as handle:
    statistics = json.load(handle)
for cell_type, count in sorted(statistics["design"]["num_cells_by_type"].items()):
    print(cell_type, count)
PYTHON
  ); then
    report_failure "$name: cannot read $folder/stat.json"
    return
  fi

  # Sort the cell types into own, internal and foreign
  local problems=() summary=() total=0 flop_count=0
  local flop_cell
  flop_cell=$(grep -E '__dfrtp_1$' <<<"$library_cells" | head -n 1)
  [ -n "$flop_cell" ] || problems+=("library has no dfrtp_1")
  while read -r cell_type count; do
    [ -n "$cell_type" ] || continue
    total=$((total + count))
    if [[ $cell_type == \$* ]]; then
      problems+=("internal cell $cell_type x$count")
    elif ! grep -qx -F "$cell_type" <<<"$library_cells"; then
      problems+=("foreign cell $cell_type x$count")
    else
      summary+=("${cell_type##*__} $count")
      [ "$cell_type" = "$flop_cell" ] && flop_count=$count
    fi
  done <<<"$counts"
  [ -z "$flop_cell" ] || [ "$flop_count" -gt 0 ] || problems+=("no $flop_cell in the netlist")

  # Report the library
  local warnings
  warnings=$(grep -c -i 'warning' "$folder/yosys.log")
  if [ ${#problems[@]} -gt 0 ]; then
    local joined
    joined=$(printf '%s, ' "${problems[@]}")
    report_failure "$name: ${joined%, } ($folder/mapped.v)"
    return
  fi
  local cells
  cells=$(printf '%s, ' "${summary[@]}")
  echo "ok   $name: $total cells (${cells%, }), $warnings warnings, $folder/mapped.v"
}

for library in "${libraries[@]}"; do
  check_library "$library"
done

echo "check_map: $((${#libraries[@]} - failed)) of ${#libraries[@]} libraries mapped"
[ $failed -eq 0 ]

#!/usr/bin/env bash
# Print signoff/pending and refuse an accuracy gate on it
set -euo pipefail
cd "$(dirname "$0")/.."

pending=signoff/pending
[ -f "$pending" ] || { echo "check-pending: $pending is missing" >&2; exit 1; }

rows=$(grep -v -E '^\s*(#|$)' "$pending" || true)
count=$(printf '%s' "$rows" | grep -c . || true)
echo "signoff/pending: $count open rows"
printf '%s\n' "$rows" | sed 's/^/  /'

# accuracy gates and the make target that builds each one
declare -A gates=(
  [own:direct-check]=check-direct
  [own:kit-median]=findings
  [own:vinv-shift]=vinv
  [own:idvg-shift]=idvg
)

# inversion-voltage accuracy rows: the shift error and the sign of every sign-off configuration
accuracy_rows=$(awk '/^\[\[spec\]\]/ { spec = 1; next } /^\[/ { spec = 0 }
  spec && /^name = / { gsub(/"/, "", $3); print $3 }' signoff/*.toml 2>/dev/null | grep -E '_(shift_error|sign)$' || true)

status=0
while read -r key reason; do
  [ -n "$key" ] || continue

  # signoff's own accuracy checks can never be pending
  case "$key" in
    *:arcs|*:arcs:*|*:reference|*:reference:*)
      echo "check-pending: accuracy check $key stands on the list" >&2; status=1; continue ;;
  esac

  # a spec row of the shift error or the sign can never be pending, even by a pattern
  case "$key" in
    *:spec:*)
      item=${key##*:spec:}
      # the item is a pattern, so it stays unquoted
      for row in $accuracy_rows; do
        if [[ $row == $item ]]; then
          echo "check-pending: accuracy row $row stands on the list ($key)" >&2; status=1; break
        fi
      done ;;
  esac

  # an accuracy gate may stand only while it is not built
  target=${gates[$key]:-}
  [ -n "$target" ] || continue
  if grep -q -E "^${target}:" Makefile; then
    echo "check-pending: accuracy gate $key is built (make $target) and stands on the list" >&2
    status=1
  fi
  case "$reason" in
    "not built:"*) ;;
    *) echo "check-pending: $key must say 'not built:' while it stands" >&2; status=1 ;;
  esac
done <<< "$rows"
exit $status

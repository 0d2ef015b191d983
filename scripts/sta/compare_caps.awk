# Read-back comparison

# Run as: awk -v name=LIBRARY -f compare_caps.awk READBACK WRITTEN
# Both files hold "LIBRARY CELL PIN rise R fall F" lines in fF. READBACK is what
# readback.tcl printed, WRITTEN what written_caps.py printed. Every written pin must
# be read back within the tolerance set in BEGIN on both edges.

function is_number(text) {
  return text ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/
}

function is_row() {
  return NF == 7 && $4 == "rise" && $6 == "fall" && is_number($5) && is_number($7)
}

function within(read, wrote) {
  difference = read - wrote
  if (difference < 0) difference = -difference
  limit = relative * (wrote < 0 ? -wrote : wrote) + absolute_ff
  return difference <= limit
}

# Check the call and set the tolerance
BEGIN {
  # OpenSTA holds a capacitance in single precision and the library writes seven digits, so
  # an honest echo lies far inside 0.1 %, and a pF label read as fF misses it 1000 times over.
  relative = 1e-3
  absolute_ff = 1e-6
  tolerance = (relative * 100) " % + " absolute_ff " fF"

  if (ARGC != 3 || name == "") {
    print "compare_caps: usage: awk -v name=LIBRARY -f compare_caps.awk READBACK WRITTEN"
    usage = 1
    exit 2
  }
}

# Read back
FILENAME == ARGV[1] {
  if (!is_row()) { print "FAIL " name ": unparsed read-back line: " $0; unparsed++; next }
  key = $1 " " $2 " " $3
  read_rise[key] = $5
  read_fall[key] = $7
  next
}

# Written
{
  if (!is_row()) { print "FAIL " name ": unparsed written line: " $0; unwritten++; next }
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
  if (usage) exit 2
  if (unwritten > 0) { print "FAIL " name ": " unwritten " unparsed written lines"; exit 1 }
  if (pins == 0) { print "FAIL " name ": no pins to compare"; exit 1 }
  if (unparsed > 0) { print "FAIL " name ": " unparsed " unparsed read-back lines"; exit 1 }
  if (bad > 0) { print "FAIL " name ": " bad " of " pins " pins missing or off"; exit 1 }
  print "ok   " name ": " pins " pins within " tolerance
}

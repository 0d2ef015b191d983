# CDL subcircuit for ngspice
# usage: awk -v cell=NAME -f check/hdll_cdl.awk CDLFILE

function fail(message) {
    print "hdll_cdl.awk: " message > "/dev/stderr"
    failed = 1
    exit 1
}

function plain_number(text) {
    return text ~ /^[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$/
}

function convert(text,    fields, count, i, key, value, width, gate_length, multiplier, model) {
    count = split(text, fields)

    # subcircuit line as it is
    if (toupper(fields[1]) == ".SUBCKT") {
        print text
        return
    }

    if (toupper(substr(fields[1], 1, 1)) != "M")
        fail("cell " cell ": cannot convert \"" text "\"")
    if (count < 6 || fields[6] ~ /=/)
        fail("cell " cell ": device " fields[1] " has no model")

    # Keep only w, l and m. .option scale does not apply to sa, sb and sd, and the hd
    # netlists never pass them either.
    width = ""
    gate_length = ""
    multiplier = ""
    for (i = 7; i <= count; i++) {
        if (fields[i] !~ /=/)
            fail("cell " cell ": device " fields[1] " has a stray word \"" fields[i] "\"")
        key = tolower(substr(fields[i], 1, index(fields[i], "=") - 1))
        value = substr(fields[i], index(fields[i], "=") + 1)
        if (key != "w" && key != "l" && key != "m")
            continue
        if (!plain_number(value))
            fail("cell " cell ": device " fields[1] " has a garbled " key "=" value)
        if (key == "w") width = value
        if (key == "l") gate_length = value
        if (key == "m") multiplier = value
    }
    if (width == "" || gate_length == "")
        fail("cell " cell ": device " fields[1] " lacks w or l")

    # Move an nfet_01v8 narrower than 0.42 um to special_nfet_01v8, because nfet_01v8
    # has no model bin below that width.
    model = fields[6]
    if (model == "nfet_01v8" && width + 0 < 0.42)
        model = "special_nfet_01v8"

    text = "X" fields[1] " " fields[2] " " fields[3] " " fields[4] " " fields[5] " sky130_fd_pr__" model
    text = text " w=" width " l=" gate_length
    if (multiplier != "")
        text = text " m=" multiplier
    print text
}

BEGIN {
    if (cell == "")
        fail("no cell given, use -v cell=NAME")
}

{
    sub(/\r$/, "")
}

# join continuation lines
/^\+/ {
    if (inside)
        pending = pending " " substr($0, 2)
    next
}

# convert the statement that is now complete
inside && pending != "" {
    convert(pending)
    pending = ""
}

# find the subcircuit
!inside {
    if (toupper($1) == ".SUBCKT" && $2 == cell) {
        inside = 1
        found = 1
        pending = $0
    }
    next
}

/^[ \t]*$/ || /^[ \t]*\*/ {
    next
}

toupper($1) == ".ENDS" {
    print ".ENDS " cell
    closed = 1
    exit
}

{
    pending = $0
}

END {
    if (failed)
        exit 1
    if (!found)
        fail("no subcircuit " cell)
    if (!closed)
        fail("subcircuit " cell " has no .ENDS")
}
